# Chalbit

Chalbit is a trimmed bistable-ring entropy source: a hard analog macro on IHP SG13G2 (sg13_lv
devices, 1.08 to 1.32 V, -40 to 85 C) that turns each release of an eight-stage current-starved
NAND ring into one random bit, and whose 8-bit differential trim current DAC sets the ones fraction
to 50 +- 5 % after production trim, at a few microamps. It feeds the conditioner of a secure-boot and
key-generation block. The trim current follows the ring's own offset law over temperature (I_dac
times R_rppd flat), so a single trim at 27 C holds from -40 to 85 C.

## Block diagram

```
            vdd
   +------+ pb,pc +----------+ ibn, ibp (PTAT, 1.00 uA) +------------------------+ qa  +---------+
   | ref  |------>|   bias   |------------------------->| ring: 8 starved NAND2, |---->|  latch  |--> bit
   | beta |       | cascoded |  idac (tracking law)     | k<->k+4 ties, dummies, |     |StrongARM|
   | mult.|       | mirrors  |-------+                  | stage 0/1 own diodes   |---->|  + SR   |
   +------+       +----------+       v                  +---^-------^--------^---+ qb  +----^----+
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
`clkgen.spice`, and the top `chalbit.spice` (the six blocks wired, nothing else).

## Results

From the sign-off run of 2026-12-24 (`make check`, which runs `signoff run signoff/chalbit.toml`;
signoff 1.6c, ngspice-45), every figure on the **schematic** (transistors with junction areas and
estimated wire loads; nothing is drawn or extracted yet). Corners: tt (1.2 V, 27 C), slow (ss,
1.08 V, -40 C, rppd and capacitors worst case), fast (ff, 1.32 V, 85 C, best case). The worst value
is shown with its corner.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| Reference start-up, t90 from the ramp's start (`startup`) | <= 20 us | 5.46 | **8.85** | 4.55 | met |
| Reference loop: gain margin (`refloop`) | >= 6 dB | 9.94 | **9.79** | 10.44 | met |
| Bias current at typical (`bias`) | 0.99-1.01 uA | **1.0004** | - | - | met |
| Bias current at every corner (`bias`) | 0.606-1.386 uA | 1.000 | 0.703 | **1.331** | met |
| Decision time, one LSB from balance (`decide`) | <= 400 ns | 27.3 | **29.8** | 27.1 | met (schematic; the row asks for the extracted ring and latch) |
| Trim range, 40-run mismatch set (`trimrange`) | flipped in every run | - | 40 of 40 | 40 of 40 | met |
| Supply current at 1 MHz, worst of codes 0, c, c+1, 255 (`supply`) | <= 12 uA | **6.16** | - | - | met |
| Whole macro at typical, 16 releases (`top`) | 16 good | **16** | - | - | met |
| Whole macro at every corner (`top`) | 16 good | 16 | 16 | 16 | met |
| Ones fraction after trim; drift to -40 and 85 C; model agreement (model) | 45-55 %; 35-65 %; <= 1 LSB | | | | not built: pending |
| Sequencer bench, reset test, flow slack and violations (logic) | 0 failures; >= 0 ns | | | | not built: pending |

Rows of the project's own (cases from a second review of the plan), same run:

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| Split offset (stages 0-3 against 4-7, +-5 mV) trimmed to balance, decision in a 2 us release (`wave`) | <= 400 ns | 26.9 | **29.6** | 26.6 |
| Largest DAC step at the major carries over the noise current, at 27 C (`trimstep`) | <= 0.2222 | 0.151 | 0.144 | **0.155** |

Other figures of the same run: nominal balance code 126.6 at tt (`decide`; 127.5 is mid-code),
flip code 127 and 6.11 / 6.16 / 6.16 / 6.11 uA at codes 0 / 127 / 128 / 255 (`supply`), LSB 1.69 nA
at tt (`decide`). The ring's noise current is **an estimate from `.noise`** at the metastable point:
11.1 nA at tt (`noise`, doc/runs/rho_tt.md); over 20 mismatch samples the balance current's sigma
is 36.9 nA, so rho = 3.32 (schematic, recorded run `make rho`), and the DAC's LSB is sigma_noise/6.6.

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. Today the last line is
`SIGNOFF OPEN`: every row on transistors is met, and what is open stands in `signoff/pending` (the
model, the sequencer, its flow, the layouts, three planted faults not built yet, and one planted
fault that the start-up row does not catch, kept as a listed miss).

## What you need

- `signoff`, the project's sign-off command (installed on this machine; `signoff help`). It judges
  every row of the specification; the project writes no check of its own for what it judges.
- ngspice 45 with the kit's OSDI models, and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk).
- GNU make, patch, and Python 3 with pytest (`.ci/run` installs make, patch and python3-pytest from
  Debian's packages when they are missing).

## Two commands

    make demo     # the whole macro at typical: 16 releases, each bit, and the supply current
    make check    # what CI runs: build, the measurement scripts' tests, then signoff run

`make rho` and `make tracking` are longer runs whose results are recorded under `doc/runs/`
(failures too). `.ci/run` is CI: it installs what it uses, prints `signoff/pending`, runs
`make check` and prints each bench's minutes.

## Where things are

| path | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE, each size with its reason |
| `benches/` | plain ngspice decks, each with its figure's definition at the top; `rho.py` and `release_measure.ng` compute figures and have tests |
| `signoff/chalbit.toml` | the sign-off configuration; `chalbit.limits.toml` is the locked copy of the specification's rows |
| `signoff/pending` | every row not met and every part not built yet |
| `tests/` | the measurement scripts' tests (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/review.md` | the design review's findings R1-R16 and the test or run that answers each |
| `doc/design_review.rst` | cases from a second review of the plan |
| `doc/notes/` | each design failure met, its cause and fix |
| `doc/runs/` | recorded runs: rho at tt, settling of mismatch samples, temperature tracking |
