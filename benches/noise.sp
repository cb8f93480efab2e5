* noise: the ring's noise current at its metastable point, and the margins there
* ----------------------------------------------------------------------------------------------
* noise.sp: metastable point by the opened loop, noise over the mode's band
* ----------------------------------------------------------------------------------------------
* Simulates the schematic ref, bias, dac, ring and latch (junction areas, estimated wire loads; the ring and latch extracted from their layouts),
* nominal, DAC at code 128, rel held high and clkb low by bench sources (benches/meta_circuit.cir).
* The metastable point: a current into n7 that follows the pi-mode sum S at DC holds the pi mode
* (the loop opened at one node for that mode alone), and its reference is moved by secant steps
* until the hold current is zero; the hold acts at DC only, so .ac and .noise see the free ring. S is the pi-mode sum, I_x the input. The noise current is an estimate from .noise:
* the output noise of S over the regenerating mode's band (1 Hz to ten times the frequency where
* the gain from a current into n0 to S falls 3 dB), over |S/I_x| at 1 Hz.
* Prints: iref_op_ua, temp_c, vdd_v, vm_*_mv, vm_spread_mv, hold_na, s_op_uv, dc_gain_kohm,
* f_corner_mhz, sigma_i_na (the band's), sigma_full_na (1 Hz to 100 GHz), beyond_share_pct,
* lowf_share_pct, the rppd noise at S (rn_*_nv), nsK_margin_mv and ns_margin_min_mv (NMOS starver
* V_DS - V_DSsat), ibp_margin_min_mv (the bias block's ibp sink and cascode). No figure when the
* reference is below 0.5 uA, the hold current is above 0.05 nA, the nodes spread by more than
* 25 mV or the gain is not positive.

.include benches/meta_circuit.cir

.control
set num_threads=1
shell tclsh $ROOT/benches/devices.tcl cells.spice ring $ROOT/cells/ring.spice devices_ring.ng xns0 xns1 xns2 xns3 xns4 xns5 xns6 xns7
source devices_ring.ng
let ok = 1
let iref_op_ua = 0
let temp_c = 0
let vdd_v = 0
let va = 0
let vb = 0
let ia = 0
let ib = 0
let vm = 0
let im = 0
let k = 0
let hold_na = 0
let vm_spread_mv = 0
let s_op_uv = 0
let mg = 0
let ns_margin_min_mv = 1e9
let ibp_margin_min_mv = 1e9
let dc_gain = 0
let dc_gain_kohm = 0
let fc = 0
let f_corner_mhz = 0
let fband = 0
let nf = 0
let ptot = 0
let pband = 0
let plow = 0
let sigma_i_na = 0
let sigma_full_na = 0
let beyond_share_pct = 0
let lowf_share_pct = 0
let rn1 = 0
let rn2 = 0
let rn3 = 0
let pr = 0
let fa = 0
let fb = 0
let g0 = 0
let ga = 0
let gb = 0

* reference
op
let iref_op_ua = i(v.xref.vm1)*1e6
let temp_c = v(ntemp)
let vdd_v = v(vdd)
echo "iref_op_ua = $&iref_op_ua"
echo "temp_c = $&temp_c"
echo "vdd_v = $&vdd_v"
if iref_op_ua lt 0.5
  echo "noise: ERROR the reference is below 0.5 uA at the operating point; no figure"
  let ok = 0
end

source benches/meta_hold.ng

* the point
if ok eq 1
  let vn = vector(8)
  let vn[0] = v(xring.n0)
  let vn[1] = v(xring.n1)
  let vn[2] = v(xring.n2)
  let vn[3] = v(xring.n3)
  let vn[4] = v(qb)
  let vn[5] = v(qa)
  let vn[6] = v(xring.n6)
  let vn[7] = v(xring.n7)
  let vm_n0_mv = vn[0]*1e3
  let vm_n1_mv = vn[1]*1e3
  let vm_n2_mv = vn[2]*1e3
  let vm_n3_mv = vn[3]*1e3
  let vm_qb_mv = vn[4]*1e3
  let vm_qa_mv = vn[5]*1e3
  let vm_n6_mv = vn[6]*1e3
  let vm_n7_mv = vn[7]*1e3
  echo "vm_n0_mv = $&vm_n0_mv"
  echo "vm_n1_mv = $&vm_n1_mv"
  echo "vm_n2_mv = $&vm_n2_mv"
  echo "vm_n3_mv = $&vm_n3_mv"
  echo "vm_qb_mv = $&vm_qb_mv"
  echo "vm_qa_mv = $&vm_qa_mv"
  echo "vm_n6_mv = $&vm_n6_mv"
  echo "vm_n7_mv = $&vm_n7_mv"
  let vm_spread_mv = (vecmax(vn) - vecmin(vn))*1e3
  let s_op_uv = v(s)*1e6
  echo "vm_spread_mv = $&vm_spread_mv"
  echo "s_op_uv = $&s_op_uv"
  if vm_spread_mv gt 25
    echo "noise: ERROR the eight ring nodes spread by more than 25 mV: not the metastable point; no figure"
    let ok = 0
  end

* starver margins ([vds], [vdss] in the device's own sense)
  foreach st $dev_xns0 $dev_xns1 $dev_xns2 $dev_xns3 $dev_xns4 $dev_xns5 $dev_xns6 $dev_xns7
    set dv = n.xring.{$st}.nsg13_lv_nmos
    let mg = (abs(@{$dv}[vds]) - @{$dv}[vdss])*1e3
    echo "ns_{$st}_margin_mv = $&mg"
    if mg lt ns_margin_min_mv
      let ns_margin_min_mv = mg
    end
  end
  foreach dev xno
    set dv = n.xbias.{$dev}.nsg13_lv_nmos
    let mg = (@{$dv}[vds] - @{$dv}[vdss])*1e3
    echo "ibp_{$dev}_margin_mv = $&mg"
    if mg lt ibp_margin_min_mv
      let ibp_margin_min_mv = mg
    end
  end
end

source benches/meta_band.ng

* noise of the reference's and bias's resistors: the totals of meta_band.ng's noise run
if ok eq 1
  setplot next
  let rn1 = "onoise_total_n.xref.xr1.nr1 "*1e9
  let rn2 = "onoise_total_n.xref.xrc.nr1 "*1e9
  let rn3 = "onoise_total_n.xbias.xr2.nr1 "*1e9
  echo "rn_ref_r1_nv = $&rn1"
  echo "rn_ref_rc_nv = $&rn2"
  echo "rn_bias_r2_nv = $&rn3"
  if (rn1 le 0) or (rn2 le 0) or (rn3 le 0)
    echo "noise: ERROR an rppd resistor of ref or bias makes no noise; no figure"
    let ok = 0
  end
end

if ok eq 1
  let dc_gain_kohm = dc_gain/1e3
  let f_corner_mhz = fc/1e6
  let sigma_i_na = sqrt(pband)/dc_gain*1e9
  let sigma_full_na = sqrt(ptot)/dc_gain*1e9
  let beyond_share_pct = 100*(ptot - pband)/ptot
  let lowf_share_pct = 100*plow/ptot
  echo "ns_margin_min_mv = $&ns_margin_min_mv"
  echo "ibp_margin_min_mv = $&ibp_margin_min_mv"
  echo "dc_gain_kohm = $&dc_gain_kohm"
  echo "f_corner_mhz = $&f_corner_mhz"
  echo "lowf_share_pct = $&lowf_share_pct"
  echo "beyond_share_pct = $&beyond_share_pct"
  echo "sigma_full_na = $&sigma_full_na"
  echo "sigma_i_na = $&sigma_i_na"
else
  echo "noise: no figure printed (see the errors above)"
end
.endc
.end
