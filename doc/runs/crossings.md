# crossings: each block's shortest benches at the six crossings of the ranges (schematic)

The run that the specification asks for before the corners count as closed: each block's shortest
benches, outside CI, at the crossings of the specification's ranges (slow and cold at high supply,
fast and hot at low supply, passives against transistors, and the two other supply-temperature
corners). Every figure is from the **schematic** blocks (transistors with junction areas and
estimated wire loads, not extracted). The noise current is **an estimate from `.noise`**.

## Run

signoff 1.6c, ngspice-45, kit IHP SG13G2 (sg13_lv); simulator options `method=gear reltol=1e-4
abstol=1e-14 chgtol=1e-18`. Cells, benches and configuration as in commit 8ef788a. Two ngspice
processes, one thread each; 48 runs in 669 s of checks.

```
make crossings      # signoff run signoff/crossings/chalbit_crossings.toml --only spec -j 2
```

The configuration (`signoff/crossings/chalbit_crossings.toml`, kind models, outside the folder that
CI runs) holds the six corners below and the rows that these benches print, with the limits of the
specification and of `signoff/chalbit.toml`, plus the architecture's budgets on the starver margin
(at least 50 mV) and the DAC's off-switch leakage (at most LSB/500). Nominal models, no mismatch.
Run folders: `build/signoff/chalbit_crossings/spec/<bench>/<corner>/` (not committed).

The six corners are the following (passives follow the process where no crossing names them).

| corner | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| ss_1v32_m40c | ss | 1.32 | -40 | wcs |
| ff_1v08_85c | ff | 1.08 | 85 | bcs |
| ss_1v08_m40c_bcs | ss | 1.08 | -40 | bcs |
| ff_1v32_85c_wcs | ff | 1.32 | 85 | wcs |
| ss_1v08_85c | ss | 1.08 | 85 | wcs |
| ff_1v32_m40c | ff | 1.32 | -40 | bcs |

## Results

The verdict was SIGNOFF FAIL: 9 of the 10 rows were met at every crossing, and the starver margin
was missed at two. The table gives each row's worst crossing, as signoff printed it.

| row | limit | worst | unit | where | least | greatest | status |
|---|---|---|---|---|---|---|---|
| ref_startup (startup.t90_us) | at most 20 | 11.204 | us | ss_1v08_m40c_bcs | 4.2152 | 11.204 | met |
| ref_startup_dead (startdead.t90_us) | at most 20 | 0.17775 | us | ss_1v08_85c | 0.018571 | 0.17775 | met |
| ref_startup_leg (startdead.leg_dead_ua) | at least 0.5 | 0.90167 | uA | ff_1v08_85c | 0.90167 | 7.8445 | met |
| ref_loop_stability (refloop.gain_margin_db) | at least 6 | 9.7705 | dB | ss_1v08_m40c_bcs | 9.7705 | 10.605 | met |
| bias_current (bias.ibias_ua) | 0.606 to 1.386 | 1.3225 | uA | ff_1v08_85c | 0.7073 | 1.3225 | met |
| starver_margin (noise.ns_margin_min_mv) | at least 50 | 3.5437 | mV | ss_1v08_m40c_bcs | 3.5437 | 385.12 | **missed** (also 40.26 at ss_1v08_85c) |
| decision_time (decide.t_decide_ns) | at most 400 | 31.018 | ns | ff_1v32_85c_wcs | 24.396 | 31.018 | met |
| dac_leakage (dacchar.leak_lsb) | at most 0.002 | 0.0012849 | LSB | ff_1v08_85c | 1.9455e-06 | 0.0012849 | met |
| clkgen_nonoverlap (clkgen.nonoverlap_ns) | at least 5 | 6.256 | ns | ff_1v32_m40c | 6.256 | 17.629 | met |
| latch_bit (clkgen.bitok) | at least 1 | 1 | | every corner | 1 | 1 | met |

Other figures of the same run, at each crossing in the order of the corner table:

| figure | ss_1v32_m40c | ff_1v08_85c | ss_1v08_m40c_bcs | ff_1v32_85c_wcs | ss_1v08_85c | ff_1v32_m40c |
|---|---|---|---|---|---|---|
| bias.ibias_ua | 0.7073 | 1.3225 | 0.8634 | 1.0857 | 1.0406 | 0.9004 |
| bias.startup_leak_na | 0.0004 | 1.36 | 0.0001 | 1.59 | 0.090 | 0.015 |
| refloop.ic_m1 | 0.053 | 0.061 | 0.067 | 0.046 | 0.053 | 0.062 |
| noise.sigma_i_na (estimate) | 9.58 | 12.68 | 12.43 | 10.24 | 11.61 | 10.16 |
| decide.bal_code | 126.72 | 126.86 | 126.38 | 126.88 | 126.21 | 126.76 |
| clkgen.risegap_ns | 0.86 | 1.08 | 1.17 | 0.86 | 1.55 | 0.63 |
| clkgen.iavg_na (clkgen and latch) | 103.0 | 107.2 | 77.8 | 144.5 | 82.9 | 116.2 |

## What it shows

- The NMOS starvers keep 3.5 mV of V_DS - V_DSsat at ss, 1.08 V, -40 C with best-case passives
  and 40.3 mV at ss, 1.08 V, 85 C, against the architecture's 50 mV (design review R19). The
  ring's bias and its noise bench are being reworked; both cases stand in signoff/pending.
- The noise bench found its metastable point at ss, 1.32 V, -40 C in this run (margin 216.5 mV,
  node spread within its 25 mV check), where an earlier review had seen it fail.
- Cases that no locked corner reaches, although met: the decision time at ff, 1.32 V, 85 C with
  worst-case passives (31.0 ns, 29.7 at slow), the non-overlap at ff, 1.32 V, -40 C (6.26 ns,
  7.67 at fast), and the start-up leg's held-state current at ff, 1.08 V, 85 C (0.90 uA, 2.41 at
  fast). They stand in signoff/pending with their figures. The bias current at ff, 1.08 V, 85 C
  (1.3225 uA) stays under that at fast (1.3305 uA).
- clkgen and the latch draw more than 100 nA at the hot and the high-supply crossings (leakage at
  85 C and CV^2 at 1.32 V); their row holds 100 nA at tt, where the budget is set.

## Earlier run

The first run of the same configuration, on the reference of commit 4b2dc71 (three pull-ups on the
start-up leg's gate), met every row but the starver margin as well, but showed the leg adding
116.5 nA to the running loop at ss, 1.32 V, -40 C (30.4 nA at ff, 1.32 V, -40 C), which raised
ibias there from 0.707 to 0.875 uA (doc/notes/ref-startup-leg-hot.md). The leg was changed and
the run above repeated.
