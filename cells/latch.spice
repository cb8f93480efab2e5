* latch: StrongARM comparator + NAND SR latch (Chalbit, sg13_lv)
*
* Ports: vdd vss clkb inp inn bit
*   clkb  high = evaluate, low = precharge (from clkgen; high while the bench clock is low)
*   inp, inn  the ring's qa and qb; all near vdd while the ring is reset, a rail pair once it decided
*   bit   1 when inp > inn at the evaluation; held by the SR latch through the precharge
*
* Operation: while clkb is low the tail MT is off and MP1-MP4 precharge outm, outp, xm, xp to vdd
* (both SR inputs high: the SR latch holds). When clkb rises, MT conducts; the input with the higher
* gate discharges its side faster, the cross-coupled pair MN3/MN4, MP5/MP6 regenerates, and the side
* of the higher input (outm for inp) goes to 0 V. outm low sets bit = 1, outp low resets it. With a
* rail pair at the inputs and both outputs at rails, no path from vdd to vss stays on: the cell draws
* only the charge of its nodes (dynamic only).
*
* Sizes:
*   MN1/MN2 input pair W=0.5u L=0.3u: the gate load the ring's other six nodes copy as dummies, kept
*           small since every fF on a ring node lowers its noise current and raises rho; the input
*           is a rail pair by the time clkb rises, so the pair's offset (sigma ~10 mV) is no concern.
*   MT tail W=1u L=0.13u: strong enough to regenerate in ~0.2 ns; it is the one device on clkb
*           besides the precharge gates.
*   MN3/MN4 W=0.5u, MP5/MP6 W=0.5u, L=0.13u: the cross-coupled pair; small, since the input is a
*           rail pair, and small nodes keep the switched charge (and the average current) low.
*   MP1-MP4 precharge W=0.3u L=0.13u: reset of a few fF within the 500 ns release.
*   SR latch: two NAND2 of W=0.3u (N) / 0.3u (P), L=0.13u; bit drives one small logic input.

.subckt latch vdd vss clkb inp inn bit

* tail and input pair
XMT   tail clkb vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMN1  xm   inp  tail vss sg13_lv_nmos w=0.5u l=0.3u  ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMN2  xp   inn  tail vss sg13_lv_nmos w=0.5u l=0.3u  ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
* cross-coupled pair: outm is on the inp side
XMN3  outm outp xm   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMN4  outp outm xp   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMP5  outm outp vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMP6  outp outm vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
* precharge (clkb low)
XMP1  outm clkb vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2  outp clkb vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3  xm   clkb vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4  xp   clkb vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SR latch, active-low set (outm) and reset (outp): bit = NAND(outm, bitb), bitb = NAND(outp, bit)
XSA1 bit  outm vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSA2 bit  bitb vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSA3 bit  outm sa   vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSA4 sa   bitb vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSB1 bitb outp vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSB2 bitb bit  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSB3 bitb outp sb   vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSB4 sb   bit  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire-load estimates (go when the latch is drawn; equal on both sides)
Cwxm   xm   vss 0.5f
Cwxp   xp   vss 0.5f
Cwom   outm vss 1f
Cwop   outp vss 1f
Cwtail tail vss 0.5f
Cwbit  bit  vss 1f
Cwbitb bitb vss 0.5f

.ends latch
