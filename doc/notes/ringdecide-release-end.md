# The ring-alone bench read its decision after the release had ended

**Seen.** The first `signoff sim signoff/ring.toml ringdecide --corner tt` printed no figure: the
bisection found |v(qa) - v(qb)| under 0.3 mV at both ends of its +-256 nA bracket.

**Cause.** The bench drove rel itself, high from 20 ns for 500 ns, and read the decision at 525 ns,
after rel had fallen and the reset had pulled every node back high. In the macro, clkgen delays rel's
fall behind the clock, so `decide` reads its 525 ns point inside the release.

**Fix.** rel rises at 25 ns and stays high to 546 ns; the transients end at 525 ns, 500 ns into the
release. The run then gave 38.0 ns at tt (extracted ring).
