* ------------------------------------------------------------------------------------------------
* clkgen.spice: clock buffer, evaluate clock and delayed release
* ------------------------------------------------------------------------------------------------
.subckt clkgen vdd vss clk rel clkb

* input buffer
XI1N ck1 clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI1P ck1 clk vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2N ck2 ck1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI2P ck2 ck1 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* clkb driver: latch tail and precharge gates, ~6 fF
XI3N clkb ck2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI3P clkb ck2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* delay stage: d1 = slow NOT ck2
* XPL sets the falling edge of rel (the non-overlap); its channel is the main load on d1, so no
* extra capacitor: the delay grows as L squared and the charge as L.
XPS dm ck2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPL d1 vss dm  vdd sg13_lv_pmos w=0.15u l=8u    ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* XNL sets the rising edge of rel, which only has to trail the latch's precharge
XNL d1 vdd dn  vss sg13_lv_nmos w=0.15u l=3u    ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XND dn ck2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* C-element: d2 = NOT d1, each side enabled by ck1 only after the clock edge
* d1 moves over ns, so it must drive this C-element and never a plain inverter, which would
* conduct across while d1 passes mid-supply.
XCP1 pu  ck1 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCP2 d2  d1  pu  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCN2 d2  d1  pd  vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCN1 pd  ck1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* rel: relb = NOT d2, then the driver of the ring's rel gates and route
XR1P relb d2   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR1N relb d2   vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI4P rel  relb vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI4N rel  relb vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads inside the cell; the routes to the ring and latch are the macro's
xw_ck1  ck1  vss cparasitic c=0.5f
xw_ck2  ck2  vss cparasitic c=0.5f
xw_d1   d1   vss cparasitic c=0.3f
xw_d2   d2   vss cparasitic c=0.3f
xw_relb relb vss cparasitic c=0.3f
xw_rel  rel  vss cparasitic c=1f
xw_clkb clkb vss cparasitic c=0.5f

.ends clkgen
