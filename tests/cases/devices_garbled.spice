* Test input of tests/devices.test: a device whose width is no number.
.subckt cell vdd vss a b bias
X6 s0 bias vss vss sg13_lv_nmos w=four l=4u
.ends cell
