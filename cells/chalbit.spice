* ----------------------------------------------------------------------------------------------
* chalbit.spice: the macro, its six blocks wired
* ----------------------------------------------------------------------------------------------
* Only the top is defined here: the sign-off configuration supplies the blocks. Wire loads are
* estimates for a macro about 60 um across (kit cparasitic, 0.1 fF/um of Metal2).

.subckt chalbit vdd vss clk c0 c1 c2 c3 c4 c5 c6 c7 bit
xref   vdd vss pb pc ref
xbias  vdd vss pb pc ibn ibp idac bias
xdac   vdd vss idac c0 c1 c2 c3 c4 c5 c6 c7 tp tn dac
xring  vdd vss rel ibn ibp tp tn qa qb ring
xlatch vdd vss clkb qa qb bit latch
xclk   vdd vss clk rel clkb clkgen

* bias gates run along the bias block (20 um each); ibn, ibp, idac to the ring and DAC (30 um each)
xw_pb   pb   vss cparasitic c=2f
xw_pc   pc   vss cparasitic c=2f
xw_ibn  ibn  vss cparasitic c=3f
xw_ibp  ibp  vss cparasitic c=3f
xw_idac idac vss cparasitic c=3f

* tp and tn: DAC to the ring's tilt masters, equal routes (30 um each)
xw_tp   tp   vss cparasitic c=3f
xw_tn   tn   vss cparasitic c=3f

* qa and qb: none here, the ring's own per-node loads count the latch's short equal wires

* rel runs the length of the ring row (60 um); clkb to the latch (20 um); bit out (20 um)
xw_rel  rel  vss cparasitic c=6f
xw_clkb clkb vss cparasitic c=2f
xw_bit  bit  vss cparasitic c=2f
.ends chalbit
