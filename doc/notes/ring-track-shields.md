# A shield beside every node track tripled the ring nodes' wire capacitance

**Seen.** `signoff extract signoff/ring.toml ring` on a first drawing whose channel had a vss shield
between every two node tracks (Metal3, 0.2 um lines 0.3 um apart, 60 um long): 25 to 27 fF of wire
on each ring node, about 20 fF of it to vss, against the schematic's 1.5 fF estimate, and the nodes
differed by 2 fF.

**Cause.** Magic's sidewall capacitance on Metal3 at 0.3 um is 0.15 fF/um a side, so a shielded track
carries 0.3 fF/um. Spreading the shields costs channel height, which every tap crosses.

**Fix.** The tracks lie in two groups, the even nodes and the odd nodes, each between vss shields
0.6 um away, and run only over the eight stage columns (48 um). A track's neighbours are then nodes
of its own parity, which move with it in the common fall after release and in the growing pi mode,
so that coupling carries no current in either; the two groups are mirror images. Wire then is 3.6
to 7.8 fF to ground on a node (the tracks at a group's edge carry the shield) plus 7.1 fF to each
same-parity neighbour, and the sum over even nodes less the sum over odd nodes is -0.17 fF to
ground and -0.08 fF to rel (extraction of the committed layout).
