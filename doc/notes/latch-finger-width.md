# The latch's two-finger devices came out twice as wide

**Seen.** The first `signoff extract signoff/latch.toml latch` on the drawn latch matched every net
but reported XMT as W=2 in the layout against W=1 in the schematic, and XMP3 and XMP4 as W=0.6
against W=0.3.

**Cause.** The tail (XMT) and the xm/xp precharge pair (XMP3, XMP4) are drawn as one two-finger
device each, on the axis of the cell, so that both halves see the same device. The kit's generator
takes `w` as the width of one finger when `magic::gencell` is called with parameters; only its
SPICE import divides a total width by `nf`. The script had passed the schematic's total width.

**Fix.** layout/latch.tcl passes the finger width (`w 0.5 nf 2` for XMT, `w 0.3 nf 2` for the
precharge pair), and the comment beside the call says so. LVS then matched 19 devices and 6 ports.
The ring's layout, which will also draw multi-finger devices through layout/draw.tcl, must do the
same.
