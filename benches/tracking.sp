* tracking: the balance code of a part with a planted offset at -40, 27 and 85 C (design review R8)
* ----------------------------------------------------------------------------------------------
* tracking.sp: a planted offset of nsig sigma_mm, three temperatures
* ----------------------------------------------------------------------------------------------
* Simulates the macro's blocks (ring and latch extracted, the others schematic) in one ngspice
* process at the corner's process and supply. A delvto on XNS3 (XPI3 with plant_xpi3 = 1) is
* sized at 27 C to move the balance by nsig sigma_mm, both signs. Prints the slope and the plant,
* iref_op_ua_*, lsb_na_*, bal_code_* of both signs at 27, -40 and 85 C, the drifts drift_*_lsb,
* drift_common_*_lsb, drift_offset_*_lsb, tracking_error_*_pct and drift_worst_lsb, and the work
* done.

* the balance current's mismatch sigma, nA; the planted device: 0 = XNS3, 1 = XPI3
.param sigma_mm_na = 10.8
.param plant_xpi3 = 0

* Every operating point of the drawn ring converges with this shunt (10 pA per volt on every
* node, alike on every ring node); without it one at ss, -40 C fell back to a transient operating
* point that failed.
.option rshunt=1e11

Vdd vdd 0 {vdd}
* sigma_mm_na, read by the control block as a voltage
Vsigmm nsigmm 0 {sigma_mm_na}
Rsigmm nsigmm 0 1meg
* plant_xpi3, read the same way
Vplant nplant 0 {plant_xpi3}
Rplant nplant 0 1meg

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

* ---- bench clock through 1 kohm: high (release) from 20 ns for 500 ns, 1 ns edges ----
Vclk clks 0 pulse(0 {vdd} 20n 1n 1n 500n 2u)
Rclk clks clk 1k
Xclk vdd 0 clk rel clkb clkgen

XRING vdd 0 rel ibn ibp tp tn qa qb ring
XLATCH vdd 0 clkb qa qb bit latch
Cbit bit 0 2f

.save v(vdd) v(nsigmm) v(nplant) v(rel) v(qa) v(qb) i(vatp) i(vatn) i(v.xref.vm1)

.control
set num_threads=1
shell tclsh $ROOT/benches/devices.tcl cells.spice ring $ROOT/cells/ring.spice devices_ring.ng xpi3 xns3
source devices_ring.ng
* ---- parameters (sigma_mm comes from the .param above, at the first operating point) ----
let sigma_mm = 0
let plant = -1
* nsig: the planted offset in sigma_mm; dcal: the calibration's delvto on the planted device (V)
let nsig = 3
let dcal = 3e-3
* ---- state: declared before the first analysis, in the const plot ----
let ok = 1
let vddv = 0
let hv = 0
let lsb = 0
let idac0 = 0
let idac255 = 0
let iref = 0
let slope = 0
let ibmid = 0
let dvt = 0
let dvj = 0
let tol = 0
let pred = 0
let lo = 0
let hi = 0
let mid = 0
let dlo = 0
let dhi = 0
let dmid = 0
let ibal = 0
let nbis = 0
let ntran = 0
let nwide = 0
let bad = 0
let tc = 0
let tcur = 999
let sg = 0
let k = 0
* jobs: 0, 1 calibration (+dcal, -dcal at 27 C); 2..7 the planted offset, +dvt then -dvt, at
* 27, -40 and 85 C
let jt = vector(8)
let jt[0] = 27
let jt[1] = 27
let jt[2] = 27
let jt[3] = 27
let jt[4] = -40
let jt[5] = -40
let jt[6] = 85
let jt[7] = 85
let js = vector(8)
let js[0] = 1
let js[1] = -1
let js[2] = 1
let js[3] = -1
let js[4] = 1
let js[5] = -1
let js[6] = 1
let js[7] = -1
* results by job: I_bal (A), balance code, and the LSB (A) of the job's temperature
let rib = vector(8)
let rcode = vector(8)
let rlsb = vector(8)
let riref = vector(8)
let j = 0
while j lt 8
  if ok eq 0
    break
  end
  let tc = jt[j]
  let sg = js[j]
* ---- a new temperature: reset, set temp, reference check, LSB at this temperature ----
* reset must come before set temp: it brings back the netlist's own .temp line.
  if tc ne tcur
    reset
    set temp = $&tc
    let tcur = tc
    op
    let iref = i(v.xref.vm1)*1e6
    if iref lt 0.5
      echo "tracking: ERROR the reference is below 0.5 uA at the operating point at $&tc C; no figure"
      let ok = 0
      break
    end
    let vddv = v(vdd)
    let hv = vddv/2
    let sigma_mm = v(nsigmm)*1e-9
    let plant = v(nplant)
    if sigma_mm le 0
      echo "tracking: ERROR sigma_mm_na is not positive; no figure"
      let ok = 0
      break
    end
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
      echo "tracking: ERROR the DAC's LSB is not positive at $&tc C; no figure"
      let ok = 0
      break
    end
  end
  let rlsb[j] = lsb
  let riref[j] = iref
* ---- the planted offset and the bracket ----
  if j lt 2
    let dvj = sg*dcal
    let lo = -256e-9
    let hi = 256e-9
    let tol = lsb/16
  else
    let dvj = sg*dvt
    if j lt 4
      let pred = ibmid + slope*dvj
    else
      let k = j - 2 - 2*floor((j - 2)/2)
      let pred = (rcode[2 + k] - 128)*lsb
    end
    let lo = pred - 8*lsb
    let hi = pred + 8*lsb
    let tol = lsb/64
  end
  if plant gt 0.5
    alter @n.xring.{$dev_xpi3}.nsg13_lv_pmos[delvto] = $&dvj
  else
    alter @n.xring.{$dev_xns3}.nsg13_lv_nmos[delvto] = $&dvj
  end
  let bad = 1
  while bad gt 0
    alter ix dc = $&lo
    tran 0.2n 520n 0 1n
    let dlo = v(qa)[length(v(qa))-1] - v(qb)[length(v(qb))-1]
    alter ix dc = $&hi
    tran 0.2n 520n 0 1n
    let dhi = v(qa)[length(v(qa))-1] - v(qb)[length(v(qb))-1]
    let ntran = ntran + 2
    if (dlo lt 0) and (dhi gt 0)
      let bad = 0
    else
      if bad gt 1
        echo "tracking: ERROR the bracket +-256 nA does not hold the balance at $&tc C, delvto $&dvj V"
        let ok = 0
        break
      end
      echo "tracking: the bracket does not hold at $&tc C, delvto $&dvj V: widened to +-256 nA"
      let nwide = nwide + 1
      let lo = -256e-9
      let hi = 256e-9
      let bad = 2
    end
  end
  if ok eq 0
    break
  end
  while (hi - lo) gt tol
    let mid = (lo + hi)/2
    alter ix dc = $&mid
    tran 0.2n 520n 0 1n
    let dmid = v(qa)[length(v(qa))-1] - v(qb)[length(v(qb))-1]
    let ntran = ntran + 1
    if dmid gt 0
      let hi = mid
    else
      let lo = mid
    end
  end
  let nbis = nbis + 1
  let ibal = (lo + hi)/2
  let rib[j] = ibal
  let rcode[j] = 128 + ibal/lsb
* ---- after the calibration: the slope and the planted offset ----
  if j eq 1
    let slope = (rib[0] - rib[1])/(2*dcal)
    let ibmid = (rib[0] + rib[1])/2
    if abs(slope) lt 1e-9
      echo "tracking: ERROR the balance current does not move with delvto on XNS3; no figure"
      let ok = 0
      break
    end
    let dvt = nsig*sigma_mm/abs(slope)
  end
  let j = j + 1
end

if ok eq 1
  let sigma_mm_na = sigma_mm*1e9
  let slope_na_mv = slope*1e-3*1e9
  let dvt_mv = dvt*1e3
  let planted_sigma = abs(rib[2] - rib[3])/2/sigma_mm
  let iref27 = riref[2]
  let irefm40 = riref[4]
  let iref85 = riref[6]
  let lsb27 = rlsb[2]*1e9
  let lsbm40 = rlsb[4]*1e9
  let lsb85 = rlsb[6]*1e9
  let b27p = rcode[2]
  let b27n = rcode[3]
  let bm40p = rcode[4]
  let bm40n = rcode[5]
  let b85p = rcode[6]
  let b85n = rcode[7]
  let dm40p = bm40p - b27p
  let dm40n = bm40n - b27n
  let d85p = b85p - b27p
  let d85n = b85n - b27n
  let dworst = abs(dm40p)
  if abs(dm40n) gt dworst
    let dworst = abs(dm40n)
  end
  if abs(d85p) gt dworst
    let dworst = abs(d85p)
  end
  if abs(d85n) gt dworst
    let dworst = abs(d85n)
  end
  let dcm40 = (dm40p + dm40n)/2
  let dc85 = (d85p + d85n)/2
  let dom40 = (dm40p - dm40n)/2
  let do85 = (d85p - d85n)/2
  let half27 = (b27p - b27n)/2
  let tem40 = dom40/half27*100
  let te85 = do85/half27*100
  echo "plant_xpi3 = $&plant"
  echo "sigma_mm_na = $&sigma_mm_na"
  echo "tracking_slope_na_mv = $&slope_na_mv"
  echo "tracking_dvt_mv = $&dvt_mv"
  echo "tracking_planted_sigma = $&planted_sigma"
  echo "iref_op_ua_27 = $&iref27"
  echo "iref_op_ua_m40 = $&irefm40"
  echo "iref_op_ua_85 = $&iref85"
  echo "lsb_na_27 = $&lsb27"
  echo "lsb_na_m40 = $&lsbm40"
  echo "lsb_na_85 = $&lsb85"
  echo "bal_code_m40_pos = $&bm40p"
  echo "bal_code_27_pos = $&b27p"
  echo "bal_code_85_pos = $&b85p"
  echo "bal_code_m40_neg = $&bm40n"
  echo "bal_code_27_neg = $&b27n"
  echo "bal_code_85_neg = $&b85n"
  echo "drift_m40_pos_lsb = $&dm40p"
  echo "drift_85_pos_lsb = $&d85p"
  echo "drift_m40_neg_lsb = $&dm40n"
  echo "drift_85_neg_lsb = $&d85n"
  echo "drift_common_m40_lsb = $&dcm40"
  echo "drift_common_85_lsb = $&dc85"
  echo "drift_offset_m40_lsb = $&dom40"
  echo "drift_offset_85_lsb = $&do85"
  echo "tracking_error_m40_pct = $&tem40"
  echo "tracking_error_85_pct = $&te85"
  echo "tracking_bisections = $&nbis"
  echo "tracking_transients = $&ntran"
  echo "tracking_widened = $&nwide"
  echo "drift_worst_lsb = $&dworst"
else
  echo "tracking: no figure printed (see the errors above)"
end
.endc
.end
