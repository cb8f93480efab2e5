* ----------------------------------------------------------------------------------------------
* ring.spice: eight current-starved NAND2 stages, bistable ring
* ----------------------------------------------------------------------------------------------
.subckt ring vdd vss rel ibn ibp tp tn qa qb

* ---- master diodes ---------------------------------------------------------------------------
* starver master, four starver units: each starver carries ibn/4
XMDN ibn ibn vss vss sg13_lv_nmos w=4u l=8u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* tilt masters, four tilt units each: every even stage takes I(tp)/4, every odd stage I(tn)/4
XMD0 tp tp vss vss sg13_lv_nmos w=2u l=16u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD1 tn tn vss vss sg13_lv_nmos w=2u l=16u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* base current of the tilt masters, so tp and tn stay biased at every code
XMDP ibp ibp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC0  tp ibp vdd vdd sg13_lv_pmos w=1u l=40u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1  tn ibp vdd vdd sg13_lv_pmos w=1u l=40u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- stages ----------------------------------------------------------------------------------
* XPR  reset pull-up, 0.3u/0.2u
* XPI  trip device, 1u/4u: V_SG near 0.5 V over -40 to 85 C, so the nodes fall far before it acts
* XNI  input switch, 2u/1u: low V_T keeps the starver's V_DS up at 1.08 V
* XNS  starver, 4u/8u, the offset that the DAC tracks
* XNT  tilt unit, 2u/16u, the DAC's entry into the stage
* stage 0
XPR0 n0 rel vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI0 n0 n7 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI0 n0 n7 x0 vss sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNS0 x0 ibn vss vss sg13_lv_nmos w=4u l=8u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNT0 x0 tp vss vss sg13_lv_nmos w=2u l=16u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* stage 1
XPR1 n1 rel vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI1 n1 n0 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI1 n1 n0 x1 vss sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNS1 x1 ibn vss vss sg13_lv_nmos w=4u l=8u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNT1 x1 tn vss vss sg13_lv_nmos w=2u l=16u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* stage 2
XPR2 n2 rel vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI2 n2 n1 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI2 n2 n1 x2 vss sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNS2 x2 ibn vss vss sg13_lv_nmos w=4u l=8u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNT2 x2 tp vss vss sg13_lv_nmos w=2u l=16u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* stage 3
XPR3 n3 rel vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI3 n3 n2 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI3 n3 n2 x3 vss sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNS3 x3 ibn vss vss sg13_lv_nmos w=4u l=8u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNT3 x3 tn vss vss sg13_lv_nmos w=2u l=16u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* stage 4 (qb)
XPR4 qb rel vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI4 qb n3 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI4 qb n3 x4 vss sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNS4 x4 ibn vss vss sg13_lv_nmos w=4u l=8u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNT4 x4 tp vss vss sg13_lv_nmos w=2u l=16u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* stage 5 (qa)
XPR5 qa rel vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI5 qa qb vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI5 qa qb x5 vss sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNS5 x5 ibn vss vss sg13_lv_nmos w=4u l=8u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNT5 x5 tn vss vss sg13_lv_nmos w=2u l=16u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* stage 6
XPR6 n6 rel vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI6 n6 qa vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI6 n6 qa x6 vss sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNS6 x6 ibn vss vss sg13_lv_nmos w=4u l=8u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNT6 x6 tp vss vss sg13_lv_nmos w=2u l=16u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* stage 7
XPR7 n7 rel vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI7 n7 n6 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI7 n7 n6 x7 vss sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNS7 x7 ibn vss vss sg13_lv_nmos w=4u l=8u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNT7 x7 tn vss vss sg13_lv_nmos w=2u l=16u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- starver-gate decoupling ------------------------------------------------------------------
XCG0 vdd tp vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCG1 vdd tn vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCGN vdd ibn vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- ties k to k+4 ----------------------------------------------------------------------------
* Poly resistors of about 21 kohm. A MOS tie drew its channel charge from both nodes as they fell,
* an offset of its own law; a resistor carries no current in the pi mode.
XT0 n0 qb vss rppd w=0.5e-6 l=40e-6
XT1 n1 qa vss rppd w=0.5e-6 l=40e-6
XT2 n2 n6 vss rppd w=0.5e-6 l=40e-6
XT3 n3 n7 vss rppd w=0.5e-6 l=40e-6

* ---- dummy latch input pairs ------------------------------------------------------------------
XD0 vdd n0 dt01 vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD1 vdd n1 dt01 vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDT01 dt01 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2 vdd n2 dt23 vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD3 vdd n3 dt23 vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDT23 dt23 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD6 vdd n6 dt67 vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD7 vdd n7 dt67 vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDT67 dt67 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends ring
