# Sign-off run: `.ci/run` on a clean clone (extracted ring and latch, model, logic)

The run behind the figures of the README, the datasheet and doc/design_review.rst. `.ci/run` ran on
a fresh clone of commit 44a6348 on 2026-12-24 with an empty HOME, on this machine's 8 cores, with
one other ngspice run for its first two minutes: it printed signoff/pending, ran `make check` (layouts, measurements, the
measurement scripts' tests, then `signoff run` on signoff/chalbit.toml, latch.toml and ring.toml)
and printed each bench's minutes. signoff 1.6c, ngspice-45, Icarus Verilog 13.0, OpenROAD 26Q2 with
the stock flow scripts, Magic, kit IHP SG13G2 (sg13_lv). The ring and the latch are simulated from
their extraction; ref, bias, DAC and clkgen from their schematics (signoff prints "on the
schematic" for every row whose bench holds a schematic block). The ones fractions are model
figures, with the model's currents from the model bench's simulations of the same corner and draw.
The noise current is an estimate from `.noise`.

## Verdicts

| configuration | last line |
|---|---|
| signoff/chalbit.toml | SIGNOFF OPEN: lock and faults (4 of 4) passed; spec 30 of 31 binding rows met, trim_step_draws missed in 2 of 20 draws and open in signoff/pending |
| signoff/latch.toml | SIGNOFF PASS: lock, DRC, LVS, extraction, spec, faults |
| signoff/ring.toml | SIGNOFF PASS: lock, DRC, LVS, extraction, spec, faults (ring area 6363.5 um2) |

`make check` took 1413 s; `.ci/run` as a whole 23 min 33 s.

## Rows of signoff/chalbit.toml

The table is signoff's own (build/signoff/chalbit/spec/table.md of that run).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reference start-up: 90 % of final current, from the start of a 10 us supply ramp (transistors) | at most 20 | 11.084 | us | slow | 4.3391 | 11.084 | met on the schematic |
| Reference loop stability: the self-biased loop's gain stays at least 6 dB below unity at its operating point (transistors) | at least 6 | 9.7939 | dB | slow | 9.7939 | 10.435 | met on the schematic |
| Bias current at typical (transistors) | at least 0.99, at most 1.01 | 1.0005 | uA | tt | 1.0005 | 1.0005 | met on the schematic |
| Bias current within 40 % of typical at every corner: 0.6 x 1.01 to 1.4 x 0.99 uA (transistors) | at least 0.606, at most 1.386 | 1.3305 | uA | fast | 0.70337 | 1.3305 | met on the schematic |
| Decision time: release to a valid latch input, one trim LSB of tilt (extracted ring and latch) | at most 400 | 234.37 | ns | slow | 212.83 | 234.37 | met on the schematic |
| Trim range: lowest and highest codes decide differently in every run of a 40-run mismatch set (schematic ring and DAC) | at least 1 | 1 |  | slow sample 1 | 1 | 1 | met on the schematic |
| Average supply current at 1 M releases per second (transistors) | at most 12 | 7.5891 | uA | tt | 7.5891 | 7.5891 | met on the schematic |
| Whole macro on transistors at typical: good decisions in 16 release cycles | at least 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| Whole macro on transistors at every corner: good decisions in 16 release cycles | at least 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| Ones fraction over 65536 releases after trim, at the trim temperature (model) | at least 45, at most 55 | 46.783 | % | slow sample 4 | 46.783 | 52.933 | met on the schematic |
| Ones fraction at -40 C after a single trim at 27 C (model) | at least 35, at most 65 | 59.256 | % | slow sample 6 | 45.099 | 59.256 | met on the schematic |
| Ones fraction at 85 C after a single trim at 27 C (model) | at least 35, at most 65 | 55.865 | % | fast sample 8 | 46.956 | 55.865 | met on the schematic |
| Stretch: 45 to 55 % at -40 C after a single trim at 27 C (model) | at least 45, at most 55 | 59.256 | % | slow sample 6 | 45.099 | 59.256 | missed on the schematic (stretch) |
| Stretch: 45 to 55 % at 85 C after a single trim at 27 C (model) | at least 45, at most 55 | 55.865 | % | fast sample 8 | 46.956 | 55.865 | missed on the schematic (stretch) |
| Model's balance code against the transistors' balance code (model and transistors) | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Self-checking bench of the trim sequencer around the real-number model: failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer after routing: worst setup slack, slow corner, 5 % derate | at least 0 | 75.048 | ns | tt | 75.048 | 75.048 | met |
| Sequencer after routing: worst hold slack, slow corner, 5 % derate | at least 0 | 0.3583 | ns | tt | 0.3583 | 0.3583 | met |
| Sequencer after routing: worst setup slack, fast corner, 5 % derate | at least 0 | 77.832 | ns | tt | 77.832 | 77.832 | met |
| Sequencer after routing: worst hold slack, fast corner, 5 % derate | at least 0 | 0.103 | ns | tt | 0.103 | 0.103 | met |
| Sequencer after routing: detailed-route violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reference, ibn and idac at 90 % of their final current within 20 us of letting go of the held dead state (transistors) | at most 20 | 0.04985 | us | fast | 0.031446 | 0.04985 | met on the schematic |
| Start-up leg's current into the loop in the held dead state, at least half the branch current (transistors) | at least 0.5 | 2.4109 | uA | fast | 2.4109 | 4.4551 | met on the schematic |
| Latch evaluate (clkb rising) to ring reset (rel falling), on the ring's own rel load (schematic) | at least 5 | 7.528 | ns | fast | 7.528 | 12.656 | met on the schematic |
| Mean supply current of clkgen and latch at 1 MHz, loads included (schematic) | at most 100 | 92.407 | nA | tt | 92.407 | 92.407 | met on the schematic |
| Planted split offset (stages 0-3 against 4-7, +-5 mV) trimmed to balance +-1 LSB: decision time in a 2 us release (schematic) | at most 400 | 233 | ns | slow | 212.42 | 233 | met on the schematic |
| NMOS starver V_DS - V_DSsat at the metastable point, the smallest of the eight (extracted ring, schematic bias, operating point) | at least 50 | 125.12 | mV | slow vdd=1.08 | 125.12 | 483.66 | met on the schematic |
| Bias block's ibp sink V_DS - V_DSsat at the ring's metastable point, at the lowest supply (extracted ring, schematic bias, operating point) | at least 0 | 240.02 | mV | fast vdd=1.08 | 240.02 | 314.65 | met on the schematic |
| Largest DAC step at the 63/64, 127/128, 191/192 carries over the ring's noise current (estimate from .noise), at 27 C (schematic) | at most 0.2222 | 0.15911 |  | slow temp=27 | 0.137 | 0.15911 | met on the schematic |
| Largest \|DAC step\| at the 63/64, 127/128, 191/192 carries over the ring's noise current (estimate from .noise), 20 mismatch draws at tt (schematic) | at most 0.2222 | 0.23727 |  | tt sample 17 | 0.12333 | 0.23727 | missed on the schematic |
| Spread (sigma) over 8 mismatch draws of the residual at -40 C after a trim at 27 C, in noise units (model) | at most 0.1 | 0.082984 |  | tt, sigma of 8 samples | 0.082984 | 0.082984 | met on the schematic |
| Spread (sigma) over 8 mismatch draws of the residual at 85 C after a trim at 27 C, in noise units (model) | at most 0.1 | 0.065473 |  | tt, sigma of 8 samples | 0.065473 | 0.065473 | met on the schematic |

## Figures at each corner

| row | tt | slow | fast |
|---|---|---|---|
| ref_startup, us | 5.06 | 11.08 | 4.34 |
| ref_loop_stability, dB | 9.94 | 9.79 | 10.43 |
| bias_current, uA | 1.0005 | 0.7034 | 1.3305 |
| decision_time, ns | 220.9 | 234.4 | 212.8 |
| wave_settles, ns | 219.7 | 233.0 | 212.4 |
| ref_startup_dead, us | 0.031 | 0.041 | 0.050 |
| ref_startup_leg, uA | 4.46 | 4.16 | 2.41 |
| clkgen_nonoverlap, ns | 10.21 | 12.66 | 7.53 |
| starver_margin at 1.08 / 1.32 V, mV | 202.2 / 407.4 | 125.1 / 330.6 | 279.2 / 483.7 |
| ibp_sink_margin at 1.08 V, mV | 272.9 | 314.7 | 240.0 |
| trim_step_dnl | 0.151 | 0.159 | 0.137 |
| function (good cycles of 16) | 16 | 16 | 16 |
| ones_after_trim, seeds 1-8, % | 47.14 to 51.43 | 46.78 to 52.93 | 47.18 to 52.63 |
| temp_drift_cold, seeds 1-8, % | 48.12 to 56.38 | 45.10 to 59.26 | 45.82 to 52.62 |
| temp_drift_hot, seeds 1-8, % | 47.84 to 54.95 | 48.13 to 51.95 | 46.96 to 55.87 |

Supply current at tt (`supply`): 7.59 uA, the worst of codes 0, c, c+1 and 255. trim_range flipped
in 40 of 40 runs at slow and at fast. clkgen and latch 92.4 nA at tt. Model agreement at tt: the
model's flip code 129 and the transistors' 129. The sequencer's bench gave 0 failures, its reset
test 0 unknown outputs; after routing, setup slack 75.05 / 77.83 ns and hold slack 0.358 / 0.103 ns
at slow / fast with a 5 % derate, and 0 detailed-route violations. The stretch rows miss 45-55 % in
2 of 24 draws each (59.26 % cold at slow sample 6, 55.87 % hot at fast sample 8); they gate nothing.

## Planted faults

| fault | caught by |
|---|---|
| ref_k_swapped | bias_typical: 1.268 uA at tt |
| startup_leg_cut | ref_startup_dead: 1000 us (no start) at slow |
| sar_decision_inverted | logic_bench: 32 failures |
| dac_law_ptat | drift_spread_cold: 0.534 (sigma of z over 8 draws at tt) |

## Bench minutes

bias 0.3, clkgen 0.6, decide 2.2, headroom 0.6, refloop 0.0, startdead 0.4, startup 0.3, supply
5.4, top 4.4, trimrange 2.9, trimstep 1.5, wave 2.0 (span from a bench's first deck to its last
log; the benches run side by side). `.ci/run` printed "no run found" for the command benches
model, agree, logic and flow, whose folders hold no deck; read from their folders the same way,
their spans were model 8.6, agree 1.3, logic 0.9 and flow 1.7 minutes. `.ci/run` counts them since
the next commit. The faults check took 462 s, the dac_law_ptat fault's eight model runs the
longest of its four.
