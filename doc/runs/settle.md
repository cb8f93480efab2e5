# settle: mismatch samples at their own balance +-1 LSB, released for 2 us (extracted ring and latch)

The run that the design review asks for under R2 (Chalbit plan: design review, R2: a trimmed part
sits at balance, where travelling edges could circle the ring). Each mismatch sample is trimmed to
its own balance by a bisection on I_x, then released for 2 us at balance + 1 LSB and at balance - 1
LSB; the run counts the samples that are still unsettled at the end, and the ring-node edges later
than 300 ns after release. The ring and the latch are **extracted** from their layouts; ref, bias,
DAC and clkgen are schematics. The transients are noiseless.

## Run

signoff 1.6c, ngspice-45, kit IHP SG13G2 (sg13_lv); simulator options `method=gear reltol=1e-4
abstol=1e-14 chgtol=1e-18`. Cells and benches as in commit 6391c74. One ngspice thread a run, two
runs at once; 20 runs in about 25 minutes.

```
make settle JOBS=2     # signoff sim signoff/chalbit.toml settle --corner tt,slow --samples 10 -j 2
```

Seeds: signoff's default draw, sample N at `.option seed=N`, N = 1..10, on the kit's mismatch
libraries at tt and at slow (ss, 1.08 V, -40 C, worst-case passives). The same seeds at both
corners, so sample N at tt and at slow are not independent draws. Run folders:
`build/signoff/chalbit.sim.settle/spec/settle/<corner>_sample_<N>/` (not committed).

Definitions (the bench's header has them in full): balance by bisection on I_x with the DAC at code
128, to LSB/64, on the sign of v(qa) − v(qb) at 520 ns (the macro's 500 ns release); `t_decide` is
the time from rel crossing vdd/2 to |v(qa) − v(qb)| ≥ vdd/2 and staying there to 2020 ns (10000
when unsettled at 2020 ns), the larger of the two releases; `unsettled` counts the releases that
end below vdd/2; `edges > 300 ns` counts vdd/2 crossings of the eight ring nodes later than 300 ns
after release, over both releases; `edges (all)` counts them from release on, over both releases.

## Results

| corner | sample | bal_code | ibal_na | lsb_na | t_plus_ns | t_minus_ns | t_decide_ns | unsettled | edges > 300 ns | edges (all) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 127.81 | -0.14 | 0.724 | 216.53 | 217.88 | 217.88 | 0 | 0 | 8 |
| tt | 2 | 134.83 | 4.86 | 0.712 | 222.54 | 223.71 | 223.71 | 0 | 0 | 8 |
| tt | 3 | 123.45 | -3.32 | 0.731 | 212.68 | 214.68 | 214.68 | 0 | 0 | 8 |
| tt | 4 | 141.56 | 9.98 | 0.736 | 215.39 | 216.50 | 216.50 | 0 | 0 | 8 |
| tt | 5 | 113.71 | -10.00 | 0.700 | 222.67 | 222.98 | 222.98 | 0 | 0 | 8 |
| tt | 6 | 154.77 | 19.57 | 0.731 | 219.68 | 221.47 | 221.47 | 0 | 0 | 8 |
| tt | 7 | 126.77 | -0.89 | 0.727 | 223.38 | 224.80 | 224.80 | 0 | 0 | 8 |
| tt | 8 | 136.39 | 6.24 | 0.744 | 215.03 | 215.95 | 215.95 | 0 | 0 | 8 |
| tt | 9 | 121.39 | -4.75 | 0.720 | 216.81 | 217.35 | 217.35 | 0 | 0 | 8 |
| tt | 10 | 141.50 | 9.45 | 0.700 | 224.74 | 225.44 | 225.44 | 0 | 0 | 8 |
| slow | 1 | 127.81 | -0.14 | 0.745 | 231.29 | 232.93 | 232.93 | 0 | 0 | 8 |
| slow | 2 | 134.72 | 4.93 | 0.732 | 239.30 | 240.80 | 240.80 | 0 | 0 | 8 |
| slow | 3 | 124.28 | -2.79 | 0.751 | 226.71 | 229.16 | 229.16 | 0 | 0 | 8 |
| slow | 4 | 140.51 | 9.46 | 0.756 | 229.11 | 229.59 | 229.59 | 0 | 0 | 8 |
| slow | 5 | no figure | | 0.723 | | | | | | |
| slow | 6 | 151.66 | 17.79 | 0.752 | 236.02 | 236.89 | 236.89 | 0 | 0 | 8 |
| slow | 7 | 127.55 | -0.34 | 0.747 | 240.14 | 241.40 | 241.40 | 0 | 0 | 8 |
| slow | 8 | 135.60 | 5.79 | 0.762 | 228.67 | 229.64 | 229.64 | 0 | 0 | 8 |
| slow | 9 | 121.37 | -4.92 | 0.742 | 230.45 | 231.49 | 231.49 | 0 | 0 | 8 |
| slow | 10 | 140.83 | 9.27 | 0.723 | 240.47 | 241.49 | 241.49 | 0 | 0 | 8 |

(`edges (all)` is `settle_edges_all_plus` + `settle_edges_all_minus`: the four nodes that fall to 0
in each release, and nothing else.)

## What it shows

- Every sample that gave a figure settled: 10 of 10 at tt (214.7 to 225.4 ns) and 9 of 10 at slow
  (229.2 to 241.5 ns), none unsettled at 2 us, no ring-node edge later than 300 ns (the last at
  185 ns), within the limit of 400 ns and above the architecture's budget of 200 ns at slow.
- Slow sample 5 gave no figure: its bisection found the ring deciding 1 with I_x at -256 nA, the
  end of the bracket. The drift bench balanced the same seed at slow at code 115.3, inside that
  bracket, so the settle bench's run of it is in question; it was not looked into further
  (signoff/pending).
- The first ring decided in 20 to 27 ns in this run; the ring of the third drift design needs
  about ten times as long, because its nodes fall on starvers of 0.25 uA with the trip devices'
  long channels.
