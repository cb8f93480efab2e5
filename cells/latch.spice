* ----------------------------------------------------------------------------------------------
* latch.spice: StrongARM comparator and NAND SR latch
* ----------------------------------------------------------------------------------------------
* The ring's six other nodes carry copies of the input stage (XMN1, XMN2 and an off tail) as
* dummies: a change of the input devices here must be copied there.

.subckt latch vdd vss clkb inp inn bit

* tail and input pair
XMT   tail clkb vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ regenerates in ~0.2 ns; drawn as two fingers on the axis
XMN1  xm   inp  tail vss sg13_lv_nmos w=0.5u l=0.3u  ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ small: every fF on a ring node lowers its noise current
XMN2  xp   inn  tail vss sg13_lv_nmos w=0.5u l=0.3u  ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ rail pair at evaluation, so its offset is no concern

* cross-coupled pair, outm on the inp side
XMN3  outm outp xm   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ small nodes keep the switched charge low
XMN4  outp outm xp   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMP5  outm outp vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMP6  outp outm vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* precharge while clkb is low
XMP1  outm clkb vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ a few fF within the release
XMP2  outp clkb vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3  xm   clkb vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4  xp   clkb vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SR latch, set by outm low and reset by outp low: bit = NAND(outm, bitb), bitb = NAND(outp, bit)
XSA1 bit  outm vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ bit drives one small logic input
XSA2 bit  bitb vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSA3 bit  outm sa   vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSA4 sa   bitb vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSB1 bitb outp vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSB2 bitb bit  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSB3 bitb outp sb   vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSB4 sb   bit  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends latch
