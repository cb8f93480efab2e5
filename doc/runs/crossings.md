# crossings: each block's shortest benches at the six crossings of the ranges (extracted ring and latch)

The run that the specification asks for before the corners count as closed: each block's shortest
benches, outside CI, at the crossings of the specification's ranges (slow and cold at high supply,
fast and hot at low supply, passives against transistors, and the two other supply-temperature
corners). The ring and the latch are **extracted** from their layouts (`make layout`); ref, bias, DAC
and clkgen are schematics (transistors with junction areas and estimated wire loads). The noise
current is **an estimate from `.noise`**.

## Run

signoff 1.6c, ngspice-45, kit IHP SG13G2 (sg13_lv); simulator options `method=gear reltol=1e-4
abstol=1e-14 chgtol=1e-18`. Cells, benches and configuration as in commit 6391c74. Two ngspice processes, one thread each; 1002 s of checks.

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

The verdict was SIGNOFF FAIL: 6 of the 10 rows were met at every crossing. The table gives each
row's worst crossing, as signoff printed it.

| row | limit | worst | unit | where | least | greatest | status |
|---|---|---|---|---|---|---|---|
| ref_startup (startup.t90_us) | at most 20 | 22.340 | us | ff_1v32_85c_wcs | 5.290 | 22.340 | **missed** |
| ref_startup_dead (startdead.t90_us) | at most 20 | 21.208 | us | ff_1v32_85c_wcs | 0.0396 | 21.208 | **missed** |
| ref_startup_leg (startdead.leg_dead_ua) | at least 0.5 | 0.90167 | uA | ff_1v08_85c | 0.90167 | 7.8445 | met |
| ref_loop_stability (refloop.gain_margin_db) | at least 6 | 9.7706 | dB | ss_1v08_m40c_bcs | 9.7706 | 10.605 | met |
| bias_current (bias.ibias_ua) | 0.606 to 1.386 | 1.3225 | uA | ff_1v08_85c | 0.7073 | 1.3225 | met |
| starver_margin (noise.ns_margin_min_mv) | at least 50 | 106.95 | mV | ss_1v08_m40c_bcs | 106.95 | 511.60 | met |
| decision_time (decide.t_decide_ns) | at most 400 | 247.65 | ns | ss_1v32_m40c | 202.63 | 247.65 | **no figure** at ff_1v32_m40c |
| dac_leakage (dacchar.leak_lsb) | at most 0.002 | 0.051523 | LSB | ff_1v08_85c | 2.38e-06 | 0.051523 | **missed** (also 0.0513 at ff_1v32_85c_wcs) |
| clkgen_nonoverlap (clkgen.nonoverlap_ns) | at least 5 | 6.145 | ns | ff_1v32_m40c | 6.145 | 17.391 | met |
| latch_bit (clkgen.bitok) | at least 1 | 1 | | every corner | 1 | 1 | met |

Other figures of the same run, at each crossing in the order of the corner table:

| figure | ss_1v32_m40c | ff_1v08_85c | ss_1v08_m40c_bcs | ff_1v32_85c_wcs | ss_1v08_85c | ff_1v32_m40c |
|---|---|---|---|---|---|---|
| bias.ibias_ua | 0.7073 | 1.3225 | 0.8634 | 1.0857 | 1.0406 | 0.9005 |
| bias.startup_leak_na | 0.0004 | 1.36 | 0.0001 | 1.59 | 0.090 | 0.015 |
| refloop.ic_m1 | 0.053 | 0.061 | 0.067 | 0.046 | 0.053 | 0.062 |
| startup.t90_us | 10.82 | 5.29 | 11.10 | **22.34** | 6.05 | 5.66 |
| noise.sigma_i_na (estimate) | 4.16 | 5.81 | 4.78 | 5.19 | 4.89 | 4.82 |
| noise.ibp_margin_min_mv | 539.9 | 240.0 | 287.2 | 506.1 | 193.6 | 597.9 |
| decide.t_decide_ns | 247.6 | 202.6 | 206.3 | 240.2 | 225.6 | (run void) |
| decide.bal_code | 129.27 | 130.09 | 129.48 | 129.55 | 130.40 | (run void) |
| clkgen.risegap_ns | 0.76 | 0.98 | 1.01 | 0.78 | 1.39 | 0.56 |
| clkgen.iavg_na (clkgen and latch) | 98.9 | 101.5 | 76.3 | 135.6 | 80.4 | 107.9 |

## What it shows

- The start-up time misses 20 us at ff, 1.32 V, 85 C with worst-case passives (22.3 us from the
  ramp, 21.2 us from the held dead state). The reference and ibn are at 90 % within 4.3 us; idac
  is the latest (0.2295 uA at the end). The tracking current is half what it was when the DAC's
  start-up assist was sized and the DAC's master is 700 units, so the idac line's slew after the
  assist lets go is slower; the assist's threshold has not been resized (signoff/pending).
- The DAC's off side leaks 5 % of an LSB at ff, 85 C (both supplies), against LSB/500: the tilt
  masters put tp and tn at about 0.11 V there, so the off switches see little reverse bias
  (cells/dac.spice, switches; signoff/pending).
- At ff, 1.32 V, -40 C the decide bench's operating points on the drawn ring fall back to a
  transient operating point that fails ("timestep too small"), so the run is void. The noise
  bench there converged only with the node shunt (4.82 nA). The same corner voids the drift
  bench's fast runs at -40 C (doc/runs/drift.md).
- The starver margin, which the first ring missed at two crossings (3.5 and 40.3 mV), is at least
  107 mV now, and the ibp sink keeps at least 194 mV.
- clkgen and the latch draw more than 100 nA at the hot and the high-supply crossings (leakage at
  85 C and CV^2 at 1.32 V); their row holds 100 nA at tt, where the budget is set.

## Earlier runs

On the first ring (commit 8ef788a, schematic) every row but the starver margin was met: 3.54 mV at
ss, 1.08 V, -40 C with best-case passives and 40.3 mV at ss, 1.08 V, 85 C; the decision took
24.4 to 31.0 ns and the leakage was 0.0013 LSB at most. Before that, on commit 4b2dc71, the
start-up leg added 116.5 nA to the running loop at ss, 1.32 V, -40 C
(doc/notes/ref-startup-leg-hot.md).
