# Two ring halves leaning apart start a travelling wave; the k <-> k+4 ties stop it

**Case.** A part trimmed to balance whose stages 0-3 lean to one state and stages 4-7 to the other
(a case that a second review of the plan raised under Chalbit plan: design review, R2). The tilts
cancel in the π mode, so the trim leaves the part at balance, but the pattern feeds the ring's odd
modes (node k against node k+4), which grow into two domain walls, two edges, that can circle the
ring. The bench is `wave`: bench-side V_T offsets (delvto) of ±5 mV on the eight NMOS starvers
(stages 0..7: −, +, −, +, +, −, +, −; an even stage leans to "1" with a stronger pull-down, an odd
stage with a weaker one), balance by bisection on I_x, then releases of 2 us at balance ± 1 LSB.

**Runs.** Date 2026-12-24 (UTC); signoff 1.6c, ngspice-45, IHP SG13G2 sg13_lv; simulator options
`method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18`. All figures are from the **schematic** blocks
(transistors with junction areas and estimated wire loads, not extracted), noiseless transients,
nominal models (no mismatch draw). Cells as in commit 416e2e8.

- with ties (the ring as designed): `signoff sim signoff/chalbit.toml wave --corner tt,slow -j 1`
  (folders `build/signoff/chalbit.sim.wave/spec/wave/{tt,slow}/`, not committed). It ran with the
  per-release figures computed inline in the bench, and again, in a copy holding the cells of
  416e2e8, with the bench as it stands (those lines in `benches/release_measure.ng`): the same
  figures.
- without ties: the same command (the inline version of the bench) in a copy of the project whose
  `cells/ring.spice` lacks the four lines `XT0`..`XT3` and nothing else.
- references: copies of that bench that differ only in `dvw` (0: unplanted; 15 mV: a harder case),
  in both rings.

| ring | plant | corner | bal_code | t_plus_ns | t_minus_ns | t_decide_ns | edges > 300 ns | edges (all, + / −) | last edge after rel, ns (+ / −) |
|---|---|---|---|---|---|---|---|---|---|
| ties | ±5 mV | tt | 127.85 | 21.22 | 20.58 | **21.22** | 0 | 4 / 4 | 15.7 / 15.6 |
| ties | ±5 mV | slow | 128.16 | 25.26 | 25.26 | **25.26** | 0 | 4 / 4 | 20.0 / 20.0 |
| no ties | ±5 mV | tt | 133.88 | 59.65 | 72.31 | **72.31** | 0 | 40 / 38 | 66.1 / 66.8 |
| no ties | ±5 mV | slow | 142.13 | 75.89 | 80.95 | **80.95** | 0 | 36 / 36 | 76.2 / 78.1 |
| ties | none | tt | 126.90 | 20.68 | 20.66 | 20.68 | 0 | 4 / 4 | 15.9 / 15.8 |
| ties | none | slow | 125.83 | 25.23 | 25.27 | 25.27 | 0 | 4 / 4 | 19.7 / 19.8 |
| no ties | none | tt | 126.93 | 19.88 | 17.69 | 19.88 | 0 | 4 / 4 | 15.2 / 14.6 |
| no ties | none | slow | 125.24 | 23.02 | 23.33 | 23.33 | 0 | 10 / 6 | 22.3 / 21.5 |
| ties | ±15 mV | tt | 135.09 | 20.67 | 19.68 | 20.67 | 0 | 4 / 4 | 15.3 / 15.2 |
| ties | ±15 mV | slow | 141.58 | 24.58 | 24.46 | 24.58 | 0 | 4 / 4 | 19.6 / 19.5 |
| no ties | ±15 mV | tt | 177.33 | 74.42 | 91.69 | 91.69 | 0 | 42 / 44 | 88.1 / 89.1 |
| no ties | ±15 mV | slow | — | — | — | no figure | — | — | — |

(`edges > 300 ns`: vdd/2 crossings of the eight ring nodes later than 300 ns after rel, both
releases; `edges (all)`: the same from rel on. A ring that decides at once shows 4: the four nodes
that fall to 0; the unplanted ring without ties at slow shows 10 and 6, a short ripple over by
22 ns. No ties, ±15 mV, slow: the ring still decides 0 at I_x = +256 nA, so the bench's
bracket does not hold the balance and it prints no figure; that balance lies beyond the trim range.)

**Seen.** Without the ties the wave is there: after release two edges circle the ring (about 25 ns
a lap at tt, read from a waveform of the same case; 36-44 node crossings in all), and they meet
only through the unequal rise and fall strength, after 66-67 ns at tt and 76-78 ns at slow; the
decision takes 72 ns (tt) and 81 ns (slow) against 20-25 ns for the same ring unplanted. The pattern, which cancels in the π mode, also moves
that ring's balance by +7 codes at tt and +17 at slow (+50 at tt with ±15 mV): where the two walls
meet, not the π-mode tilt, picks the state. With the ties no wave starts: every release shows only
the four falling nodes, the decision takes 21 ns (tt) and 25 ns (slow), within 1 ns of the
unplanted ring, and the pattern moves the balance by +1 code at tt and +2.3 at slow (+8 and +16
with ±15 mV, with still no wave and a 25 ns decision).

**Cause.** Unequal rise and fall merge two edges four stages apart only slowly: each edge laps in
nearly the same time, and only the difference between a rising and a falling edge's delay closes
the gap, a few ns a lap; here the walls lived two to three laps. A pattern with opposite halves
seeds exactly that state; a weaker asymmetry (another corner, the extracted ring) would, by the same
reasoning, let the walls live longer (not run).

**Fix (in the ring as designed).** The ties XT0-XT3 (NMOS W=0.3u L=1u, gate rel) between node k and
node k+4: those nodes are equal in both stable states and in the whole π mode, so the ties carry no
current there, and opposite in every odd mode and in a two-edge wave, which they damp. No wave was
seen in any run with the ties, up to ±15 mV a starver (~15 sigma_VT each); the planted ±5 mV case
decides in 21 ns at tt and 25 ns at slow (decision budget 400 ns). Without the ties the ring still
met 400 ns here, by rise/fall asymmetry alone, but the bit would be set by the race of the walls.

**Not run.** Offsets on the PMOS switches or starvers, other patterns (one wall pair at other
positions, m = 3), the fast corner, noise, and the extracted ring.
