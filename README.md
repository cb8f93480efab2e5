# Chalbit

Chalbit is a trimmed bistable-ring entropy source: a hard analog macro on IHP SG13G2 (sg13_lv
devices, 1.08 to 1.32 V, -40 to 85 C) that turns each release of an eight-stage current-starved
NAND ring into one random bit, and whose 8-bit differential trim current DAC sets the ones fraction
to 50 +- 5 % after production trim, at a few microamps. It feeds the conditioner of a secure-boot and
key-generation block. The DAC tilts every stage of the ring through a tilt unit beside its starver,
from a current whose temperature law is set against the ring's own offset law, so that a single
trim at 27 C moves little from -40 to 85 C. A real-number model takes its currents from block
simulations of each corner and mismatch draw, and the trim sequencer `trim_seq` trims it.

The datasheet, `doc/datasheet.md`, describes the design, its pins, operation and production trim,
each block, the layout, and every figure with the run that made it.

## Block diagram

```
            vdd
   +------+ pb,pc +----------+ ibn (PTAT, 1.00 uA), ibp +-------------------------+ qa  +---------+
   | ref  |------>|   bias   |------------------------->| ring: 8 starved NAND2,  |---->|  latch  |--> bit
   | beta |       | cascoded |  idac (tracking law)     | a tilt unit per stage,  |     |StrongARM|
   | mult.|       | mirrors  |-------+                  | k<->k+4 ties, dummies   |---->|  + SR   |
   +------+       +----------+       v                  +---^-------^--------^----+ qb  +----^----+
                            +----------------+   tp, tn     |       | rel    |              | clkb
   c0..c7 (trim pins) ----->| dac: 8 bits,   |--------------+   +---+--------+--------------+--+
                            | differential   |                  | clkgen: buffers, release     |<-- clk
                            +----------------+                  | delayed on both edges        |
                                                                +------------------------------+
```

Each cycle of the clock (1 MHz) releases the ring from "all nodes high" while `clk` is high
(500 ns); mismatch, the trim tilt and noise decide which of its two states it settles to; when
`clk` falls the StrongARM latch samples qa/qb and holds `bit` until the next fall. One block a
file under `cells/`: `ref.spice`, `bias.spice`, `ring.spice`, `dac.spice`, `latch.spice`,
`clkgen.spice`, and the top `chalbit.spice` (the six blocks wired, nothing else). The ring and
the latch are drawn (`layout/ring.tcl`, `layout/latch.tcl`, Magic scripts placing the kit's
devices); every bench simulates their extraction, and the other blocks as schematics.

## Results

From the sign-off run recorded in `doc/runs/signoff.md`: `.ci/run` (`make check`) on a clean clone
of commit 44a6348 of 2026-12-24, signoff 1.6c, ngspice-45, Icarus Verilog 13.0, OpenROAD 26Q2. Corners: tt (1.2 V, 27 C), slow (ss,
1.08 V, -40 C, passives worst case), fast (ff, 1.32 V, 85 C, best case). The worst value is in bold.
In the netlist column, "extracted" means the ring and the latch simulated from their extracted
layouts with ref, bias, DAC and clkgen as schematics; "schematic" means schematic blocks only;
"model" means the real-number model, with its currents simulated on the extracted core at the same
corner and draw.

| row | limit | tt | slow | fast | netlist | status |
|---|---|---|---|---|---|---|
| Reference start-up, t90 from the ramp's start (`startup`) | <= 20 us | 5.06 | **11.08** | 4.34 | extracted | met |
| Reference loop: gain margin (`refloop`) | >= 6 dB | 9.94 | **9.79** | 10.43 | schematic | met |
| Bias current at typical (`bias`) | 0.99-1.01 uA | **1.0005** | - | - | extracted | met |
| Bias current at every corner (`bias`) | 0.606-1.386 uA | 1.0005 | 0.7034 | **1.3305** | extracted | met |
| Decision time, one LSB from balance (`decide`) | <= 400 ns | 220.9 | **234.4** | 212.8 | extracted | met |
| Trim range, 40-run mismatch set (`trimrange`) | flipped in every run | - | 40 of 40 | 40 of 40 | extracted | met |
| Supply current at 1 MHz, worst of codes 0, c, c+1, 255 (`supply`) | <= 12 uA | **7.59** | - | - | extracted | met |
| Whole macro, 16 releases (`top`) | 16 good | 16 | 16 | 16 | extracted | met |
| Ones fraction after trim, 8 draws a corner (`model`) | 45-55 % | 47.14-51.43 | **46.78**-52.93 | 47.18-52.63 | model | met |
| Ones fraction at -40 C after a 27 C trim, 8 draws (`model`) | 35-65 % | 48.12-56.38 | 45.10-**59.26** | 45.82-52.62 | model | met |
| Ones fraction at 85 C after a 27 C trim, 8 draws (`model`) | 35-65 % | 47.84-54.95 | 48.13-51.95 | 46.96-**55.87** | model | met |
| Stretch: 45-55 % at -40 and 85 C after a 27 C trim (`model`) | 45-55 % | 56.38 | 59.26 | 55.87 | model | missed in 2 of 24 draws each; gates nothing |
| Model's flip code against the transistors' (`agree`) | <= 1 LSB | **0** (129, 129) | - | - | model and extracted | met |
| Sequencer bench failures; unknown outputs after reset (`logic`) | 0; 0 | **0; 0** | - | - | RTL and model | met |
| Sequencer routed at 10 MHz, 5 % derate: setup, hold slack; route violations (`flow`) | >= 0 ns; 0 | 0 violations | 75.05, 0.358 ns | 77.83, **0.103** ns | routed netlist | met |

The project's own rows, from the same run:

| row | limit | tt | slow | fast | netlist | status |
|---|---|---|---|---|---|---|
| Start-up from the held dead state (`startdead`) | <= 20 us | 0.031 | 0.041 | **0.050** | extracted | met |
| Start-up leg's current in the dead state (`startdead`) | >= 0.5 uA | 4.46 | 4.16 | **2.41** | extracted | met |
| Latch evaluate to ring reset (`clkgen`) | >= 5 ns | 10.21 | 12.66 | **7.53** | extracted latch | met |
| clkgen and latch current at 1 MHz (`clkgen`) | <= 100 nA | **92.4** | - | - | extracted latch | met |
| Split offset trimmed to balance, decision in 2 us (`wave`) | <= 400 ns | 219.7 | **233.0** | 212.4 | extracted | met |
| Starver V_DS - V_DSsat at 1.08 V (`noise`) | >= 50 mV | 202.2 | **125.1** | 279.2 | extracted | met |
| ibp sink V_DS - V_DSsat at 1.08 V (`noise`) | >= 0 mV | 272.9 | 314.7 | **240.0** | extracted | met |
| Largest carry step over the noise, nominal (`trimstep`) | <= 0.2222 | 0.151 | **0.159** | 0.137 | extracted | met |
| Largest carry step over the noise, 20 draws at tt (`trimstep`) | <= 0.2222 | **0.237** | - | - | extracted | missed in 2 draws: pending |
| Spread of z at -40 C over 8 draws at tt (`model`) | <= 0.1 | **0.083** | - | - | model | met |
| Spread of z at 85 C over 8 draws at tt (`model`) | <= 0.1 | **0.065** | - | - | model | met |

The drawn blocks pass alone: `signoff/latch.toml` and `signoff/ring.toml` end in SIGNOFF PASS (DRC,
LVS, extraction, the block's own row and its planted layout fault).

The drift of a single 27 C trim was measured on mismatch draws by `make drift` on the extracted ring
(`doc/runs/drift.md`, attempt 3): seeds 1-8 read 45.9 to 60.1 % ones at -40 C and 47.0 to 55.6 % at
85 C at tt, slow and fast (fast on seeds 1-7, seed 8 and the nominal run void), the spread over the
draws is within 0.1 sigma_noise at every corner, and the nominal part misses its budget (0.079 and
0.094 sigma_noise cold at tt and slow) because the drawn ring balances 2.3 codes off mid-code. The
model bench over 40 draws a corner (`make model-draws`, `doc/runs/model_draws.md`) trims every draw that gave a figure (119 of 120) to
45-55 %, but draw 28 reads 67 to 70 % ones at -40 C at every corner and draw 36 66 to 68 % at tt and
slow, and the spread of z at -40 C is 0.15 to 0.17 sigma_noise, over the budget of 0.1 (open in
`signoff/pending`). The ring's noise current is 4.95 nA at tt (an estimate from `.noise` over the regenerating mode's band),
its mismatch 8.7 nA over 20 draws (rho 1.75, `doc/runs/rho_tt.md`), and the LSB 0.73 nA
(sigma_noise/6.8).

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. The last line of `signoff run
signoff/chalbit.toml` is `SIGNOFF OPEN`: every locked row on transistors is met, and what is open
stands in `signoff/pending` (the row trim_step_draws, the drift misses of the 40-draw model run,
the crossing cases and the architecture's budgets that are not met, each with its figure).

## What you need

- `signoff`, the project's sign-off command (installed on this machine; `signoff help`). It judges
  every row of the specification, DRC and LVS of the drawn blocks and the planted faults; the
  project writes no check of its own for what it judges.
- ngspice 45 with the kit's OSDI models, Magic, and the IHP SG13G2 kit under `$PDK_ROOT` (default
  /opt/pdk); Python 3 with the klayout module (`$PYTHON_EXE`) for the layout steps.
- Icarus Verilog 13 (`iverilog`, `vvp`) for the model and the trim sequencer's benches; Yosys,
  OpenROAD, OpenSTA (`sta`) and the OpenROAD flow scripts under `$FLOW_HOME` (default
  /opt/orfs/flow) for its flow on the kit's sg13g2_stdcell.
- GNU make, patch and Tcl with tcltest (`.ci/run` installs make, patch and tcl from Debian's
  packages when they are missing).
- gnuplot, for `make plots` only (Debian's gnuplot-nox); CI makes no plot.

## Two commands

    make demo     # the whole macro at typical: 16 releases, each bit, and the supply current
    make check    # what CI runs: layouts, the measurement scripts' tests, then signoff run

`.ci/run` is CI: it installs what it uses, prints `signoff/pending`, runs `make check` and prints
each bench's minutes. The longer runs below are outside CI; each has its record under `doc/runs/`,
which names the commit it ran on.

| command | what it runs | record |
|---|---|---|
| `make drift` | 20 mismatch draws at tt and seeds 1-8 at slow and fast, each at -40, 27 and 85 C: the trimmed residual in noise units | `drift.md` |
| `make attribution` | delvto, factuo, w and l planted on one device of every kind, at tt and slow | `attribution.md` |
| `make crossings` | each block's shortest benches at the six crossings of the ranges | `crossings.md` |
| `make rho` | balance current over 20 draws at tt against the noise | `rho_tt.md` |
| `make trimstep` | the DAC's carry steps over 20 draws at tt | `trimstep_tt.md` |
| `make settle` | mismatch samples at their own balance +-1 LSB, 2 us releases | `settle.md` |
| `make tracking` | a planted offset of 3 sigma_mm at -40, 27 and 85 C | `tracking_tt.md` |
| `make model-draws` | the model bench over 40 draws at each corner: ones fractions and the spread of z | `model_draws.md` |
| `make plots` | the datasheet's plots from the drift run's logs and the sign-off record (`doc/plots.tcl`); `make plots-model MODEL_PARAMS=DIR` draws the model's DAC and ones fraction | `doc/plot_*.png` |
| `make sar-residual` | trim_seq on planted balances across one LSB (0.05 LSB steps, 100 seeds each) at LSB = sigma_I/5: the share of trims outside 45-55 % | `sar_residual.md` |

## Where things are

| path | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE, each size with its reason |
| `layout/` | the Magic scripts of the drawn blocks, their measurements (LU.b, wide-metal spaces) and pictures |
| `rtl/` | the trim sequencer `trim_seq.sv` (synthesisable SystemVerilog) |
| `tb/` | its Icarus benches: `tb_trim_seq.sv` (self-checking, around the model), `tb_reset.sv` (reset test) and `tb_sar_residual.sv` (the residual sweep), with their package; the model bench's trim-and-count bench is `model/model_tb.sv` |
| `flow/` | the sequencer's OpenROAD flow: `config.mk`, `constraint.sdc`, the driver `flow.tcl` and the OpenSTA script `sta.tcl` |
| `model/` | the real-number model `chalbit_model.sv` and `model_tb.sv`, the model bench's trim-and-count bench |
| `benches/` | plain ngspice decks, each with its figures at the top, and the measurement scripts they source |
| `signoff/chalbit.toml` | the sign-off configuration; `chalbit.limits.toml` is the locked copy of the specification's rows; `ring.toml` and `latch.toml` judge the drawn blocks alone |
| `signoff/pending` | every row not met and every part not built yet |
| `tests/` | the measurement scripts' tests (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/datasheet.md` | the datasheet |
| `doc/design_review.rst` | every review finding (R1-R24) and the test or run that answers it |
| `doc/notes/` | each design failure met, its cause and fix |
| `doc/runs/` | the recorded runs |
| `doc/layout_ring.png`, `doc/layout_latch.png` | the drawn blocks |
| `doc/plots.tcl`, `doc/plot_*.png`, `doc/supply_tt.txt` | the datasheet's plots, their generator and the table typed from the sign-off record |
