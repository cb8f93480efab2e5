# "Timestep too small" at the ring's release

**Seen.** Some transients stopped with "Timestep too small" a few ns after rel rose (decide at tt
with a changed copy width; supply at tt at the flip code), naming unrelated nodes (xref.vn, c0).
signoff voids such a run.

**Cause.** At release each stage's internal stack node (precharged near vdd) is connected at once to
the starver's drain (near 0 V): a fast charge-sharing step on sixteen nodes, with currents of nA
elsewhere in the circuit. With the default absolute current tolerance (1 pA) and charge tolerance
the step control failed on some steps.

**Fix.** The configuration's simulator options add abstol=1e-14 (currents here are nA; the bisection
resolves LSB/64 = 30 pA, so 1 pA was also too coarse) and chgtol=1e-18. The failing cases then ran,
and the bisection's result moved by less than 0.1 LSB with the option.
