* chalbit: the macro. The six leaf blocks wired as the architecture's block diagram, nothing else.
* Included by the decks that need the whole macro (the leaf blocks are supplied by the sign-off
* configuration, so this file defines only the top).
*
*  ref --pb,pc--> bias --ibn,ibp--> ring --qa,qb--> latch --> bit
*                      \--idac--> dac --tp,tn--/       ^
*  clk --> clkgen --rel--> ring, --clkb--> latch ------/
*
* Wire loads are estimates (kit cparasitic, scaled by the corner's parasitic-capacitance factor)
* for the inter-block routes of a macro about 60 um across: 0.1 fF/um of Metal2.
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
* tp and tn: DAC to the ring's stage-0/1 master diodes, equal routes (30 um each)
xw_tp   tp   vss cparasitic c=3f
xw_tn   tn   vss cparasitic c=3f
* qa and qb: the latch sits beside them with short equal wires, counted in the ring's own
* per-node wire loads (every node alike), so none is added here.
* rel runs the length of the ring row (60 um); clkb to the latch (20 um); bit out (20 um)
xw_rel  rel  vss cparasitic c=6f
xw_clkb clkb vss cparasitic c=2f
xw_bit  bit  vss cparasitic c=2f
.ends chalbit
