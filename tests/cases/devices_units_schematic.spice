* Test input of tests/devices.test: a cell as drawn in the schematic, one master of three units.
.subckt cell vdd vss a bias
XMD bias bias vss vss sg13_lv_nmos w=2u l=16u ng=1 m=3
XNS a bias vss vss sg13_lv_nmos w=4u l=8u ng=1 m=1
XCG vdd bias vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=2
.ends cell
