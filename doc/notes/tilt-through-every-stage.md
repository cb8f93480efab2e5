# A single 27 C trim drifted because the DAC tilted two stages only

**Seen.** After attempt 1 (no switch in the pull-down) the drift run still gave a spread of 0.353 /
0.293 sigma_noise to -40 / 85 C at tt over 20 draws, and every draw's balance code moved by about
+1.5 LSB to -40 C and -1 LSB to 85 C (nominal part 0.15 sigma_noise against 0.05;
doc/runs/drift.md, attempt 1). Seeds 1-8 read 15.5 to 59.0 % ones at -40 C.

**Cause.** The DAC entered the ring at the starver masters of stages 0 and 1 only. Those two
stages then ran on a mix of ibn and idac while stages 2-7 ran on ibn alone, so the unplanted ring
already had an offset in the stage-0/1 current mix, with the law of that mix. The PMOS starvers
and the short trip devices added groups whose coefficients doubled over the range.

**Fix (attempt 2).** Every stage has a tilt unit (2u/16u) beside its starver, gated by tp in the
even stages and tn in the odd ones, so the DAC tilts the whole ring through one group of one law
and the unplanted ring is symmetric. The starvers hang on one ibn master, the PMOS starvers are
gone, the trip devices are long (1u/4u, V_SG near 0.5 V over the range) and the ties are rppd
resistors, which carry no current in the pi mode. idac is mostly CTAT at 0.25 uA. Drift run on the
schematic (doc/runs/drift.md, attempt 2): nominal part at most 0.005 sigma_noise, seeds 1-8 within
44.4 to 54.3 % at every corner and end, spread 0.053 / 0.015 at slow and 0.030 / 0.033 at fast, but
0.154 / 0.126 sigma_noise at tt over 20 draws, where six draws move by 0.8 to 2.4 LSB.
