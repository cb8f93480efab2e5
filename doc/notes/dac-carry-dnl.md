# The DAC's 127/128 carry moved by 0.6 LSB over mismatch draws

**Seen.** `trimstep` over 20 mismatch draws at tt (schematic, doc/runs/trimstep_tt.md): the DNL
at the 127/128 carry spread by 0.28 LSB and reached -0.64 LSB; 4 of 20 draws were beyond the
architecture's 1/2 LSB budget. The row on the step itself (largest |step| at most sigma_noise/4.5)
held in every draw, at 0.208 at worst.

**Cause.** Before this run bit 7 was one instance with m = 128, and the kit draws w and l once per
instance, so all 128 units moved together (design review R23). Bits 4-7 and the master diode are
now built from instances of at most 16 units. What is left is the units' own V_T spread: a
W=1u L=20u unit at about 1 nA spreads by 1.3-1.8 %, and the 127/128 step, set by 255 units,
spreads by sqrt(255) times that in units of I_u, about 0.2-0.3 LSB.

**Fix.** Not made. Holding the carry DNL to 1/2 LSB at three sigma needs about 3 times the unit
area (about 60 um2 a unit, with 3 times the gate load on the idac line, which the start-up assist
then has to pull down), or a segmented (thermometer-coded) top bit. The trim step against the noise
current, which sets the ones fraction after trim, stays inside its own row.
