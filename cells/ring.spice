* ring: stub, to be designed
.subckt ring vdd vss rel ibn ibp tp tn qa qb
.ends ring
