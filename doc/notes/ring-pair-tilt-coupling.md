# The drawn ring of attempt 2 balanced 24 codes off mid-code

**Seen.** `signoff sim signoff/chalbit.toml decide --corner tt,slow,fast -j 2` (seed 1, extracted
ring and latch, the other blocks schematic) on the first drawing of attempt 2: balance code 151.2 at
tt, 147.0 at slow and 151.8 at fast, against 127.5 on the schematic; decision time 214.7, 230.8 and
207.2 ns. The ring alone (`signoff sim signoff/ring.toml ringdecide --corner tt`) balanced at
+23.4 nA, against +0.004 nA with `--schematic`.

**Cause.** Two differences between the even and the odd nodes, both in the extraction
(`signoff extract signoff/ring.toml ring`). (1) A pair's right tap runs over its column's tilt unit
and its left tap over the starver. All four pairs had the even node on the right, and three of the
four sat in columns of odd stages, so the even nodes coupled 1.26 fF to tn and 1.26 fF to tp but the
odd nodes 0.40 fF, and the even nodes had half the odd nodes' coupling to ibn. (2) The even nodes
carry about 2 fF more to the static nets (vss, vdd, rel) than the odd nodes. In the common fall
after release a node's pull-down current must match its capacitance, so 2 % more capacitance on the
even nodes asks for about 2 % more current in the even stages, which is the +22 nA into tp that
the bisection found.

**Fix.** (1) The pairs are placed so that of each parity one node crosses a tp unit, one a tn unit
and two a starver (pairs {0 1}, {3 2}, {6 7} and the latch's {5 4} in the columns of stages 5, 6,
0 and 3); the extraction then gives the even nodes 0.81 / 0.86 fF to tp / tn and the odd nodes
0.86 / 0.84 fF, and 1.37 / 1.35 fF to ibn. (2) came from the tie taps' slots, not from the
tracks, and is taken up in the note on the tie corridors.
