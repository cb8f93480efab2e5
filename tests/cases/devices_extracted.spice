* Test input of tests/devices.test: the same cell as an extraction gives it, devices renumbered,
* some drains and sources exchanged, sizes written otherwise, a subcircuit before it.
.subckt other x y
X0 x y vss vss sg13_lv_nmos w=4u l=4u
.ends other
.subckt cell vdd vss a b bias
X0 vdd bias vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=4u pre_layout=0
X1 vss bias s1 vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4e-6 l=4u pre_layout=0
X2 b a vdd vdd sg13_lv_pmos w=1u l=1u
X3 s0 a b vss sg13_lv_nmos w=2u l=0.2u
X4 s1 b a vss sg13_lv_nmos w=2000n l=200n
X5 a b vdd vdd sg13_lv_pmos w=1u l=1u
X6 s0 bias vss vss sg13_lv_nmos w=4u l=4u
X7 vdd bias vdd vdd sg13_lv_pmos w=4u l=4u
Cw0 a vss 2f
.ends cell
