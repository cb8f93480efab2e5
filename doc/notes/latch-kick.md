# The latch's precharge kicked qa and qb at release, and its input pair loaded them unlike the dummies

**Seen.** `decide` at tt (schematic, seed 1): |v(n0) - v(n4)| reached 131-150 mV in the first 5 ns
after release (R3's check; n0 and n4 are both even and should fall together), and the nominal
balance sat 2-6 LSB off 127.5.

**Cause.** Two things at the pair (qb, qa) = (n4, n5) that the other six nodes did not see.
(1) The release and the latch's precharge started together: clkb fell one gate before rel rose, and
the precharge of the latch's internal nodes coupled through the input pair's gate capacitance into
qa and qb (+0.14 V) just as the ring was let go. (2) During a release the latch's input pair stands
with precharged drains and a floating common source, a lighter, source-following load than the
plain gate capacitors first used as dummies. A pair of adjacent nodes that differs from the rest
tilts the ring (stage 5 follows stage 4).

**Fix.** (1) clkgen now delays rel on both edges (a slow inverter with long devices on both sides):
rel rises ~8 ns after clkb falls, so the kick lands while the ring is still held high, and falls
~8 ns after clkb rises, as before. (2) The dummies are now the latch's input stage as it stands
during a release: on each pair (n0,n1), (n2,n3), (n6,n7) two input devices with drains at vdd and a
shared source behind an off tail switch. Result at tt: nominal balance code 126.9 (decide), and
|v(n0) - v(n4)| 9.6 mV in the first 5 ns.
