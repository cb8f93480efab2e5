* ------------------------------------------------------------------------------------------------
* model_circuit.cir: whole core for the model and agreement benches
* ------------------------------------------------------------------------------------------------
* The macro's blocks as in cells/chalbit.spice with its wire loads, the DAC's outputs through 0 V
* ammeters, a bench current I_x into tp, code pins and clock through 1 kohm with 1 ns edges, and
* the loop hold of benches/meta_circuit.cir for the noise point.
* No .nodeset: the hold finds the metastable point from the reset state, and a nodeset slowed
* every release's operating point.

.options sparse
.option rshunt=1e11

* supply: its pwl is altered for the start-up ramp
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

* reference and bias
Xref  vdd 0 pb pc ref
Xbias vdd 0 pb pc ibn ibp idac bias

* code pins
Vc0 c0s 0 0
Vc1 c1s 0 0
Vc2 c2s 0 0
Vc3 c3s 0 0
Vc4 c4s 0 0
Vc5 c5s 0 0
Vc6 c6s 0 0
Vc7 c7s 0 0
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rc4 c4s c4 1k
Rc5 c5s c5 1k
Rc6 c6s c6 1k
Rc7 c7s c7 1k

* DAC and its ammeters
XDAC vdd 0 idac c0 c1 c2 c3 c4 c5 c6 c7 dtp dtn dac
Vatp dtp tp 0
Vatn dtn tn 0

* tilt stimulus
Ix vdd tp dc 0 ac 1

* clock: one release from 20 ns; its pulse is altered to hold it low or high
Vclk clks 0 pulse(0 {vdd} 20n 1n 1n 500n 2u)
Rclk clks clk 1k
Xclk vdd 0 clk rel clkb clkgen

XRING  vdd 0 rel ibn ibp tp tn qa qb ring
XLATCH vdd 0 clkb qa qb bit latch

* top-level wire loads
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

* pi-mode sum, noiseless
Bs s 0 V = (v(xring.n0) - v(xring.n1) + v(xring.n2) - v(xring.n3) + v(qb) - v(qa) + v(xring.n6) - v(xring.n7))/8

* loop hold at n7, off unless Vkhold is set
* Bhold follows S - Sref at DC only once Chf is altered to 1e12 F, so .ac and .noise see the free
* ring. Chf stays 1 pF in the releases, whose steps the 1e12 s low-pass slowed fourfold.
Vkhold nkhold 0 0
Vsref  nsref  0 0
Rhf s shf 1
Chf shf 0 1e-12
Bhold 0 xring.n7 I = v(nkhold)*(v(shf) - v(nsref))

* probe into n0 for the mode's band
Iprobe 0 xring.n0 dc 0 ac 0

Btemp ntemp 0 V = temper
