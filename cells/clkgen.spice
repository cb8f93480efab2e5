* clkgen: stub, to be designed
.subckt clkgen vdd vss clk rel clkb
.ends clkgen
