* top: the whole Chalbit macro on transistors, from the supply ramp
*
* Simulates: cells/chalbit.spice (ref, bias, dac, ring, latch, clkgen as transistors; schematic with
* junction areas and estimated wire loads; the ring and latch extracted from their layouts) at the corner's process, supply and
* temperature, one mismatch draw where the run has one.
* Prints:
*   good_cycles  figure top.good_cycles: vdd ramps 0 -> {vdd} in 10 us from t = 0; after 30 us, 16
*                release cycles at 1 MHz (clk high 500 ns = release) with the code pins alternating
*                0 and 255 each cycle (code 0 first); a cycle is good when `bit`, read 400 ns after
*                clk falls, is within 10 % of a rail and is 0 for code 0 and 1 for code 255.
*   iavg16_ua    mean supply current over the 16 cycles (information for the demo; the locked
*                supply figure is the supply bench's).
* Each release is also printed as a line of text (benches/top_measure.ng computes the figures). Clock and code pins are driven through 1 kohm with
* 1 ns edges; the macro's output drives a 5 fF load (the conditioner's input, estimated).
* Not simulated: transient noise (ngspice's devices are silent in transient).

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
