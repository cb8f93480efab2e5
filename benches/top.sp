* top: the whole Chalbit macro on transistors, from the supply ramp
* ----------------------------------------------------------------------------------------------
* top.sp: 16 releases at 1 MHz, codes 0 and 255
* ----------------------------------------------------------------------------------------------
* Simulates cells/chalbit.spice (ring and latch extracted, the other blocks schematic) from a
* 10 us supply ramp; clock and code pins through 1 kohm, bit into 5 fF. benches/top_measure.ng
* prints a line a release, good_cycles and iavg16_ua.

* Every operating point of the drawn ring converges with this shunt (10 pA per volt on every
* node, alike on every ring node); without it one at ss, -40 C fell back to a transient operating
* point that failed.
.option rshunt=1e11

Vdd vdd 0 PWL(0 0 10u {vdd})
* clock: low (ring held in reset) until 30 us, then 1 MHz, 50 %, 1 ns edges
Vclk clk_s 0 PULSE(0 {vdd} 30u 1n 1n 499n 1u)
Rclk clk_s clk 1k
* code pins: 0 for cycle 0, 255 for cycle 1, ...; each change 300 ns before its release
Vcode code_s 0 PULSE(0 {vdd} 30.7u 1n 1n 999n 2u)
Rc0 code_s c0 1k
Rc1 code_s c1 1k
Rc2 code_s c2 1k
Rc3 code_s c3 1k
Rc4 code_s c4 1k
Rc5 code_s c5 1k
Rc6 code_s c6 1k
Rc7 code_s c7 1k
Xdut vdd 0 clk c0 c1 c2 c3 c4 c5 c6 c7 bit chalbit
Cload bit 0 5f

.include cells/chalbit.spice

.save v(vdd) v(bit) v(clk) i(vdd) v(xdut.qa) v(xdut.qb) v(xdut.rel) v(xdut.clkb)
.control
tran 1n 46.2u
source benches/top_measure.ng
.endc
.end
