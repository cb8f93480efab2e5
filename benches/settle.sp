* settle: mismatch samples trimmed to their own balance, released for 2 us (design review R2)
* ----------------------------------------------------------------------------------------------
* settle.sp: a draw at its own balance, 2 us releases
* ----------------------------------------------------------------------------------------------
* Simulates the macro's blocks (ring and latch extracted, the others schematic) at one corner and
* draw; I_x is a bench current into tp. Prints iref_op_ua, settle_lsb_na, settle_bisection_steps,
* settle_ibal_na, settle_bal_code and, from benches/release_measure.ng, settle_t_plus_ns,
* settle_t_minus_ns, settle_t_decide_ns, settle_unsettled, the edge counts settle_edges*, the
* last edges settle_t_last_edge_*_ns and settle_end_dv_*_mv.

* Every operating point of the drawn ring converges with this shunt (10 pA per volt on every
* node, alike on every ring node); without it one at ss, -40 C fell back to a transient operating
* point that failed.
.option rshunt=1e11

Vdd vdd 0 {vdd}

* ---- reference and bias ----
Xref vdd 0 pb pc ref
Xbias vdd 0 pb pc ibn ibp idac bias

* ---- code pins through 1 kohm: code 128 ----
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

* ---- bench clock through 1 kohm: high (release) from 20 ns for 2 us, 1 ns edges ----
Vclk clks 0 pulse(0 {vdd} 20n 1n 1n 2000n 5u)
Rclk clks clk 1k
Xclk vdd 0 clk rel clkb clkgen

XRING vdd 0 rel ibn ibp tp tn qa qb ring
XLATCH vdd 0 clkb qa qb bit latch
Cbit bit 0 2f

.save v(vdd) v(rel) v(qa) v(qb) v(xring.n0) v(xring.n1) v(xring.n2) v(xring.n3) v(xring.n6) v(xring.n7)
+ i(vatp) i(vatn) i(v.xref.vm1)

.control
set num_threads=1
* control variables live in the const plot (declared before the first analysis)
let vddv = 0
let hv = 0
let idac0 = 0
let idac255 = 0
let lsb = 0
let lsb_na = 0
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
let sgn = 1
let pass = 0
let ixr = 0
let tplus = 0
let tminus = 0
let eplus = 0
let eminus = 0
let etot = 0
let aplus = 0
let aminus = 0
let lplus = 0
let lminus = 0
let dvplus = 0
let dvminus = 0
let nuns = 0
* outputs of benches/release_measure.ng
let m_ok = 0
let m_trel = 0
let m_dvend = 0
let m_unsettled = 0
let m_tset = 0
let m_tworst = 0
let m_nedge = 0
let m_nall = 0
let m_tlast = 0

* ---- the DAC's LSB (DC, ring held in reset) ----
op
let iref_op_ua = i(v.xref.vm1)*1e6
echo "iref_op_ua = $&iref_op_ua"
if iref_op_ua lt 0.5
  echo "settle: ERROR the reference is below 0.5 uA at the operating point; no figure"
  let ok = 0
end
let vddv = v(vdd)
let hv = vddv/2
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
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
if lsb le 0
  echo "settle: ERROR the DAC's LSB is not positive; no figure"
  let ok = 0
end
let lsb_na = lsb*1e9
echo "settle_lsb_na = $&lsb_na"

* ---- bisection on I_x: the sign of v(qa) - v(qb) at 520 ns ----
set bis_tend = 520n
set bis_name = settle
source benches/bisect_ix.ng
if ok eq 1
  let bal_code = 128 + ibal/lsb
  echo "settle_bisection_steps = $&nstep"
  echo "settle_ibal_na = $&ibal_na"
  echo "settle_bal_code = $&bal_code"
end

* ---- balance + 1 LSB and balance - 1 LSB, each released for 2 us ----
* the figures of each release come from benches/release_measure.ng
let m_tworst = 0
let sgn = 1
let pass = 0
while pass lt 2
  if ok eq 0
    break
  end
  let ixr = ibal + sgn*lsb
  alter ix dc = $&ixr
  tran 0.2n 2020n 0 1n
  source benches/release_measure.ng
  if m_ok eq 0
    echo "settle: ERROR rel does not rise and stay high in the release; no figure"
    let ok = 0
    break
  end
  if m_unsettled gt 0
    echo "settle: unsettled at 2020 ns (I_x = balance + $&sgn LSB)"
  end
  let nuns = nuns + m_unsettled
  if sgn gt 0
    let tplus = m_tset*1e9
    let eplus = m_nedge
    let aplus = m_nall
    let lplus = m_tlast*1e9
    let dvplus = m_dvend*1e3
  else
    let tminus = m_tset*1e9
    let eminus = m_nedge
    let aminus = m_nall
    let lminus = m_tlast*1e9
    let dvminus = m_dvend*1e3
  end
  let sgn = -1
  let pass = pass + 1
end
if ok eq 1
  let tdec_ns = m_tworst*1e9
  let etot = eplus + eminus
  echo "settle_t_plus_ns = $&tplus"
  echo "settle_t_minus_ns = $&tminus"
  echo "settle_edges_plus = $&eplus"
  echo "settle_edges_minus = $&eminus"
  echo "settle_edges_all_plus = $&aplus"
  echo "settle_edges_all_minus = $&aminus"
  echo "settle_t_last_edge_plus_ns = $&lplus"
  echo "settle_t_last_edge_minus_ns = $&lminus"
  echo "settle_end_dv_plus_mv = $&dvplus"
  echo "settle_end_dv_minus_mv = $&dvminus"
  echo "settle_t_decide_ns = $&tdec_ns"
  echo "settle_unsettled = $&nuns"
  echo "settle_edges = $&etot"
else
  echo "settle: no figure printed (see the errors above)"
end
.endc
.end
