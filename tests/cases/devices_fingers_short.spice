* Test input of tests/devices.test: as devices_fingers_extracted.spice with one of the starver's
* two fingers missing, so its fingers add up to half its width.
.subckt cell vdd vss a bias
X0 vss bias bias vss sg13_lv_nmos w=2u l=16u
X1 vdd bias vdd vdd sg13_lv_pmos w=4u l=4u
X2 a bias vss vss sg13_lv_nmos w=2u l=8u
X3 bias bias vss vss sg13_lv_nmos w=2u l=16u
X4 vdd bias vdd vdd sg13_lv_pmos w=4u l=4u
X5 bias bias vss vss sg13_lv_nmos w=2e-6 l=16e-6
.ends cell
