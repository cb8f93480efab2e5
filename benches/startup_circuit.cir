* ------------------------------------------------------------------------------------------------
* startup_circuit.cir: the macro around 0 V ammeters, clock held low
* ------------------------------------------------------------------------------------------------
* Included by benches/bias.sp, startup.sp and startdead.sp, which define vdd's source. Vibn, Vibp
* and Vidac measure the bias outputs; code 128 and the clock are driven through 1 kohm, and the
* clock stays low, so the ring is held in reset as at power-up.

Xref  vdd 0 pb pc ref
Xbias vdd 0 pb pc ibn ibp idac bias

* ammeters on the bias outputs
Vibn  ibn    ibn_r 0
Vibp  ibp_r  ibp   0
Vidac idac_d idac  0

* code 128 and the clock, through 1 kohm
Vc0 c0s 0 0
Vc1 c1s 0 0
Vc2 c2s 0 0
Vc3 c3s 0 0
Vc4 c4s 0 0
Vc5 c5s 0 0
Vc6 c6s 0 0
Vc7 c7s 0 {vdd}
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rc4 c4s c4 1k
Rc5 c5s c5 1k
Rc6 c6s c6 1k
Rc7 c7s c7 1k
Vclk clks 0 0
Rclk clks clk 1k

Xdac   vdd 0 idac_d c0 c1 c2 c3 c4 c5 c6 c7 tp tn dac
Xring  vdd 0 rel ibn_r ibp_r tp tn qa qb ring
Xlatch vdd 0 clkb qa qb bit latch
Xclk   vdd 0 clk rel clkb clkgen
Cbit bit 0 5f

* wire loads of cells/chalbit.spice
xw_pb   pb   0 cparasitic c=2f
xw_pc   pc   0 cparasitic c=2f
xw_ibn  ibn  0 cparasitic c=3f
xw_ibp  ibp  0 cparasitic c=3f
xw_idac idac 0 cparasitic c=3f
xw_tp   tp   0 cparasitic c=3f
xw_tn   tn   0 cparasitic c=3f
xw_rel  rel  0 cparasitic c=6f
xw_clkb clkb 0 cparasitic c=2f
xw_bit  bit  0 cparasitic c=2f
