# Rel switches in the pull-down set most of the drift; a shared switch kicked the starver gates

**Seen.** Attribution of the first ring at tt (`doc/runs/attribution.md`): the eight minimum-length
rel switches XNR carried 4.3 of the 5.0 LSB of drift spread to -40 C, and the NMOS switches XNI
13 % of sigma_mm. With one shared switch under all eight starvers' sources (and always-on
switches of the same current density under the master diodes), the nominal balance code moved
-5.1 LSB from 27 to -40 C and +2.2 LSB to 85 C (drift bench, nominal tt); with the gate
capacitance per starver made equal on ibn, tp and tn it still moved +0.93 and -0.65 LSB.

**Cause.** At release each XNR joined its stack node (precharged to vdd - V_T through XNI) to the
starver's drain: a charge dump through an unstarved path whose size and timing follow XNI's and
XNR's V_T with laws unlike the starvers'. The shared switch removes that, but its node rises
during the reset and falls at release, and the fall couples into the starver gates through
C_gs; stages 0 and 1 and stages 2-7 hang on gate nodes of different capacitance per starver.

**Fix.** No switch in the pull-down. The starvers conduct through the reset, the reset pull-ups
hold the nodes high against them, and at release only the pull-ups let go, so every stack node
is in its steady state when the nodes start to fall. Nominal drift of the balance code, tt:
-0.38 and -0.13 LSB with weak-inversion starvers, +0.60 and -0.64 LSB with the 4 um x 4 um
starvers. The cost is eight starver currents during the reset half-period.
