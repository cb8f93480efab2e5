* decide: decision time of the ring at one trim LSB from balance
* ----------------------------------------------------------------------------------------------
* decide.sp: release to a valid latch input, balance +-1 LSB
* ----------------------------------------------------------------------------------------------
* Simulates the macro's blocks (ring and latch extracted, the others schematic) at one corner and
* draw; I_x is a bench current into tp. Prints t_decide_ns, and also iref_op_ua, lsb_na,
* idac128_na, bisection_steps, ibal_na, bal_code, t_plus_ns, t_minus_ns and r3_dv_mv (the
* largest |v(n0) - v(n4)| in the first 5 ns at balance).

* Every operating point of the drawn ring converges with this shunt (10 pA per volt on every
* node, alike on every ring node); without it one at ss, -40 C fell back to a transient operating
* point that failed.
.option rshunt=1e11

Vdd vdd 0 {vdd}

* ---- reference and bias ----
Xref vdd 0 pb pc ref
Xbias vdd 0 pb pc ibn ibp idac bias

* ---- code pins through 1 kohm: code 128 to start ----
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
XDAC vdd 0 idac c0 c1 c2 c3 c4 c5 c6 c7 dtp dtn dac
* 0 V ammeters: current out of the DAC into the ring's tp and tn
Vatp dtp tp 0
Vatn dtn tn 0

* ---- tilt stimulus I_x into tp (bench element) ----
Ix vdd tp 0

* ---- bench clock through 1 kohm: high (release) from 20 ns for 500 ns, 1 ns edges ----
Vclk clks 0 pulse(0 {vdd} 20n 1n 1n 500n 2u)
Rclk clks clk 1k
Xclk vdd 0 clk rel clkb clkgen

XRING vdd 0 rel ibn ibp tp tn qa qb ring
XLATCH vdd 0 clkb qa qb bit latch
* the latch's outputs start apart at the operating point (it evaluates equal inputs there)
.nodeset v(xlatch.outm)=0 v(xlatch.outp)={vdd}
Cbit bit 0 2f

.control
* control variables live in the const plot (declared before the first analysis), so that every
* analysis's plot sees them
let vddv = 0
let hv = 0
let idac128 = 0
let idac0 = 0
let idac255 = 0
let lsb = 0
let lsb_na = 0
let idac128_na = 0
let ok = 1
let lo = 0
let hi = 0
let mid = 0
let dlo = 0
let dhi = 0
let dmid = 0
let nstep = 0
let ibal = 0
let ibal_na = 0
let bal_code = 0
let tdec = 0
let tdec_ns = 0
let sgn = 1
let pass = 0
let ixr = 0
let trel = 0
let lastb = 0
let tset = 0
let tplus = 0
let tminus = 0
let r3 = 0
* ---- the DAC's LSB: I_dac = I(tp) - I(tn) at codes 128, 0 and 255 (DC, ring held in reset) ----
op
let iref_op_ua = i(v.xref.vm1)*1e6
echo "iref_op_ua = $&iref_op_ua"
if iref_op_ua lt 0.5
  echo "decide: ERROR the reference is below 0.5 uA at the operating point; no figure"
  let ok = 0
end
let vddv = v(vdd)
let hv = vddv/2
let idac128 = i(vatp) - i(vatn)
alter vc7 dc = 0
op
let idac0 = i(vatp) - i(vatn)
alter vc0 dc = $&vddv
alter vc1 dc = $&vddv
alter vc2 dc = $&vddv
alter vc3 dc = $&vddv
alter vc4 dc = $&vddv
alter vc5 dc = $&vddv
alter vc6 dc = $&vddv
alter vc7 dc = $&vddv
op
let idac255 = i(vatp) - i(vatn)
let lsb = (idac255 - idac0)/255
* back to code 128
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
if lsb le 0
  echo "decide: ERROR the DAC's LSB is not positive; no figure"
  let ok = 0
end
let lsb_na = lsb*1e9
let idac128_na = idac128*1e9
echo "lsb_na = $&lsb_na"
echo "idac128_na = $&idac128_na"

* ---- bisection on I_x: the sign of v(qa) - v(qb) at the end of the release ----
set bis_tend = 525n
set bis_name = decide
source benches/bisect_ix.ng
if ok eq 1
  let bal_code = 128 + ibal/lsb
  echo "bisection_steps = $&nstep"
  echo "ibal_na = $&ibal_na"
  echo "bal_code = $&bal_code"
end

* ---- decision time at balance + 1 LSB and balance - 1 LSB ----
let tdec = 0
let sgn = 1
let pass = 0
while (pass lt 2) & (ok eq 1)
  let ixr = ibal + sgn*lsb
  alter ix dc = $&ixr
  tran 0.2n 525n 0 1n
  source benches/decide_measure.ng
  let sgn = -1
  let pass = pass + 1
end
echo "t_plus_ns = $&tplus"
echo "t_minus_ns = $&tminus"

* ---- R3: |v(n0) - v(n4)| in the first 5 ns after release, at balance ----
if ok eq 1
  alter ix dc = $&ibal
  tran 0.2n 60n 0 0.1n
  let iv = vector(length(time))
  let relb = v(rel) lt hv
  let trel = time[vecmax(relb*iv)]
  let win = (time ge trel) * (time le (trel + 5e-9))
  let r3 = vecmax(abs(v(xring.n0) - v(qb))*win)*1e3
  echo "r3_dv_mv = $&r3"
end

if ok eq 1
  let tdec_ns = tdec*1e9
  echo "t_decide_ns = $&tdec_ns"
else
  echo "decide: no figure printed (see the errors above)"
end
.endc
.end
