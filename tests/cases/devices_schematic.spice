* Test input of tests/devices.test: a cell as drawn in the schematic (two stages of a ring).
.subckt cell vdd vss a b bias
XNS0 s0 bias vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1
XNI0 b a s0 vss sg13_lv_nmos w=2u l=0.2u
+ ng=1 m=1
XPI0 b a vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XNS1 s1 bias vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1
XNI1 a b s1 vss sg13_lv_nmos w=2u l=0.2u ng=1 m=1
XPI1 a b vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XC1 vdd bias vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
XC2 vdd bias vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
Cw a vss 1f
.ends cell
