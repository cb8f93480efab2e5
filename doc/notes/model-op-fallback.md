# Bit currents 12 % off at ff, -40 C after an operating-point fallback

**Seen.** The model bench at the fast corner (ff, 1.32 V) gave, at -40 C, I_dac with bit 4
alone at -102.5 nA and bit 5 alone at -87.3 nA, where the other bits put them near -90.3 and
-77.3 nA. The log showed both operating points failing direct iteration, gmin stepping and
source stepping, then "Transient op finished successfully".

**Cause.** ngspice's fallback runs a transient of 10 us from zero and takes its end as the
operating point. The idac line carries about 25 pF of DAC gate at a few hundred nA, so 10 us
leaves it short of its final voltage and the bit currents follow.

**Fix.** The model bench sets gmin to 1e-11 S, with which every operating point at ff, -40 C
converges (bit currents move by 17 pA at most, 0.02 LSB). It also sets `optran 1 1 1 100n 200u 0`
after each reset, so that a fallback, should one still be needed, runs 200 us. Either way bits 4
and 5 read -90.25 and -77.30 nA, in line with the others. The bench prints how many fallbacks each
run needed (`transient_ops`).
