* bias: stub, to be designed
.subckt bias vdd vss pb pc ibn ibp idac
.ends bias
