# The tie taps gave the even nodes 1.8 fF more to static nets

**Seen.** `signoff extract signoff/ring.toml ring` on the drawing with the pair taps placed by
tilt unit: the even nodes carried 1.83 fF more to static nets than the odd nodes (vss +1.29 fF,
vdd +0.48 fF, rel +0.07 fF), and `signoff sim signoff/chalbit.toml decide --corner tt` (seed 1,
extracted ring and latch) balanced at code 145.2, against 127.5 on the schematic. Swapping the even
and odd track groups in the channel changed nothing. Extractions with parts of the drawing left out
put 1.7 fF of the difference on the ties, 0.35 fF on the input pairs and -0.2 fF on the channel.

**Cause.** The Metal2 taps of the four tie strips run up from the strips to the channel in two
corridors, four taps 0.6 um apart in each. A tap in an outer slot of its corridor has a neighbour on
one side only, so more of its fringe goes to the substrate and the well (about 0.3 to 0.5 fF more
than an inner tap). Every strip joins two nodes of one parity, and the strips were ordered with the
even ones (0-4 and 2-6) on the outside and their taps stepped out by depth, so all four outer slots
of both corridors carried even nodes. The upper strips' taps were also shorter than the deeper ones.

**Fix.** Every tap runs from the deepest strip's level to the channel, so all have one length, and
each strip takes its own slot in each corridor (`tie_left`, `tie_right` in the ring script) such that
no strip holds two outer slots and each parity holds two of the four outer slots. The even nodes then
carry 0.37 fF more to static nets than the odd ones (vss +0.35 fF, vdd +0.07 fF), and decide balances
at code 129.4 at tt. Of the slot orders that keep these rules, none comes closer: a swap of an outer
and an inner slot moves the difference by about 0.73 fF, so +0.37 or -0.36 fF is the residue.
