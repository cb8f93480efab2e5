# Chalbit: trimmed bistable-ring entropy source, IHP SG13G2

## 1. Design

Chalbit is a hard analog macro on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C) that
delivers one random bit for every release of an eight-stage bistable ring. After a production trim
the bit is one in 50 +- 5 % of the releases, at a supply current of a few microamps. The macro feeds
the conditioner of a secure-boot and key-generation block.

An even ring of NAND stages has two stable states. Every cycle of the clock holds all eight nodes
high and then lets them go. The nodes fall together, and the ring's alternating (pi) mode grows from
whatever tilt is present until the ring settles in one state. Thermal noise in the stages makes that
choice random only while the tilt is small against it. The devices' mismatch gives every part a tilt
of its own, several times the noise (rho = sigma_mm/sigma_noise = 1.75 at tt), so an 8-bit
differential current DAC cancels it. A StrongARM latch samples the settled ring when the clock falls
and holds the bit for a cycle. Successive bits are not independent. Each decision kicks `tp` and
`tn`, whose gate capacitance carries part of the kick into the next release and tilts it against
the last bit, so a one is more often followed by a zero than by a one. The model (Section 6.7)
leaves this out, and an entropy estimate for the conditioner must not assume independent bits.

The technique that sets the design apart is a tilt that tracks temperature. A single trim at 27 C
cancels the part's balance current with a DAC current, and what is left at another temperature is
the difference between the laws of the offset and of the DAC. The ring is therefore built so that
its offset comes from one group of devices and the DAC tilts the ring through that same group. The
NMOS starvers carry 89 % of the mismatch power of the balance current by the attribution run at tt,
and every starver has a tilt unit beside it, a long NMOS in parallel with the starver and mirrored
from the DAC's output. The DAC's current thus enters every stage as a starver current, as a
starver's own V_T mismatch does. The DAC's master current `idac` is a PTAT part plus a V_GS/R_rppd
part, mixed so that the LSB follows the starvers' coefficient from -40 to 85 C. Over mismatch draws
on the drawn ring, the move of the residual tilt from 27 C to either end of the range spreads by
less than 0.1 sigma_noise, and seeds 1-8 read 45.9 to 60.1 % ones at -40 C and 47.0 to 55.6 % at 85
C after one trim at 27 C (Section 8.4).

## 2. Block diagram

The macro holds six blocks, one subcircuit a file under `cells/`, wired by `cells/chalbit.spice`.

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

The reference sets one current for the whole macro. The bias block copies it to the ring's starver
master (`ibn`), to the base current of the ring's tilt masters (`ibp`), and to the DAC as the
tracking current `idac`. The DAC steers `idac`'s 255 units between `tp` and `tn` by the code, and
the ring's tilt units mirror `tp` into the even stages and `tn` into the odd ones. The ring and the
latch are drawn, and ref, bias, DAC and clkgen exist as schematics.

## 3. Pins

The macro's pins are listed in the table below.

| pin | direction | function |
|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | ground | |
| `clk` | input | release clock, 1 MHz; high (500 ns) releases the ring, the falling edge samples it |
| `c0` .. `c7` | input | trim code, `c7` the most significant bit; CMOS levels, static between trims |
| `bit` | output | the sampled bit, valid after `clk` falls and held until the next fall |

A higher code steers more current into `tp` and gives more ones. The code pins should sit at a rail,
because the DAC's code inverters draw static current in between.

## 4. Electrical characteristics

### 4.1 Conditions and runs

Every figure below comes from a recorded run, which the table names by its record under `doc/runs/`,
the commit it ran on and its make target.

| key | record | commit | make target | what it ran |
|---|---|---|---|---|
| S | `doc/runs/signoff.md` | 44a6348 | `make check` (by `.ci/run`) | `signoff run` on every configuration |
| D | `doc/runs/drift.md`, attempt 3 | 6391c74 | `make drift JOBS=3` | 20 draws at tt, seeds 1-8 at slow and fast, each at -40, 27, 85 C |
| R | `doc/runs/rho_tt.md` | 6391c74 | `make rho` | balance over 20 draws at tt, noise at each corner |
| T | `doc/runs/tracking_tt.md` | 6391c74 | `make tracking` | a planted 3 sigma_mm offset at -40, 27, 85 C |
| M | `doc/runs/trimstep_tt.md` | 6391c74 | `make trimstep JOBS=2` | the DAC's carry steps over 20 draws at tt |
| E | `doc/runs/settle.md` | 6391c74 | `make settle JOBS=2` | 10 draws at tt and slow at their own balance +-1 LSB |
| X | `doc/runs/crossings.md` | 6391c74 | `make crossings` | the shortest benches at six crossings of the ranges |
| A | `doc/runs/attribution.md`, section 5 | 6391c74 | `make attribution JOBS=3` | single-device plants at tt and slow |
| G | `doc/runs/model_draws.md` | f73bf36 | `make model-draws MODEL_JOBS=5` | the model bench over 40 draws at each corner |
| L | `doc/runs/sar_residual.md` | 9b46ea5 | `make sar-residual` | trim_seq on planted balances across one LSB |

The cells' netlists are the same from 6391c74 to 44a6348 (comments changed), and 9d796bc added a
node shunt of 1e11 ohm to the whole-macro benches, after the runs on 6391c74. All runs used signoff 1.6c and ngspice-45 with the simulator options
`method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18`. Mismatch draws are signoff's fixed seeds:
sample N runs at `.option seed=N` on the kit's mismatch libraries.

The three corners of the locked rows are given in the next table.

| corner | process | vdd | temperature | rppd, capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | -40 C | worst case |
| fast | ff | 1.32 V | 85 C | best case |

The column "netlist" says what each figure simulates. "Ring, latch extracted" means the ring and the
latch from their extracted layouts (capacitance only), with ref, bias, DAC and clkgen as schematics
with junction areas and estimated wire loads. "Schematic" means schematic blocks only, and "model"
means the real-number model. Noise currents are estimates from `.noise`, never a simulated noise
transient.

### 4.2 Rows of the specification

The locked rows and their figures are listed below. Every transistor figure is from run S.

| row | limit | tt | slow | fast | netlist | status |
|---|---|---|---|---|---|---|
| ref_startup: reference, ibn, idac at 90 %, from the ramp's start | <= 20 us | 5.06 | 11.08 | 4.34 | ring, latch extracted | met |
| ref_loop_stability: gain margin of every self-biased loop | >= 6 dB | 9.94 | 9.79 | 10.43 | schematic | met |
| bias_typical: ibn at tt | 0.99-1.01 uA | 1.0005 | | | ring, latch extracted | met |
| bias_current: ibn at every corner | 0.606-1.386 uA | 1.0005 | 0.7034 | 1.3305 | ring, latch extracted | met |
| decision_time: one LSB from balance | <= 400 ns | 220.9 | 234.4 | 212.8 | ring, latch extracted | met |
| trim_range: codes 0 and 255 decide apart, 40-run set | every run | | 40 of 40 | 40 of 40 | ring, latch extracted | met |
| supply_current: worst of codes 0, c, c+1, 255 at 1 MHz | <= 12 uA | 7.59 | | | ring, latch extracted | met |
| function_tt: good cycles of 16 at tt | 16 | 16 | | | ring, latch extracted | met |
| function: good cycles of 16 at every corner | 16 | 16 | 16 | 16 | ring, latch extracted | met |
| ones_after_trim, 8 draws a corner | 45-55 % | 47.14 to 51.43 | 46.78 to 52.93 | 47.18 to 52.63 | model | met |
| temp_drift_cold: -40 C after a 27 C trim, 8 draws | 35-65 % | 48.12 to 56.38 | 45.10 to 59.26 | 45.82 to 52.62 | model | met |
| temp_drift_hot: 85 C after a 27 C trim, 8 draws | 35-65 % | 47.84 to 54.95 | 48.13 to 51.95 | 46.96 to 55.87 | model | met |
| stretch_drift_cold, stretch_drift_hot (printed, gate nothing) | 45-55 % | 56.38 cold | 59.26 cold | 55.87 hot | model | missed in 2 of 24 draws each |
| model_agreement: model's flip code against the transistors' at tt | <= 1 LSB | 0 (129 and 129) | | | model and ring, latch extracted | met |
| logic_bench: failures of the sequencer's bench | 0 | 0 | | | RTL and model | met |
| logic_reset: outputs unknown after reset | 0 | 0 | | | RTL | met |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast (5 % derate) | >= 0 ns | | 75.05 setup, 0.358 hold | 77.83 setup, 0.103 hold | routed netlist, Liberty corners | met |
| flow_route_violations | 0 | 0 | | | routed layout | met |

The trim_range row names the schematic ring and DAC, but its bench runs on the extracted ring,
because the sign-off configuration holds the ring's layout. The model rows give each corner's
range over seeds 1-8 (their worst at slow sample 4, slow sample 6 and fast sample 8). Run S ended
in SIGNOFF OPEN for `signoff/chalbit.toml`, with 30 of its 31 binding rows met and trim_step_draws
in `signoff/pending`.

### 4.3 Rows of the project

The project holds the rows below in `signoff/chalbit.toml`, each on a budget of the architecture or
a case of the design review. Every figure is from run S.

| row | limit | tt | slow | fast | netlist | status |
|---|---|---|---|---|---|---|
| ref_startup_dead: start-up from the held dead state | <= 20 us | 0.031 | 0.041 | 0.050 | ring, latch extracted | met |
| ref_startup_leg: start-up leg current, held dead state | >= 0.5 uA | 4.46 | 4.16 | 2.41 | ring, latch extracted | met |
| clkgen_nonoverlap: clkb rising to rel falling | >= 5 ns | 10.21 | 12.66 | 7.53 | latch extracted, clkgen schematic | met |
| clkgen_current: clkgen and latch at 1 MHz | <= 100 nA | 92.4 | | | latch extracted, clkgen schematic | met |
| wave_settles: split offset trimmed to balance, 2 us release | <= 400 ns | 219.7 | 233.0 | 212.4 | ring, latch extracted | met |
| starver_margin at 1.08 / 1.32 V | >= 50 mV | 202.2 / 407.4 | 125.1 / 330.6 | 279.2 / 483.7 | ring, latch extracted | met |
| ibp_sink_margin at 1.08 V | >= 0 mV | 272.9 | 314.7 | 240.0 | ring, latch extracted | met |
| trim_step_dnl: largest carry step over sigma_noise, 27 C | <= 0.2222 | 0.151 | 0.159 | 0.137 | ring, latch extracted | met |
| trim_step_draws: the same over 20 draws at tt | <= 0.2222 | 0.237 (2 of 20 over) | | | ring, latch extracted | missed |
| drift_spread_cold: spread of z at -40 C over 8 draws at tt | <= 0.1 | 0.083 | | | model | met |
| drift_spread_hot: spread of z at 85 C over 8 draws at tt | <= 0.1 | 0.065 | | | model | met |
| ring_decision (`signoff/ring.toml`): ring alone, one LSB from balance | <= 400 ns | met | met | met | ring extracted | met |
| latch_bit_valid (`signoff/latch.toml`): bit within 10 % of its rail | <= 10 ns | met | met | met | latch extracted | met |

Both block configurations ended in SIGNOFF PASS in run S (DRC, LVS, extraction, their row and their
planted layout fault). Record S holds no figure for their two rows.

### 4.4 Other characteristics

The table below gives the figures that size the trim and that no row holds.

| quantity | tt | slow | fast | netlist | run |
|---|---|---|---|---|---|
| DAC LSB, (I_dac(255) - I_dac(0))/255 | 0.728 nA | 0.748 nA | 0.780 nA | ring, latch extracted | S |
| nominal balance code (decide) | 129.80 | 129.48 | 129.73 | ring, latch extracted | S |
| noise current sigma_noise over the pi mode's band (estimate) | 4.95 nA | 4.16 nA | 5.87 nA | ring, latch extracted | R |
| share of the noise power beyond the band, left out | 41.7 % | 42.0 % | 41.2 % | ring, latch extracted | R |
| mismatch of the balance current sigma_mm, 20 draws | 8.67 nA | | | ring, latch extracted | R |
| rho = sigma_mm/sigma_noise at 27 C | 1.75 | 1.74 | 2.05 | ring, latch extracted | D |
| LSB/sigma_noise at 27 / -40 / 85 C | 0.147 / 0.172 / 0.133 | 0.153 / 0.180 / 0.138 | 0.144 / 0.169 / 0.133 | ring, latch extracted | D |
| DAC half range in sigma_mm | 10.7 | 11.3 | 9.0 | ring, latch extracted | D |
| supply current at codes 0 / c / c+1 / 255 (c = 129) | 7.38 / 7.59 / 7.59 / 7.38 uA | | | ring, latch extracted | S |
| release kick abs(v(n0) - v(n4)) in the first 5 ns | 1.88 mV | 1.38 mV | 2.28 mV | ring, latch extracted | S |

The slow and fast noise figures are at those corners' own temperatures (-40 and 85 C). The supply
current against code is drawn in Figure 1.

![Supply current at the four codes of the supply bench](plot_supply.png)

Figure 1. Mean supply current over ten cycles at 1 MHz at codes 0, c, c+1 and 255, tt (1.2 V, 27 C),
nominal models, ring and latch extracted. Run S (`make check` on 44a6348, supply bench). The four
values are typed from record S into `doc/supply_tt.txt`, and the picture is made by `make plots`
(`doc/plots.tcl`).

### 4.5 Definitions

Each figure below is printed by its bench under the name given, and the table says what it measures.

| figure | definition |
|---|---|
| `startup.t90_us` | vdd ramps from 0 in 10 us; for each of the reference branch, `ibn` and `idac`, the last upward crossing of 90 % of its value at 100 us; the latest of the three, and 1000 when a value at 100 us is below half its typical value (1.00, 1.00, 0.25 uA) |
| `startdead.t90_us`, `leg_dead_ua` | the same from letting go of the loop held at zero current by `.ic`; the leg's current into `pc` at the first point after letting go |
| `refloop.gain_margin_db` | -20 log10 of the largest loop gain from 1 Hz to 10 GHz, by double injection at each loop's 0 V break (`Vbrk`, `Vcas`); the smaller of the two loops |
| `bias.ibias_ua` | current of `ibn` into the ring's master diode, mean over 90-100 us after the ramp |
| `decide.t_decide_ns` | balance by bisection on a bench current I_x into `tp` (DAC at code 128) to LSB/64; at balance + 1 LSB and - 1 LSB, the time from `rel` crossing vdd/2 to abs(v(qa) - v(qb)) >= vdd/2 for good; the larger, 1000 when undecided at the end of the 500 ns release |
| `trimrange.flipped` | 1 when the decisions at codes 0 and 255 differ and both end-of-release differentials reach vdd/2, else 0 |
| `supply.iavg_ua` | the flip code c (highest code deciding 0) by a binary search of single releases; then the mean supply current over 10 cycles at codes 0, c, c+1 and 255; the largest |
| `top.good_cycles` | from the ramp, after 30 us, 16 releases with the code alternating 0 and 255; a cycle is good when `bit`, 400 ns after `clk` falls, is within 10 % of the right rail |
| `clkgen.nonoverlap_ns` | `clkb` rising to `rel` falling at vdd/2, the smaller of two cycles |
| `wave.wave_t_decide_ns` | as `t_decide_ns` with +-5 mV of delvto on the starvers (stages 0-3 against 4-7) and a 2 us release; 10000 when unsettled |
| `headroom.ns_margin_min_mv`, `ibp_margin_min_mv` | V_DS - V_DSsat of the eight NMOS starvers (the smallest) and of the bias block's ibp sink, at the held metastable point |
| `noise.sigma_i_na` | at the metastable point, held by a DC-only current into n7 that follows the pi-mode sum S: output noise of S from 1 Hz to ten times the mode's corner, over the DC gain from I_x to S |
| `trimstep.step_over_sigma` | the largest abs(I_dac(c+1) - I_dac(c)) at c = 63, 127, 191, over the noise current, at 27 C |
| `balance.ibal_na`, `bal_code` | I_x at balance; 128 + ibal/LSB, the continuous balance code |
| `model.ones_*_pct`, `agree.code_error_lsb`, `logic.*`, `flow.*` | the model bench's ones fractions after trim at the corner, at -40 and at 85 C after a 27 C trim; the model's flip code against the transistors'; the sequencer's bench, reset test and flow |

## 5. Operation and production trim

### 5.1 Release cycle

Each cycle of `clk` at 1 MHz is one release. While `clk` is low the ring is held with every node
high. `rel` follows `clk` up shortly after the latch's evaluate clock `clkb` has fallen (0.56 to
1.39 ns at the six crossings, run X), so the latch's precharge starts while the ring is still held.
During the 500 ns release the nodes fall together and the ring settles in one state (221 ns at tt
and 234 ns at slow for a part one LSB from balance, Section 4.2). When `clk` falls, `clkb` rises,
the StrongARM latch evaluates `qa` against `qb`, and its SR latch sets `bit` (one when `qa` is above
`qb`). `rel` falls at least 5 ns after `clkb` has risen (7.53 ns at fast, run S), so the ring is
reset only after the latch has decided. `bit` then holds through the precharge until the next
falling edge.

### 5.2 Production trim

The trim is run by the sequencer `trim_seq` (Section 6.8), whose ports are listed below.

| port | direction | function |
|---|---|---|
| `clk` | input | 10 MHz |
| `rst_n` | input | reset, active low |
| `start` | input | starts a trim |
| `bit_in` | input | the macro's `bit` |
| `core_clk` | output | the macro's `clk`, 1 MHz |
| `code[7:0]` | output | the macro's `c7` .. `c0` |
| `done` | output | the trim is complete and `code` holds the result |

The trim is a successive-approximation search followed by a final compare:

1. From `c7` down to `c0`, each step sets one bit and counts the ones over 1024 releases. The bit is
   kept when fewer than half of them read one, and cleared otherwise. The eight steps give the code
   c, the highest code that reads mostly zeros.
2. The sequencer then counts the ones at c and at c+1 over 16384 releases each, with c+1 held at
   255, and keeps whichever code lies nearer half.

The final compare uses 16384 releases because 1024 pick the far code for about a fifth of the parts
that balance 0.4 LSB from a code (design review, R6). At 1 MHz the search takes 8 x 1024 = 8192
releases (8.2 ms) and the compare 2 x 16384 = 32768 releases (32.8 ms), 41.0 ms in all with the
one release that is not counted. The trim is made at 27 C, and the code is then static.

## 6. Block design

### 6.1 Reference (`ref`)

The reference is a beta multiplier on rppd in weak inversion. The K-pair is M1, one unit of 10u/0.5u
as a diode, and M2, eight such units, with R1 (0.5 um by 119.5 um of rppd) in M2's source. In weak
inversion the current is U_T ln K/R1, PTAT over R, and R1 sets `ibn` to 1.00 uA at tt (1.0005 uA,
run S). A W/L of 20 a unit keeps the pair's inversion coefficient at 0.057 / 0.053 / 0.061 at tt /
slow / fast (run S), under the 0.1 at which the loop gain stays near 1/(1 + ln K) = 0.32 (design
review, R5). The unit length of 0.5 um is deliberate, because the reverse short-channel effect keeps
M1's V_GS, which is also its V_DS, near 0.1 V at ff and 85 C, where longer units sit nearer the
triode edge.

The NMOS cascodes Mc1 (one 10u/1u unit, diode-connected above M1) and Mc2 (eight units above M2)
share the gate `vc`. In weak inversion Mc2 puts M2's drain U_T ln K above M1's drain, while R1 puts
M2's source U_T ln K above ground, so the two V_DS are equal. Without them M2's drain sat 0.2 to
0.65 V above M1's, barrier lowering added to U_T ln K, and `ibn` at fast was 1.413 uA against the
1.386 uA limit (design note `ref-fast-corner.md`). With them it is 1.3305 uA (run S). The cascodes
are 1 um long for less barrier lowering between them. They form a second, local loop through `vc`,
Mc2, `pc`, the PMOS mirror and M3c, which `refloop` breaks at `Vcas`. Its margin is 17.6 to 18.1 dB
(same note), above the main loop's.

The PMOS mirror is 1:1 with five units of 1u/2u a branch and a self-biased cascode. M4c's drain is
`pb`, and Rc (100 kohm of rppd) drops the branch current from `pb` to `pc`. Every mirror on
`pb`/`pc` in ref and bias runs at M4's V_SD, so its copies are 1:1 a unit (0.2 uA a unit at tt).

The start-up leg acts at DC, so zero current is no operating point (design review, R4 and R22). Six
0.15u/40u PMOS in series pull its node `su` up, and two 4u/0.5u NMOS in series on `vn` pull it down
once the loop runs. With zero current `su` is high and MS1 (0.3u/10u) sinks 0.90 to 7.8 uA from `pc`
at the corners and crossings, which turns the PMOS mirror on. The pull-down must leak less than the
pull-up at V_GS = 0 on ff at 85 C, and must sink more once running on ss at -40 C and 1.32 V.
Running, `su` sits 4 to 36 mV above ground and the leg passes at most 1.6 nA (design note
`ref-startup-leg-hot.md`). At fast it adds 1.53 nA to the loop (run S), within the budget of 10 nA
(design review, R7). Near zero current the loop's own gain is about K, so it can also leave the dead
state on leakage. From the held dead state a cut leg leaves the reference dead at slow, and that is
the planted fault `startup_leg_cut`.

Four 0 V sources in the schematic are bench hooks: `Vbrk` and `Vcas` (the loop breaks of `refloop`),
`Vm1` (the branch ammeter) and `Vsu` (the leg's ammeter). They become shorts when the reference is
drawn.

### 6.2 Bias (`bias`)

`ibn` is five PMOS units on `pb`/`pc`, 1:1 with the reference branch, and sources 1.00 uA into the
ring's starver master. One PMOS unit (0.2 uA, PTAT) feeds a stack of NMOS diodes, Nd1 (1u/4u, gate
`nb`) under Nd2 (4u/1u, gate `vk`), so `nb` is the NMOS mirror gate and `vk` the cascode gate. `ibp`
sinks five NMOS units on `nb` from the ring's PMOS master, which sets the base current of the tilt
masters. It has no cascode, because only that base current depends on it, and at ss, 1.08 V, 85 C a
cascode was left 38 mV short of saturation (design note `ibp-sink-headroom.md`). Its margin at 1.08
V is at least 240 mV at every corner (run S).

`idac` sinks the DAC's master current, 0.25 uA at tt, as the sum of two parts:

- a PTAT part, XNp (0.15u/16u on `nb`, cascoded on `vk`), 12.5 nA or 5 % of `idac`,
- a CTAT part V_GS/R_rppd, from the follower XNf on `vk`, whose source sits about one V_GS of Nd1
  above ground, across R2 (0.5 um by 2250 um of rppd).

The mix was set from the attribution of the second ring design (`doc/runs/attribution.md`, attempt
2, commit e5367c4). There the starvers' coefficient over the LSB rose 3.6 % to -40 C and fell 5.3 %
to 85 C, and the least drift over all plants asked the LSB law for x1.031 and x0.957 on top of the
law then built. `idac` now moves +6.4 % to -40 C and -5.0 % to 85 C against 27 C (`dacbias` at tt,
design review table, R8). A shorter XNp gives more PTAT current and a longer R2 less CTAT current,
and both set the LSB. The block has no self-biased loop of its own, since `vk` and `nb` come from
the reference (design review, R9).

The DAC start-up assist pulls the DAC's gate line down at power-up. The master and the 255 units put
tens of pF of gate on the `idac` line, which rises with vdd. `idac` alone took about 25 us to slew
it to its operating point at slow, and the first releases saw no trim (design note
`dac-line-startup.md`). XPD (four 1u/2u PMOS on the line, about 36 nA once settled) is compared with
XND (0.15u/40u on `nb`, 8.9 nA at tt). While the line is high XPD is off, `xd` is low, and XNA
(0.3u/2u) pulls the line down at a few uA. Once the master conducts, `xd` rises to vdd and XNA is
off, and the assist then draws XND's current only. The assist was sized for twice the present
tracking current and a 600-unit master, and at ff, 1.32 V, 85 C with worst-case passives `idac`
reaches 90 % only 22.3 us after the ramp's start (run X, Section 8.6).

### 6.3 Trim DAC (`dac`)

The DAC is binary-weighted and differential. Every unit is a PMOS of 1u/20u mirroring the master
diode, which is 700 such units (43 instances of 16 and one of 12), so a unit carries `idac`/700,
0.36 nA at tt. Bit k's 2^k units go to `tp` when the bit is one and to `tn` when it is zero:

    I(tp) - I(tn) = (2c - 255) I_u,    I(tp) + I(tn) = 255 I_u,    LSB = 2 I_u

The tilt is zero at mid-code and grows with the code. Both halves come from one current of one law,
and both sides see the same switches, junctions and wire, so capacitance and leakage are equal on
`tp` and `tn`. Master and units share one geometry, so the ratio is a device count and does not move
with temperature or process. The kit scales delvto and factuo by 1/sqrt(m) but draws w and l once
per instance, so bits 4 to 7 are built from instances of at most 16 units, and no instance spans two
bits (design review, R23).

The master's 700 units were chosen on the extracted ring's noise, which is 10 % below the
schematic's. The LSB is sigma_noise/6.8 at tt (run R), inside the budget of sigma_noise/6, and at
most sigma_noise/5.6 at every corner and temperature (run D), inside sigma_noise/5. The half range
of 127.5 LSB is 10.7 sigma_mm at tt (run D), against a budget of 4.

A unit's 20 um2 gives sigma_VT = 2.2 mV um/sqrt(20 um2) = 0.49 mV, about 1.3 % of a unit current
near 1 nA. The 127/128 carry, set by 255 units, then spreads by about 0.2 LSB (estimate), and over
20 draws its DNL spreads by 0.27 LSB (run M). The long channel gives the unit an output resistance
far above what a nA tilt needs, so the units have no cascode. `tp` and `tn` sit at matched
master-diode voltages, and a unit's drain moves only by their difference when its bit toggles.

The steering switches are NMOS of minimum area (0.2u/0.13u) with their bulk at ground, one pair a
bit. An off NMOS sees only the 0.11 to 0.28 V of `tp` or `tn` across its gate and junctions. PMOS
switches leaked 86 pA at fast with 1.1 V across their off gates, and larger NMOS switches lost the
tilt to on-state gate tunnelling, so that W=1u L=0.5u reversed the MSB step at fast (design note
`dac-switch-leakage.md`). The code inverters (0.3u/0.6u, L = 0.3u) come two a bit, a complement and
a buffer of the same size, so both switch gates are driven alike and draw no static current with the
pins at a rail.

### 6.4 Ring (`ring`)

The ring has eight current-starved NAND2 stages in one loop. The pins `qa` (node 5) and `qb` (node
4) are adjacent nodes, one of each parity. The other six nodes carry copies of the latch's input
stage as dummies, so every node is loaded alike. Each stage is made of the devices below.

| device | size | role |
|---|---|---|
| XPR | PMOS 0.3u/0.2u | reset pull-up, gate `rel`: holds the node high while `rel` is low |
| XPI | PMOS 1u/4u | trip device: V_SG near 0.5 V over -40 to 85 C, so the nodes fall far before it acts |
| XNI | NMOS 2u/1u | input switch: a low V_T keeps the starver's V_DS up at 1.08 V |
| XNS | NMOS 4u/8u | starver on `ibn`: the group whose offset the DAC tracks |
| XNT | NMOS 2u/16u | tilt unit on `tp` (even stages) or `tn` (odd stages), beside the starver |

There is no switch in the pull-down. The starvers conduct through the reset, the pull-ups hold the
nodes high against them, and at release only the pull-ups let go, so every stack node is in its
steady state when the nodes start to fall. Rel switches in the pull-down of the first design set
most of its drift through a charge dump of their own law (design note `release-switch.md`).

The starver master XMDN (four 4u/8u units) gives every starver `ibn`/4. The tilt masters XMD0 and
XMD1 (four 2u/16u units each) are diodes on `tp` and `tn`, so every tilt unit carries a quarter of
its side's current. XMDP on `ibp` with its copies XC0 and XC1 (1u/40u) feeds a base current into
`tp` and `tn`, so both stay biased at every code. PMOS gate capacitors (XCG0, XCG1 and six XCGN,
4u/4u) give every starver gate the same capacitance a starver, so that the kick of the release
couples alike into every stage (design note `starver-gate-kick.md`).

Node k is tied to node k+4 by a 21 kohm rppd resistor (0.5u/40u). The two nodes are equal in both
stable states and in the pi mode, so the ties carry no current there, and opposite in the odd modes,
which they damp. Without ties a part whose halves lean apart left two edges circling the ring for 66
ns at tt (design note `wave-ties.md`, first design). With them the row `wave_settles` holds at every
corner (Section 4.3). A MOS tie drew its channel charge from both nodes as they fell, an offset of
its own law, so the ties are resistors.

In the common fall after release a node's current must match its capacitance, so a capacitance
difference between the even and the odd nodes tilts the ring like a DAC current. The drawing holds
that difference to 0.37 fF (Section 7.1), which still places the nominal balance 2.3 codes above
mid-code (129.8 at tt, run S).

### 6.5 Latch (`latch`)

The latch is a StrongARM comparator with a NAND SR latch. It evaluates while `clkb` is high and
precharges while it is low. The SR latch holds `bit` through the precharge, and `bit` is one when
`inp` (`qa`) is above `inn` (`qb`).

| device | size | reason |
|---|---|---|
| XMT, tail | NMOS 1u/0.13u | regenerates in about 0.2 ns; drawn as two fingers on the axis |
| XMN1, XMN2, input pair | NMOS 0.5u/0.3u | small, because every fF on a ring node lowers its noise current; at evaluation the inputs are a rail pair, so their offset is of no concern |
| XMN3, XMN4, XMP5, XMP6, cross-coupled pair | 0.5u/0.13u | small nodes keep the switched charge low |
| XMP1 to XMP4, precharge | PMOS 0.3u/0.13u | a few fF within the release |
| XSA1 to XSB4, SR latch | 0.3u/0.13u | `bit` drives one small logic input |

The input pair stands on the ring's nodes during the release with precharged drains and a floating
common source, a lighter load than a plain gate. The dummies on the ring's six other nodes are
copies of this input stage (two input devices with drains at vdd and a shared source behind an off
tail), so a change of the input devices must be copied into the ring.

### 6.6 Clock generator (`clkgen`)

`clkgen` buffers the clock, drives `clkb` for the latch, and drives `rel` for the ring's reset
pull-ups. `rel` follows `clk` on both edges, late by a delay stage, so it rises after `clkb` has
fallen and falls after `clkb` has risen. The delay stage is a slow inverter whose PMOS (0.15u/8u)
sets `rel`'s falling edge, the non-overlap, and whose NMOS (0.15u/3u) sets the rising edge, which
only has to trail the latch's precharge. The long PMOS channel is the main load of the delay node
`d1`, so the delay grows as L squared and the charge only as L, and no extra capacitor is needed.

`d1` moves over several ns, so it drives a C-element whose pull-up and pull-down are each enabled by
the buffered clock only after its edge, and never a plain inverter. Two plain inverters on `d1`
conducted across while it passed mid-supply, and clkgen with the latch drew 110 to 284 nA (design
note `clkgen-current.md`). Now the two draw 92.4 nA at tt (run S).

### 6.7 Real-number model (`chalbit_model`)

The model in `model/chalbit_model.sv` makes one decision on each falling edge of `clk`:

    bit = (I_dac(code) - I_bal + sigma_I * z > 0),   z a seeded standard normal (Box-Muller)

so that P(one) = Phi((I_dac(code) - I_bal)/sigma_I). I_dac(code) is the sum of the DAC's current at
code 0 and, for every set bit, that bit's current alone less the code-0 current, so the carry DNL is
the circuit's own. I_bal is the total tilt at which the ring's decision flips, and sigma_I is the
ring's noise current. The model reads these eleven currents from a parameter file and holds no
figure of its own.

The model bench (`benches/model.tcl`, bench `model`) writes those files for one mismatch draw at
one corner. One ngspice process simulates the whole core (`benches/model_circuit.cir`: ref, bias,
DAC, ring, latch and clkgen as in `cells/chalbit.spice`, with the DAC's outputs through 0 V
ammeters) at 27, -40 and 85 C, changing the temperature by `reset`, which keeps the draw. At each
temperature it runs the following steps:

1. A 10 us supply ramp from zero with the ring held, whose reference current must agree with the
   operating point's within 10 %; no figure when either is below 0.5 uA.
2. The nine DAC currents I(tp) - I(tn), at code 0 and with each bit alone, by operating points.
3. The balance: pairs of releases at code 128 with a bench current I_x into `tp`. The pi-mode sum S
   is linear in I_x while it stays within 20 mV, so a pair that decides apart gives the root of S.
   The pair is then narrowed to +-2 LSB around that root, and the last pair's root is taken where
   one LSB first gives 10 mV. I_bal is that I_x plus the DAC's current at code 128.
4. The noise: the ring held at its metastable point (design review R20) with `clk` high and I_x at
   balance, and the output noise of S over the regenerating mode's band, to ten times its corner
   (R18), over the DC gain from I_x to S. sigma_I is an estimate from `.noise`, and the bench prints
   the hold current, the eight nodes' spread and the share of the noise power beyond the band.

Icarus then runs `trim_seq` on the model (`model/model_tb.sv`). The part is trimmed at the corner's
temperature and 65536 releases are counted there (`ones_trim_pct`). It is trimmed again at 27 C and
65536 releases are counted with that code at -40 C (`ones_cold_pct`) and at 85 C (`ones_hot_pct`).
The bench also prints LSB/sigma_I and the balance code b(T) = 128 + (I_bal - I_dac(128))/LSB at each
temperature, the DNL at the 63/64, 127/128 and 191/192 carries, and each end's residual in noise
units, z = (c - b(T)) LSB(T)/sigma_I(T), with c the code trimmed at 27 C.

The agreement bench (bench `agree`, the same script) runs steps 1 to 4 at 27 C and then a binary
search of the code pins on the whole core: MSB first, a bit is kept when the ring, released at that
code, ends its 500 ns release with `qb` high and `qa` low. That gives the transistors' flip code,
the highest code deciding 0. The model's flip code is the highest code whose model P(one) is below
one half, and the figure is their difference in whole codes (R14).

At ff and -40 C the operating points of the core converge only by gmin stepping, and two of nine
fell back to ngspice's transient operating point, whose 10 us left the DAC's gate lines unsettled
(design note `model-op-fallback.md`). The bench therefore sets gmin to 1e-11 S (bit currents move
by 17 pA at most, 0.02 LSB), skips direct iteration, and lets a fallback run 200 us. It prints the
number of fallbacks a run needed (`transient_ops`). The hold's 1e12 F low-pass is switched in only
for the noise point, because it slowed every release fourfold (`model-hold-capacitor.md`).

### 6.8 Trim sequencer (`trim_seq`)

`rtl/trim_seq.sv` divides its 10 MHz clock by ten for `core_clk`, five periods high. It reads
`bit_in` two clock periods (200 ns) after `core_clk` falls, when the latch's bit has been valid for
190 ns, and changes `code` on that edge, 300 ns before the next release. The first read after
`start` belongs to a release at the old code and is not counted, so a trim takes 40962 releases.
The counters are 14 bits for the releases and 15 bits for the ones. The search keeps a trial bit
when the ones over 1024 releases are at most 512, and the final compare keeps c unless c+1 lies
strictly nearer 8192 of 16384. The sequencer is synthesised and routed by the kit's stock OpenROAD
flow (Section 8.7).

## 7. Layout

The ring and the latch are drawn by Magic scripts (`layout/ring.tcl`, `layout/latch.tcl`) from the
kit's device generators, with the wiring helpers of `layout/draw.tcl`, and `make layout` writes
their GDS to `build/gds/`. Both pass the kit's DRC and LVS in their own configurations, and every
bench of the macro simulates their extraction (run S). `layout/measure.tcl` measures the
substrate-tie distance (LU.b) and the spaces beside wide metal on each drawn block, and `make
measure` prints them.

### 7.1 Ring

The drawn ring is shown in Figure 2.

![Drawn ring](layout_ring.png)

Figure 2. The ring as `layout/ring.tcl` draws it, generated by `make layout-png`. Its area is 6363.5
um2 (run S).

The eight stages sit in one row of columns 8.8 um apart, in the order 5 6 7 0 1 2 3 4, with a dummy
column at each end whose devices are tied to the rails. In each column the NMOS lie above the node
channel (XNI under XNS, XNT beside them, drains facing) and the PMOS below it. The eight node tracks
run on Metal3 along the whole row, so every node has the same wire and the same taps whatever the
stage order. The even and the odd tracks form two groups, each between ground shields, so a track's
neighbours are nodes of its own parity, which move with it in the common fall and in the pi mode. A
shield beside every track had tripled the nodes' wire capacitance (design note
`ring-track-shields.md`).

The band above the NMOS holds the dummy input pairs and leaves a notch for the latch, whose inputs
are at its bottom edge. The pairs are placed so that, of each parity, one node crosses a `tp` unit,
one a `tn` unit and two a starver (design note `ring-pair-tilt-coupling.md`). Five bias lines cross
the starver and tilt gates in the order `ibn`, `tp`, `ibn`, `tn`, `ibn`, so that `tp` and `tn` each
lie between two `ibn` lines and couple to no switching net (design note `ring-bias-line-kick.md`).

The four rppd ties lie along the row under the PMOS, alike and with the same ends. Their taps run
from the deepest strip's level up to the channel, and each strip takes its own slot in the two tap
corridors, so that no strip holds two outer slots and each parity holds two of the four. The even
nodes then carry 0.37 fF more to static nets than the odd ones, down from 1.83 fF (design note
`ring-tie-corridor.md`). The masters lie right of the row: the diodes in common centroid with `tp`
and `tn` inside the `ibn` units, the gate capacitors in the PMOS band, and the long PMOS below the
vdd rail. Every master diode has its starver's width, because halves of a diode mirrored with
another V_T (design note `ring-split-mirrors.md`).

### 7.2 Latch

The drawn latch is shown in Figure 3.

![Drawn latch](layout_latch.png)

Figure 3. The latch as `layout/latch.tcl` draws it (generated by `make layout-png`).

The latch is drawn as two mirror-image halves about a vertical axis: an NMOS row at the bottom, a
routing channel, and a PMOS row in the well at the top. The tail and the precharge pair of the
internal nodes are two-finger devices on the axis, so both halves see the same device. The kit's
generator takes the width of one finger (design note `latch-finger-width.md`). The inputs leave at
the bottom edge, which faces the ring, at a pitch of 3.1 um. On the Metal3 channel each output lies
between `clkb` and its own SR output, so `outm` and `outp` see mirror-image neighbours.

### 7.3 Not drawn

The reference, the bias block, the DAC and the clock generator are not drawn, and neither is the
macro's top level. The latch's place beside the ring's `qa` and `qb` therefore waits for the top
level (`signoff/pending`, layout-latch). The schematics of the blocks not drawn carry estimated wire
loads (kit `cparasitic`), and the reference keeps its four 0 V bench hooks.

## 8. Verification

### 8.1 Sign-off and corners

`make check`, which CI runs, builds the layouts, measures them, runs the measurement scripts' tests
(`tclsh tests/all.tcl`) and then `signoff run` on every configuration in `signoff/`. Only `SIGNOFF
PASS` on the last line of `signoff run` is signed off. In run S `make check` took 1413 s and `.ci/run` 23 min 33 s. The corners
are tt, slow and fast (Section 4.1), and the whole-macro bench `top` passes at all three.

### 8.2 Crossings

Each block's shortest benches were run outside CI at six crossings of the ranges (run X), listed
below. Passives follow the process where no crossing names them.

| crossing | process | vdd | temperature | rppd, capacitors |
|---|---|---|---|---|
| ss_1v32_m40c | ss | 1.32 V | -40 C | worst case |
| ff_1v08_85c | ff | 1.08 V | 85 C | best case |
| ss_1v08_m40c_bcs | ss | 1.08 V | -40 C | best case |
| ff_1v32_85c_wcs | ff | 1.32 V | 85 C | worst case |
| ss_1v08_85c | ss | 1.08 V | 85 C | worst case |
| ff_1v32_m40c | ff | 1.32 V | -40 C | best case |

Six of the run's ten rows were met at every crossing. The start-up rows miss 20 us at ff, 1.32 V, 85
C with worst-case passives (22.3 us from the ramp, 21.2 us from the held dead state), the DAC's off
side leaks 0.052 LSB at ff and 85 C against LSB/500, and at ff, 1.32 V, -40 C the decide bench's run
is void because an operating point of the drawn ring fails there. The starver margin is at least 107
mV and the ibp sink's at least 194 mV at every crossing.

### 8.3 Mismatch

The trim range holds in all 40 runs of the fixed-seed set at slow and fast (run S). Over 20 draws at
tt the balance codes lie between 112.0 and 154.8, with sigma_mm 8.67 nA (run R). Ten draws at tt and
nine of ten at slow, each trimmed to its own balance +-1 LSB and released for 2 us, settled within
214.7 to 241.5 ns with no node edge after 185 ns (run E). Slow sample 5 gave no figure, because its
bisection left the bracket. The DAC's carry steps over 20 draws at tt miss the row trim_step_draws
in two draws, 0.237 and 0.229 against 0.2222 (run M).

### 8.4 Temperature drift of a single trim

Run D gives every draw's balance code at 27, -40 and 85 C, and its residual after a trim at 27 C in
noise units, z = (c - b(T)) LSB(T)/sigma_noise(T). The table gives its result on the drawn ring.

| figure | tt, 20 draws | slow, 8 | fast, seeds 1-7 |
|---|---|---|---|
| spread to -40 C / 85 C, sigma_noise | 0.097 / 0.081 | 0.072 / 0.048 | 0.068 / 0.068 |
| nominal part to -40 C / 85 C, sigma_noise | 0.079 / -0.047 | 0.094 / -0.052 | void |
| ones of seeds 1-8 at -40 C, % | 46.7 to 57.3 | 45.9 to 60.1 | 46.0 to 57.7 |
| ones of seeds 1-8 at 85 C, % | 47.6 to 55.3 | 48.1 to 51.7 | 47.0 to 55.6 |

The spread meets the budget of 0.1 sigma_noise at every corner and both ends. The nominal part
misses its budget of 0.05 sigma_noise cold at tt and at both ends at slow, because the drawn ring's
capacitive offset follows the ring's fall rate and not the DAC's law. The ones fractions are Phi(z)
from the transistors' balance codes and the noise estimate, not the model's rows. The fast nominal
run and fast seed 8 are void, because an operating point at ff, -40 C failed. Figure 4 shows each
run's balance code against its code at 27 C.

![Balance code over temperature](plot_drift.png)

Figure 4. Balance code at -40 and 85 C less the code at 27 C, for each draw and the nominal part, at
tt (20 draws, seeds 1-20), slow (seeds 1-8) and fast (seeds 1-7), ring and latch extracted. Run D
(`make drift JOBS=3` on 6391c74), drawn by `make plots` (`doc/plots.tcl`) from the run's logs with
the two void runs left out.

One device's offset alone gives a harder case. Run T plants 3 sigma_mm (sigma_mm taken as 10.8 nA)
on the starver of stage 3, once of each sign, and the balance code moves by at most 0.42 LSB to -40
C and 1.04 LSB to 85 C, over the 0.8 LSB of design review R8 for the negative plant.

The attribution of run A plants each mismatch term on one device of every kind. The starvers carry
89.1 % of sigma_mm squared and the trip devices the largest drift share (0.59 and 0.66 LSB to -40
and 85 C at tt). For this design the groups' sums give 1.55 to 1.92 times the draws' spread, outside
the 20 % at which the attribution stands. Which term they overcount has not been found.

The model bench gives the same drift on the model (run G). Seeds 1-8, the draws of the locked rows,
read 45.1 to 59.3 % ones at -40 C and 47.0 to 55.9 % at 85 C after a 27 C trim, at every corner,
and their spread of z is within 0.1 sigma_noise at tt (the rows drift_spread_cold and
drift_spread_hot), but 0.120 at -40 C at slow and 0.103 at 85 C at fast. Over 40 draws a corner the
spread of z at -40 C is 0.151, 0.171 and 0.168 sigma_noise at tt, slow and fast, and two draws miss
35-65 % at -40 C: draw 28 at every corner (70.4, 68.9 and 67.2 %) and draw 36 at tt and slow (65.7
and 67.9 %). Draw 28 balances at code 129.7, near the nominal part, so this drift comes from device
groups whose temperature laws differ from the DAC's, and no choice of the DAC's law removes it
(Section 1). These misses stand in `signoff/pending` as `drift-40-draws`.

The DAC's transfer and its DNL on the model are shown in Figure 5, and the ones fraction against
code in Figure 6, both for the nominal part at tt.

![DAC transfer and DNL on the model](plot_dac.png)

Figure 5. I_dac(code) = I(tp) - I(tn) by superposition of the nine DAC currents, and its DNL, at 27,
-40 and 85 C, tt (1.2 V), nominal models, ring and latch extracted. Parameter files of
`signoff sim signoff/chalbit.toml model --corner tt --samples 0` on 44a6348, drawn by `make
plots-model` (`doc/plots.tcl`). The nominal DNL is below 0.07 LSB; over draws it reaches 0.8 LSB
at 127/128 (run G).

![Ones fraction against code on the model](plot_ones.png)

Figure 6. P(one) = Phi((I_dac(code) - I_bal)/sigma_I) of the model against code, same run as Figure
5. sigma_I is an estimate from `.noise`.

### 8.5 Planted faults and measurement tests

The planted faults are patches under `tests/faults/` that signoff applies to a copy of the project.
The table lists them and what each must fail.

| fault | configuration | must fail | run S |
|---|---|---|---|
| `startup_leg_cut.patch`, the start-up leg cut | `chalbit.toml` | ref_startup_dead | caught |
| `ref_k_swapped.patch`, K on the wrong device of the pair | `chalbit.toml` | bias_typical | caught |
| `ring_tie_dropped.patch`, the tie between nodes 2 and 6 not drawn | `ring.toml` | LVS | caught |
| `latch_tracks_swapped.patch`, the right half on the left half's output tracks | `latch.toml` | LVS | caught |
| `dac_law_ptat.patch`, idac mirrored from the PTAT leg alone at the same 0.25 uA | `chalbit.toml` | drift_spread_cold | caught (0.534) |
| `sar_decision_inverted.patch`, the SAR's keep decision inverted | `chalbit.toml` | logic_bench | caught (32 failures) |

Every measurement script that the project writes has tcltest cases under `tests/`, with inputs in
`tests/cases/`: a signal of known answer, unequal values in both orders where a worst is picked, and
missing or garbled inputs that must fail. `make test` runs them (`tclsh tests/all.tcl`).

### 8.6 Design review and open items

The plan was reviewed twice by reading and once more after the first circuit was measured. The
review's findings R1 to R24, the test or run that answers each and its result are kept in
`doc/design_review.rst`. Its gist is as follows. The differential DAC (R1), the quiet DC nodes `tp`
and `tn` (R3), the k to k+4 ties (R2), the start-up figures and benches (R4, R9, R21, R22), the
band-limited noise (R18) and the held metastable point (R20) answer their findings and are met on
the drawn ring. The drift's spread over the locked rows' draws meets its budget at tt (R15 revised,
R17, R24), but not over 40 draws a corner, and its nominal part does not. The DAC's off-side leakage
(R11) is not met, and the carry steps over draws (R6, R23) miss their row in two of 20 draws. The
model's flip code agrees with the transistors' exactly at tt (R14).

The items below stand in `signoff/pending`, each with its figure.

| item | figure and reason |
|---|---|
| trim_step_draws | 0.2373 and 0.2290 against 0.2222 in 2 of 20 draws; DAC units of larger area are not built |
| ref-bench-hooks | the reference's four 0 V sources become shorts when it is drawn |
| dac-carry-dnl | 2 of 20 draws beyond 1/2 LSB at 127/128 (sigma 0.27 LSB) |
| layout-ring | the even nodes' 0.37 fF more to static nets: nominal balance 2.3 codes above mid-code, nominal drift 0.079 sigma_noise cold at tt and 0.094 / -0.052 at slow against 0.05 |
| layout-latch | the latch's place beside the ring waits for the top level |
| decide-budget | decision 220.9 / 234.4 / 212.8 ns against the architecture's 200 ns at slow; the row's 400 ns is met |
| supply-budget | 7.59 uA at tt against the architecture's 6.5 uA; the limit of 12 uA is met |
| dac-off-leakage | 37.9 pA at fast (LSB/20) and 0.052 LSB at ff, 1.08 V, 85 C, against LSB/500 |
| crossing-startup-ff-1v32-85c-wcs | 22.3 us and 21.2 us against 20 us; `idac` is the latest signal |
| crossing-decide-ff-1v32-m40c | no figure: an operating point of the drawn ring fails |
| crossing-clkgen-current | 135.6 nA and 107.9 nA at two ff crossings; the row holds 100 nA at tt |
| crossing-nonoverlap-ff-1v32-m40c | 6.15 ns, met but below the locked corners' 7.6 ns |
| crossing-leg-ff-1v08-85c | 0.90 uA, met but below the locked corners' 2.41 uA |
| settle-slow-seed5 | no figure at slow sample 5; not looked into |
| drift-40-draws | over 40 draws, draw 28 reads 67.2 to 70.4 % at -40 C at every corner and draw 36 65.7 and 67.9 % at tt and slow; spread of z at -40 C 0.15 to 0.17 sigma_noise against 0.1 (run G) |
| model-fast-seed13 | fast draw 13 of run G gave no figure: an operating point at ff failed, fallback included |

### 8.7 Sequencer bench, reset test and flow

The self-checking bench (`tb/tb_trim_seq.sv`, bench `logic`) runs `trim_seq` on `chalbit_model` for
32 planted parts: balances from code -6 to 261, at whole, quarter and half codes, at LSB = sigma_I/5
and sigma_I/6.8, with +-0.3 LSB of DNL at the 127/128 carry. The trimmed code's distance of P(one) from half may
exceed the best code's only when the two are neighbours, and then by at most four standard
deviations of the difference of two counts of 16384 releases. Where the balance lies 1/4 LSB or
more from a half code, the code must be exactly the best one. Monitors check that `code`
changes only while `core_clk` is low, that `core_clk` is 500 ns high in 1000 ns, and that `code` and
`done` hold after the trim. The reset test (`tb/tb_reset.sv`) counts every output that is x or z
during and after reset, in 12 cases with `start` and `bit_in` at x, 0 and 1, with the clock stopped,
and with a reset in the middle of a trim.

The flow (`flow/flow.tcl`, bench `flow`) runs the stock OpenROAD flow scripts on `trim_seq` at
10 MHz on sg13g2_stdcell, repairing at the slow and fast corners together, and then times the
routed netlist with its OpenRCX parasitics in OpenSTA, one Liberty corner at a time, with a derate
of 5 % (early 0.95, late 1.05). Its figures are given in the next table.

| figure | slow | fast |
|---|---|---|
| worst setup slack | 75.05 ns | 77.83 ns |
| worst hold slack | 0.358 ns | 0.103 ns |
| detailed-route violations | 0 | |

The logic bench gave 0 failures and the reset test 0 unknown outputs (run S, where the table's
figures come from too). With the planted fault `sar_decision_inverted.patch` the logic bench
reports 32 failures (run S).

`make sar-residual` (record `doc/runs/sar_residual.md`, commit 9b46ea5) plants balances across one
LSB in steps of 0.05 LSB at the slow corner's LSB = sigma_I/5, 100 trims a step, and judges each trim
on the model's exact P(one) at the chosen code. One trim of 2000 (0.05 %) lies outside 45-55 %
(55.17 % at balance 100.35), because its 1024-release search ended at code 101 and code 100 was
never compared. This is a limit of the search, not of the final compare.
