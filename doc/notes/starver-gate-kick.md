# Starver gates kicked at release moved the nominal balance by 6 LSB

**Seen.** `decide` at tt (schematic, seed 1), first ring: nominal balance code 121.8 (I_x at balance
-12.5 nA with the DAC at code 128, LSB 2.03 nA); the design review's R1 asks for 127.5 +- 2.

**Cause.** At release every starver's drain (the node under the rel switch) jumps, and couples
into the starver's gate through C_gd. Stages 0 and 1 have one starver on their own master diode
(tp, tn), while stages 2-7 share one diode (ibn) six to two: the gate kicks, and so the early
currents, differed between the pair {0, 1} and the rest. A common change of the pair {0, 1} is not
symmetric between the two states (stage 1 follows stage 0), so it tilts the ring.

**Fix.** PMOS gate capacitors on the starver gates (XCG0, XCG1: W=4u L=4u, ~0.2 pF; XCGN: six of
them on ibn), so every starver gate carries the same capacitance per starver and the kicks become
small. With an ideal 1 pF and 10 pF instead, the balance did not move further, so the kick is gone
as a cause. Balance after this fix: I_x -4.5 nA (the latch kick below remained).

**Left.** The ring is sensitive to the common strength of stages 0 and 1: raising both copies'
current by ~100 nA moved the balance by -8.7 nA (decide at tt, copies W=0.75u against 0.95u). The
DAC's mid-code current (tracking law) and the copies (PTAT) differ in temperature law, so this
adds a temperature drift of the balance code; the tracking run measures it.
