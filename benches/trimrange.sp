* trimrange: does the trim reach both decisions? (figure trimrange.flipped, design review R1, R16)
* ----------------------------------------------------------------------------------------------
* trimrange.sp: one release at code 0, one at code 255
* ----------------------------------------------------------------------------------------------
* Simulates the macro's blocks (ring and latch extracted, the others schematic) at one corner and
* draw, each release from the operating point. Prints iref_op_ua (no figure below 0.5 uA) and,
* from benches/trimrange_measure.ng, dq0_mv, dq255_mv and flipped.

* Every operating point of the drawn ring converges with this shunt (10 pA per volt on every
* node, alike on every ring node); without it one at ss, -40 C fell back to a transient operating
* point that failed.
.option rshunt=1e11

Vdd vdd 0 {vdd}
Xref vdd 0 pb pc ref
Xbias vdd 0 pb pc ibn ibp idac bias
* code pins through 1 kohm, code 0 to start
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
XDAC vdd 0 idac c0 c1 c2 c3 c4 c5 c6 c7 tp tn dac
* bench clock through 1 kohm: high (release) from 20 ns for 500 ns, 1 ns edges
Vclk clks 0 pulse(0 {vdd} 20n 1n 1n 500n 2u)
Rclk clks clk 1k
Xclk vdd 0 clk rel clkb clkgen
XRING vdd 0 rel ibn ibp tp tn qa qb ring
XLATCH vdd 0 clkb qa qb bit latch
* the macro's output load (the conditioner's input, estimated)
Cbit bit 0 5f
* the latch's outputs start apart at the operating point (it evaluates equal inputs there)
.nodeset v(xlatch.outm)=0 v(xlatch.outp)={vdd}
.save v(qa) v(qb) i(v.xref.vm1) v(vdd)

.control
let ok = 1
let dq0 = 0
let dq255 = 0
let flipped = 0
let vddv = 0
let tr_half = 0
let tr_k = 0
let iref_op_ua = 0
op
let iref_op_ua = i(v.xref.vm1)*1e6
echo "iref_op_ua = $&iref_op_ua"
if iref_op_ua lt 0.5
  echo "trimrange: ERROR the reference is below 0.5 uA at the operating point; no figure"
  let ok = 0
end
let vddv = v(vdd)
let tr_half = vddv/2

* code 0, then code 255
let tr_k = 0
tran 0.2n 525n 0 1n
source benches/trimrange_measure.ng
alter vc0 dc = $&vddv
alter vc1 dc = $&vddv
alter vc2 dc = $&vddv
alter vc3 dc = $&vddv
alter vc4 dc = $&vddv
alter vc5 dc = $&vddv
alter vc6 dc = $&vddv
alter vc7 dc = $&vddv
let tr_k = 1
tran 0.2n 525n 0 1n
source benches/trimrange_measure.ng
if ok eq 1
  echo "flipped = $&flipped"
else
  echo "trimrange: no figure printed (see the error above)"
end
.endc
.end
