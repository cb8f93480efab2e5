# clkgen drew 110-284 nA and kept 5.3 ns of non-overlap at ff, 1.32 V, -40 C

**Seen.** `clkgen` (schematic, with the latch): 154 / 110 / 284 nA at tt / slow / fast against the
100 nA that the supply budget gives latch and clkgen together, and a non-overlap of 5.3 ns at the
ff, 1.32 V, -40 C crossing against the 5 ns that the architecture asks at every corner.

**Cause.** The delay node d1 moves over about 8 ns and drove two plain inverters in turn. Both
conducted from rail to rail while their input passed mid-supply: 26 nA in the first and 11 nA in
the next at tt (78 and 29 nA at fast), measured on split supplies. The d1 node also carried a
15 fF gate capacitor and both long devices' channels, 38 nA at tt. The delay's long devices run in
strong inversion, so their current rises at cold on the ff process, and the delay fell to 5.3 ns.

**Fix.** d1 now drives a C-element whose pull-up and pull-down are each enabled by ck1 only after
the clock edge, so no stage conducts across while d1 moves. The gate capacitor is gone and the
PMOS delay device is longer (W=0.15u L=8u), since the delay grows as L squared and the charge only
as L. The NMOS delay device is short (L=3u) because the rising edge of rel only has to trail the
latch's precharge; the nominal balance code and the release kick in `decide` did not move (126.62
and 4.9 mV at tt, as before). The bench now loads rel with the ring's own 20 rel gates and its
6 fF route, which the old stand-in underestimated. Result (schematic, `signoff sim
signoff/chalbit.toml clkgen --corner tt,slow,fast`): clkgen and latch 97.3 / 80.2 / 141.5 nA (the
fast figure is mostly leakage at 85 C), non-overlap 10.4 / 12.9 / 7.7 ns, and 6.3 ns at the
ff, 1.32 V, -40 C crossing.
