# The first drawn ring's bias lines moved the balance by 6.8 codes

**Seen.** `signoff sim signoff/chalbit.toml decide --corner tt,slow,fast -j 2` (seed 1) on a first
drawing of the ring (extracted ring and latch, the other blocks schematic; that drawing was not
committed): nominal balance code 133.4 at tt, 130.8 at slow and 128.7 at fast, against 126.6 at tt
on the schematic ring.

**Cause.** The starver-gate lines were three Metal3 lines across the row in the order ibn, tp, tn,
with the rel line of the rel switches 2 um below tn. The extraction gave tn 0.99 fF to rel and tp
none, tp 13.2 fF to ibn and tn 1.4 fF, and tp 0.24 fF and 0.17 fF to qb and qa, whose taps to the
latch ran through stage 0's column beside its starver's gate contact. When rel rises it kicks tn
(a few mV on a 0.25 pF node), which strengthens stage 1's starver for the length of a decision. The
ring is as sensitive to tp against tn as the DAC's tilt is, so a fraction of a fF between them and
a switching net is worth codes.

**Fix.** layout/ring.tcl draws five lines, ibn, tp, ibn, tn, ibn, so that tp and tn each lie
between two ibn lines; the rel line of XNR and the ties moved below XNI, next to the channel's vss
shield; no input pair is hosted in the columns of stages 0 and 1. The extraction then gives tp and
tn no coupling to rel or to any ring node above 0.07 fF, and the same run gives balance code 126.4
at tt (121.1 at slow, 127.9 at fast). The slow figure was still off because of split master diodes
(Master diodes and copies split into halves, under doc/notes); with them whole the same run gives
127.1, 126.0 and 127.9 at tt, slow and fast.
