* clkgen: clock buffer, evaluate clock and delayed release (Chalbit, sg13_lv)
*
* Ports: vdd vss clk rel clkb
*   clk   the bench clock (through 1 kohm, 1 ns edges); high = release
*   clkb  evaluate clock of the latch: NOT clk, three inverters from the pin
*   rel   release of the ring: a delayed copy of clk, both edges late by the same transistor-made
*         delay (~8 ns at tt): it rises after clkb has fallen, so the latch's precharge kick on
*         qa/qb lands while the ring is still held in reset, and it falls after clkb has risen, so
*         the latch has evaluated the settled ring before the ring is reset (non-overlap >= 5 ns
*         at every corner, both edges)
*
* Structure: ck1 = INV(clk), ck2 = INV(ck1) (clean copy of clk), clkb = INV(ck2).
*   Delay: d1 = slow inverter of ck2: its pull-up is a switch in series with an always-on long
*   PMOS (gate at vss) and its pull-down a switch in series with an always-on long NMOS (gate at
*   vdd), so d1 moves slowly both ways; d2 = INV(d1), relb = INV(d2), rel = INV(relb) (the driver).
*   rel is ck2 delayed on both edges.
*   No static current: every gate is CMOS between rails; the long devices conduct only while d1
*   moves.

* Sizes:
*   input and chain inverters N 0.3u / P 0.6u, L=0.13u: minimum-energy logic; the 1 kohm source
*     sees ~1 fF.
*   XPL long PMOS W=0.15u L=3u (always on): ~0.3-0.6 uA into d1 sets the falling-edge delay
*     (~8 ns at tt; a long-channel device moves little over corners); this is the non-overlap.
*   XNL long NMOS W=0.15u L=8u (always on): the rising-edge delay, about equal to the falling
*     one (NMOS mobility ~2.5x PMOS, hence the longer channel).
*   XCD NMOS gate capacitor W=1u L=1u on d1 (gate-oxide cap, the kit's device): ~15 fF; it sets
*     the delay with the long device and costs ~15 fC a cycle.
*   d2 inverter N 0.3u / P 0.3u, L=0.5u: weak, so the slow d1 edge draws little crowbar current.
*   clkb driver N 0.5u / P 1u: drives the latch clock (tail + four precharge gates, ~5 fF).
*   rel driver N 1u / P 2u: drives the ring's eight rel gates and their dummies (~30 fF est.).

.subckt clkgen vdd vss clk rel clkb

* input buffer
XI1N ck1 clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI1P ck1 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI2N ck2 ck1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2P ck2 ck1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* clkb driver
XI3N clkb ck2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI3P clkb ck2 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* delay: slow pull-up of d1 through an always-on long PMOS
XPS  dm  ck2 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPL  d1  vss dm  vdd sg13_lv_pmos w=0.15u l=3u    ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNL  d1  vdd dn  vss sg13_lv_nmos w=0.15u l=8u    ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XND  dn  ck2 vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCD  vss d1  vss vss sg13_lv_nmos w=1u    l=1u    ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XD2N d2  d1  vss vss sg13_lv_nmos w=0.3u  l=0.5u  ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD2P d2  d1  vdd vdd sg13_lv_pmos w=0.3u  l=0.5u  ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* rel = d2 buffered: relb = INV(d2), then the rel driver
XR1P relb d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XR1N relb d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI4N rel relb vss vss sg13_lv_nmos w=1u  l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI4P rel relb vdd vdd sg13_lv_pmos w=2u  l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire-load estimates
Cwck1  ck1  vss 0.5f
Cwck2  ck2  vss 1f
Cwd1   d1   vss 0.5f
Cwd2   d2   vss 0.5f
Cwrelb relb vss 0.5f
Cwdn   dn   vss 0.2f
Cwrel  rel  vss 10f
Cwclkb clkb vss 3f

.ends clkgen
