# The reference ran 8 % high at fast: barrier lowering in the K-pair at unequal V_DS

**Seen.** `bias` (schematic): ibias_ua = 0.9997 at tt, 0.644 at slow and 1.4126 at fast, against the
0.606-1.386 uA window of the bias_current row: fast failed. U_T*lnK/R alone moves the current by 1.311
from tt to fast (Chalbit architecture, Budgets, "bias current"); the reference moved it by 1.413.

**Cause.** The K-pair (M1 diode, M2 = 8 units, 10u/0.5u) ran at very unequal drain voltages: M1's V_DS
is its own V_GS (0.19 V at tt, 0.11 V at fast), while M2's drain was the PMOS cascode gate pc, which put
its V_DS 0.2-0.65 V higher. At L = 0.5 um drain-induced barrier lowering lowers M2's threshold by about
30-35 mV per volt of that difference (est. from the operating points), which adds to U_T*lnK across R1.
The difference grows with vdd and temperature (1.32 V, 85 C, low thresholds at ff), so the added term
was largest at fast: V(ns) was 1.50 times U_T*ln8 at fast against 1.39 at tt and 1.26 at slow. A longer
pair lowers the coefficient only slowly and drops M1's V_GS, already about 3.3 U_T at ff/85 C, toward
the triode edge.

**Fix.** NMOS cascodes on the pair: Mc1 (10u/1u) diode-connected above M1 and Mc2 = 8 x Mc1 above M2,
gates tied. In weak inversion Mc2 = K x Mc1 puts M2's drain U_T*lnK above M1's drain while R1 puts its
source U_T*lnK above vss, so V_DS(M2) = V_DS(M1) and barrier lowering (and M1's nearness to triode at
fast) act alike on both. R1 shortened from 147.4 to 119.5 um for 1.00 uA at tt, and the bias block's
PTAT:CTAT mix refitted to the new temperature law (WPTAT 0.61 -> 0.645 um, LCTAT 1315 -> 1340 um,
benches/dacbias.sp at tt). Result (schematic, signoff sim signoff/chalbit.toml bias startup refloop
--corner tt,slow,fast, 2026-12-24): ibias_ua 1.0004 / 0.7033 / 1.3306 at tt / slow / fast (fast 1.330
times tt); refloop margin 9.94 / 9.79 / 10.44 dB; startup.t90_us 5.45 / 8.80 / 4.53 us; start-up leg
current 1.68 nA at fast. The cascodes add a local loop through Mc2's gate, which refloop now breaks at
its own 0 V source (17.6-18.1 dB).
