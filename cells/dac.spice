* dac: stub, to be designed
.subckt dac vdd vss idac c0 c1 c2 c3 c4 c5 c6 c7 tp tn
.ends dac
