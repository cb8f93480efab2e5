# settle: mismatch samples at their own balance ± 1 LSB, released for 2 us (schematic)

The run that the design review asks for under R2 (Chalbit plan: design review, R2: a trimmed part
sits at balance, where travelling edges could circle the ring). Each mismatch sample is trimmed to
its own balance by a bisection on I_x, then released for 2 us at balance + 1 LSB and at balance − 1
LSB; the run counts the samples that are still unsettled at the end, and the ring-node edges later
than 300 ns after release. Every figure here is from the **schematic** blocks (transistors with
junction areas and estimated wire loads, not extracted), in a noiseless transient.

## Run

Date: 2026-12-24 (UTC). signoff 1.6c, ngspice-45, kit IHP SG13G2 (sg13_lv). Cells as in commit
416e2e8; the configuration's simulator options `method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18`.
One ngspice thread a run, two runs at once; 20 runs in about 13 min.

```
signoff sim signoff/chalbit.toml settle --corner tt,slow --samples 10 -j 2
```

The command ran twice: first in the project, with the bench's per-release figures computed inline
in its control block; then, after those lines moved into `benches/release_measure.ng` (the bench as
it stands beside this record), in a copy of the project holding the cells of 416e2e8 (the working
tree's ring and DAC had changed meanwhile). Every figure of all 20 samples came out the same in
both runs.

Seeds: signoff's default draw, sample N at `.option seed=N`, N = 1..10, on the kit's mismatch
libraries (`mos_tt_mismatch`, `res_typ_mismatch`, `cap_typ_mismatch` at tt; `mos_ss_mismatch`,
`res_wcs_mismatch`, `cap_wcs_mismatch` at slow, 1.08 V, -40 C). The same seeds at
both corners, so sample N at tt and at slow are not independent draws (their balance codes
correlate). Run folders: `build/signoff/chalbit.sim.settle/spec/settle/<corner>_sample_<N>/`
(not committed).

Definitions (the bench's header has them in full): balance by bisection on I_x with the DAC at code
128, to LSB/64, on the sign of v(qa) − v(qb) at 520 ns (the macro's 500 ns release); `t_decide` is
the time from rel crossing vdd/2 to |v(qa) − v(qb)| ≥ vdd/2 and staying there to 2020 ns (10000
when unsettled at 2020 ns), the larger of the two releases; `unsettled` counts the releases that
end below vdd/2; `edges > 300 ns` counts vdd/2 crossings of the eight ring nodes later than 300 ns
after release, over both releases; `edges (all)` counts them from release on, over both releases.

## Results

| corner | sample | bal_code | ibal_na | lsb_na | t_plus_ns | t_minus_ns | t_decide_ns | unsettled | edges > 300 ns | edges (all) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 136.54 | 16.91 | 1.982 | 20.15 | 20.40 | 20.40 | 0 | 0 | 8 |
| tt | 2 | 117.67 | −21.61 | 2.092 | 20.44 | 20.13 | 20.44 | 0 | 0 | 8 |
| tt | 3 | 90.90 | −77.98 | 2.102 | 20.59 | 19.96 | 20.59 | 0 | 0 | 8 |
| tt | 4 | 154.86 | 54.27 | 2.020 | 20.62 | 20.45 | 20.62 | 0 | 0 | 8 |
| tt | 5 | 158.75 | 59.96 | 1.950 | 21.67 | 21.46 | 21.67 | 0 | 0 | 8 |
| tt | 6 | 103.13 | −51.05 | 2.052 | 22.30 | 21.70 | 22.30 | 0 | 0 | 8 |
| tt | 7 | 122.22 | −11.86 | 2.052 | 21.01 | 21.53 | 21.53 | 0 | 0 | 8 |
| tt | 8 | 138.83 | 21.23 | 1.961 | 21.43 | 21.12 | 21.43 | 0 | 0 | 8 |
| tt | 9 | 116.66 | −23.39 | 2.063 | 20.28 | 20.54 | 20.54 | 0 | 0 | 8 |
| tt | 10 | 95.60 | −63.55 | 1.962 | 21.68 | 21.21 | 21.68 | 0 | 0 | 8 |
| slow | 1 | 131.41 | 6.41 | 1.880 | 24.40 | 24.39 | 24.40 | 0 | 0 | 8 |
| slow | 2 | 116.19 | −23.38 | 1.980 | 24.20 | 24.11 | 24.20 | 0 | 0 | 8 |
| slow | 3 | 99.14 | −57.40 | 1.989 | 24.05 | 24.01 | 24.05 | 0 | 0 | 8 |
| slow | 4 | 149.11 | 40.37 | 1.912 | 24.97 | 25.07 | 25.07 | 0 | 0 | 8 |
| slow | 5 | 156.45 | 52.76 | 1.855 | 26.19 | 26.28 | 26.28 | 0 | 0 | 8 |
| slow | 6 | 105.62 | −43.43 | 1.941 | 26.74 | 26.86 | 26.86 | 0 | 0 | 8 |
| slow | 7 | 117.66 | −20.04 | 1.938 | 25.98 | 26.04 | 26.04 | 0 | 0 | 8 |
| slow | 8 | 133.03 | 9.37 | 1.864 | 26.10 | 26.12 | 26.12 | 0 | 0 | 8 |
| slow | 9 | 111.57 | −32.02 | 1.949 | 24.65 | 24.76 | 24.76 | 0 | 0 | 8 |
| slow | 10 | 104.27 | −44.18 | 1.862 | 25.80 | 25.73 | 25.80 | 0 | 0 | 8 |

(`edges (all)` is `settle_edges_all_plus` + `settle_edges_all_minus`, 4 + 4 in every sample: the
four nodes that fall to 0 in each release, and nothing else.)

Summary:

| corner | samples | unsettled samples | worst t_decide_ns | edges > 300 ns (all samples) | last edge after release |
|---|---|---|---|---|---|
| tt | 10 | **0** | **22.30** (sample 6) | 0 | 15.2-16.5 ns |
| slow | 10 | **0** | **26.86** (sample 6) | 0 | 18.2-21.7 ns |

Against the budget (Chalbit architecture, Budgets, "decision": mismatch samples at their own
balance ± 1 LSB settle within 400 ns): met at both corners, with no wave seen: in each of the 40
releases four nodes crossed vdd/2 once, falling to 0, within 22 ns of release, and no node crossed
it again. The fast corner was not run.

Aside, not a figure of this run's purpose: over these 10 samples the balance current's sample
standard deviation is 47.4 nA at tt and 37.1 nA at slow (sample N − 1 divisor, from `ibal_na`
above); the recorded rho run gives 43.0 nA over 20 samples at tt.

## What this run does not show

- No noise: the transient is noiseless, so a sample's fate at ± 1 LSB is set by the tilt alone.
- 10 samples at two corners: a rarer mismatch pattern that feeds the ring's odd modes harder is
  not excluded by it; the planted two-halves case is the `wave` bench (and its note on the ties).
- The ring and the latch are schematic; the extracted ring is not built yet.
