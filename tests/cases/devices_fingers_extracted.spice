* Test input of tests/devices.test: the cell of devices_units_schematic.spice with its starver
* XNS (W=4u) drawn as two fingers of W=2u, drains and sources exchanged in one.
.subckt cell vdd vss a bias
X0 vss bias bias vss sg13_lv_nmos w=2u l=16u
X1 vdd bias vdd vdd sg13_lv_pmos w=4u l=4u
X2 a bias vss vss sg13_lv_nmos w=2u l=8u
X3 bias bias vss vss sg13_lv_nmos w=2u l=16u
X4 vdd bias vdd vdd sg13_lv_pmos w=4u l=4u
X5 bias bias vss vss sg13_lv_nmos w=2e-6 l=16e-6
X6 vss bias a vss sg13_lv_nmos w=2u l=8u
.ends cell
