# The noise hold's 1e12 F capacitor slowed every release fourfold

**Seen.** In the model bench, one 200 ns release of the whole core took 16 s, where the drift
bench's took under 4 s on the same netlist.

**Cause.** The loop hold's low-pass (1 ohm, 1e12 F, from the noise bench) stays in the circuit
during the releases, and the nodesets that help the held point slowed each release's operating
point.

**Fix.** Chf is 1 pF in the netlist and is altered to 1e12 F only for the held point, and the
model circuit carries no nodeset: the hold finds the metastable point from the reset state (the
same point as with nodesets at tt, 2.48 mV node spread, sigma_I 5.01 nA). A release takes 3.9 s.
