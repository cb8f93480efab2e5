* latch: stub, to be designed
.subckt latch vdd vss clkb inp inn bit
.ends latch
