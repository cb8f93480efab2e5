* ref: stub, to be designed
.subckt ref vdd vss pb pc
.ends ref
