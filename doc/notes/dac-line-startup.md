# The trim DAC's gate line took ~25 us to come up at slow; the first release saw no trim

**Seen.** `top` at slow (schematic, the full sign-off run): 15 good cycles of 16. The first release
after the supply ramp (at 30 us) decided 1 at code 0; every later one was right. The idac line (the
gate of the DAC's master and its 255 units) was still at 0.77 V at 30 us and drifting down by
~14 mV/us, against ~0.6 V settled: the units were nearly off, so there was no tilt, and the ring's
own small lean decided.

**Cause.** The master (600 units) and the units (255) are W=1u L=20u each, sized for matching:
~25 pF of gate on the line. At power-up the line rises with vdd (the PMOS gate is held to its
source), and only idac, 0.5 uA, pulls it down to its operating point: ~25 us at slow. The time is
set by the unit's area over the unit current (C_unit x 0.6 V / I_u), whatever the ratio, so a
different master size does not help.

**Fix.** A start-up assist in `bias`: a small PMOS (XPD) on the idac line, against a ~9 nA PTAT
sink (XND), drives an inverter whose output turns on a pull-down (XNA, a few uA) on the line while
the DAC master does not conduct; once the line is near its operating point XPD wins, xd goes to
vdd and XNA is off. `top` at slow then read 16 of 16.

**Second failure on the way.** The first sizing of the detector (XPD one W=1u L=2u against
XND W=0.15u L=40u, meant as 8 against 3 nA) balanced exactly: XND's narrow channel carried 8.9 nA,
as much as XPD, so xd sat mid-rail and XNA stayed half on in operation. The full sign-off run showed
it: the DAC's LSB rose from 1.69 to 2.03 nA at tt (3.0 nA at fast) and the supply current from
6.15 to 9.86 uA. The detector is now four such PMOS (~36 nA) against XND's 8.9 nA (operating
points at tt, slow and fast: xd at vdd, xa at 0).
