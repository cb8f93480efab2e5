# Master diodes and copies split into halves

**Seen.** (1) `signoff extract signoff/ring.toml ring` on a drawing that split XC0 and XC1 into two
halves each, in the order A B B A: XC0 and XC1 were W=0.76 in the layout against W=0.75 in the
schematic. (2) With XC0 and XC1 whole and only MD0 and MD1 split into W=2u halves (A B B A between
MDN's halves), `signoff sim signoff/ring.toml ringdecide --corner tt,slow,fast -j 2` (seed 1,
extracted ring) put the ring alone's balance at -0.8, -7.3 and +1.8 nA at tt, slow and fast,
against -0.05, -0.13 and -0.09 nA on the schematic ring (`--schematic`). LVS matched, since
parallel halves merge.

**Cause.** (1) Half of 0.75 um is 0.375 um, which the kit's generator rounds to its 10 nm grid.
(2) A W=2u diode mirrors into a W=4u starver with a V_T that differs from its own by the narrow-width
effect, and in weak inversion a few mV is tens of percent of current: stages 0 and 1 ran at another
strength than stages 2 to 7, whose diode MDN has the starvers' width. The ring is sensitive to the
common strength of stages 0 and 1 (Starver gates kicked at release, under doc/notes). With the
halves replaced by whole W=4u diodes in the same netlist, the slow balance came to -1.4 nA.

**Fix.** MD0 and MD1 are drawn whole, side by side between MDN's halves, and XC0 and XC1 whole
under them; every master diode has its starver's width. Common centroid is kept only where it
needs no narrower device.
