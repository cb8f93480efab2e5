* noise: the ring's noise current at its metastable point, as an input-referred tilt current
*
* What it simulates: the schematic blocks ref, bias, dac, ring and latch (transistors with junction
* areas and estimated wire loads, not extracted), wired as in the macro, at one corner, nominal (run
* it without --samples). The DAC's code pins are held at code 128 through 1 kohm; the ring is
* released: rel is held high by a bench source through 1 kohm (no clkgen); the latch, the load of
* qa and qb, precharges (clkb held low through 1 kohm), as it stands during a release. I_x is a bench
* current source into tp (same sign as the DAC's tp, ac 1), never part of the macro. S is a bench
* behavioural source (noiseless, draws no current): the pi-mode sum
*   S = sum_k (-1)^k v(n_k)/8 = (n0 - n1 + n2 - n3 + qb - qa + n6 - n7)/8   (qb = n4, qa = n5).
*
* The operating point: .nodeset puts all eight ring nodes at one value, 0.55*vdd (the metastable
* point V_M is 0.548*vdd at tt). On this kit the first Newton pass of the operating point does not
* converge (ngspice says "Starting dynamic gmin stepping"), and gmin stepping finds the point: it
* lands on the same V_M from any common nodeset value between 0.3 and 0.9 V at tt, slow and fast,
* and at tt even from a decided pattern. So the nodeset alone shows nothing; the bench prints the
* eight node voltages and checks that they sit together: the spread (largest minus smallest) at
* most 25 mV, and |S| at most 1 mV. Stages 0 and 1 run on their own master diodes (tp, tn) at a few %
* more current than stages 2-7, which leaves a small period-4 pattern on the nodes (k and k+4
* alike, not the pi mode: 1-8 mV at tt, slow and fast, 13 mV on the ff process at 27 C); a decided or half-decided ring spreads by
* hundreds of mV. It also checks that the pi mode regenerates there: the DC gain from I_x to S
* must be positive, i.e. the balance point moves away from the state that the tilt decides
* (current into tp decides 1, qa high and qb low, which is S negative).
*
* Figures printed:
*   iref_op_ua        ref branch current at the operating point; no figure below 0.5 uA
*   vm_*_mv           the eight ring node voltages; vm_spread_mv; s_op_uv (S at the operating point)
*   nsK_margin_mv     V_DS - V_DSsat of the NMOS starver XNSK (K = 0..7) at the metastable point;
*   ns_margin_min_mv  the smallest of them (design review R10: > 0 at every corner)
*   psK_vsd_mv        V_SD of the PMOS starver XPSK, information: it sits in triode by design (the
*                     PMOS side is twice as strong as the NMOS side); ps_vsdsat_mv is XPS0's V_SDsat
*   dc_gain_kohm      DC small-signal gain from I_x to S (a 1 Hz ac analysis), in V/A over 1e3
*   onoise_uv         output noise of S integrated from 1 Hz to 100 GHz (rms)
*   sigma_i_na        the noise current, AN ESTIMATE from .noise: onoise / |DC gain|, in nA.
*                     It treats the regenerating pi mode as a linear filter at the metastable point
*                     (the same integral as a stable pole of the same rate); no transient noise is
*                     simulated anywhere in this design.
*   lowf_share_pct    share of the integrated output noise power below 1 MHz (flicker; information)
*   hf_share_pct      share above 10 GHz (information): there the spectrum is the PSP induced gate
*                     noise of the switches, which rises with f and keeps the integral creeping up,
*                     so the band is cut at 100 GHz
*   rn_ref_r1_nv, rn_ref_rc_nv, rn_bias_r2_nv   output noise (rms, 1 Hz to 100 GHz) of the rppd
*                     resistors of ref and bias; each must be above zero, or the run gives no
*                     figure (the kit's rppd is an OSDI model, and a model that makes no noise would
*                     pass silently)
* What it does not do: no mismatch (sigma_mm comes from the balance bench over samples); no
* transient noise; the ring and latch are schematic until they are drawn. The noise analysis runs
* on the Sparse solver (KLU breaks .noise).

* the circuit: ref, bias, dac, ring and latch at the metastable point (see the file's header)
.include benches/meta_circuit.cir

.control
* control variables live in the const plot (declared before the first analysis)
let ok = 1
let iref_op_ua = 0
let vmax = 0
let vmin = 0
let vm_spread_mv = 0
let s_op_uv = 0
let mg = 0
let ns_margin_min_mv = 1e9
let dc_gain = 0
let dc_gain_kohm = 0
let onoise_v = 0
let onoise_uv = 0
let sigma_i_na = 0
let ptot = 0
let plow = 0
let phigh = 0
let lowf_share_pct = 0
let hf_share_pct = 0
let rn1 = 0
let rn2 = 0
let rn3 = 0
let kk = 0
let nf = 0

* ---- operating point ----
op
let iref_op_ua = i(v.xref.vm1)*1e6
echo "iref_op_ua = $&iref_op_ua"
if iref_op_ua lt 0.5
  echo "noise: ERROR the reference is below 0.5 uA at the operating point; no figure"
  let ok = 0
end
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
let vmax = vecmax(vn)
let vmin = vecmin(vn)
let vm_spread_mv = (vmax - vmin)*1e3
let s_op_uv = v(s)*1e6
echo "vm_spread_mv = $&vm_spread_mv"
echo "s_op_uv = $&s_op_uv"
if vm_spread_mv gt 25
  echo "noise: ERROR the eight ring nodes do not sit together (spread above 25 mV): not the metastable point; no figure"
  let ok = 0
end
if abs(s_op_uv) gt 1000
  echo "noise: ERROR the pi-mode sum is above 1 mV at the operating point: not the metastable point; no figure"
  let ok = 0
end

* ---- starvers at the metastable point (PSP: [vds] and [vdss] are in the device's own sense,
* ---- so for the PMOS they are V_SD and V_SDsat) ----
let mg = (@n.xring.xns0.nsg13_lv_nmos[vds] - @n.xring.xns0.nsg13_lv_nmos[vdss])*1e3
echo "ns0_margin_mv = $&mg"
if mg lt ns_margin_min_mv
  let ns_margin_min_mv = mg
end
let mg = (@n.xring.xns1.nsg13_lv_nmos[vds] - @n.xring.xns1.nsg13_lv_nmos[vdss])*1e3
echo "ns1_margin_mv = $&mg"
if mg lt ns_margin_min_mv
  let ns_margin_min_mv = mg
end
let mg = (@n.xring.xns2.nsg13_lv_nmos[vds] - @n.xring.xns2.nsg13_lv_nmos[vdss])*1e3
echo "ns2_margin_mv = $&mg"
if mg lt ns_margin_min_mv
  let ns_margin_min_mv = mg
end
let mg = (@n.xring.xns3.nsg13_lv_nmos[vds] - @n.xring.xns3.nsg13_lv_nmos[vdss])*1e3
echo "ns3_margin_mv = $&mg"
if mg lt ns_margin_min_mv
  let ns_margin_min_mv = mg
end
let mg = (@n.xring.xns4.nsg13_lv_nmos[vds] - @n.xring.xns4.nsg13_lv_nmos[vdss])*1e3
echo "ns4_margin_mv = $&mg"
if mg lt ns_margin_min_mv
  let ns_margin_min_mv = mg
end
let mg = (@n.xring.xns5.nsg13_lv_nmos[vds] - @n.xring.xns5.nsg13_lv_nmos[vdss])*1e3
echo "ns5_margin_mv = $&mg"
if mg lt ns_margin_min_mv
  let ns_margin_min_mv = mg
end
let mg = (@n.xring.xns6.nsg13_lv_nmos[vds] - @n.xring.xns6.nsg13_lv_nmos[vdss])*1e3
echo "ns6_margin_mv = $&mg"
if mg lt ns_margin_min_mv
  let ns_margin_min_mv = mg
end
let mg = (@n.xring.xns7.nsg13_lv_nmos[vds] - @n.xring.xns7.nsg13_lv_nmos[vdss])*1e3
echo "ns7_margin_mv = $&mg"
if mg lt ns_margin_min_mv
  let ns_margin_min_mv = mg
end
let mg = @n.xring.xps0.nsg13_lv_pmos[vds]*1e3
echo "ps0_vsd_mv = $&mg"
let mg = @n.xring.xps1.nsg13_lv_pmos[vds]*1e3
echo "ps1_vsd_mv = $&mg"
let mg = @n.xring.xps2.nsg13_lv_pmos[vds]*1e3
echo "ps2_vsd_mv = $&mg"
let mg = @n.xring.xps3.nsg13_lv_pmos[vds]*1e3
echo "ps3_vsd_mv = $&mg"
let mg = @n.xring.xps4.nsg13_lv_pmos[vds]*1e3
echo "ps4_vsd_mv = $&mg"
let mg = @n.xring.xps5.nsg13_lv_pmos[vds]*1e3
echo "ps5_vsd_mv = $&mg"
let mg = @n.xring.xps6.nsg13_lv_pmos[vds]*1e3
echo "ps6_vsd_mv = $&mg"
let mg = @n.xring.xps7.nsg13_lv_pmos[vds]*1e3
echo "ps7_vsd_mv = $&mg"
let mg = @n.xring.xps0.nsg13_lv_pmos[vdss]*1e3
echo "ps_vsdsat_mv = $&mg"

* ---- DC gain from I_x to S (1 Hz) ----
ac lin 1 1 1
let dc_gain = real(v(s))
if dc_gain le 0
  echo "noise: ERROR the DC gain from I_x to S is not positive: the pi mode does not regenerate here; no figure"
  let ok = 0
end

* ---- output noise of S, input I_x ----
noise v(s) ix dec 20 1 100G 1
setplot noise2
let onoise_v = onoise_total
let rn1 = "onoise_total_n.xref.xr1.nr1 "
let rn2 = "onoise_total_n.xref.xrc.nr1 "
let rn3 = "onoise_total_n.xbias.xr2.nr1 "
setplot noise1
let nf = length(frequency)
let pw = onoise_spectrum*onoise_spectrum
let ipw = integ(pw)
let ptot = ipw[nf-1]
let kk = 0
while kk lt nf
  if frequency[kk] le 1e6
    let plow = ipw[kk]
  end
  if frequency[kk] le 1e10
    let phigh = ipw[kk]
  end
  let kk = kk + 1
end
if ptot le 0
  echo "noise: ERROR the integrated output noise is not positive; no figure"
  let ok = 0
else
  let lowf_share_pct = 100*plow/ptot
  let hf_share_pct = 100*(ptot - phigh)/ptot
end
let rn1 = rn1*1e9
let rn2 = rn2*1e9
let rn3 = rn3*1e9
echo "rn_ref_r1_nv = $&rn1"
echo "rn_ref_rc_nv = $&rn2"
echo "rn_bias_r2_nv = $&rn3"
if rn1 le 0
  echo "noise: ERROR the rppd resistor xref.xr1 makes no noise; no figure"
  let ok = 0
end
if rn2 le 0
  echo "noise: ERROR the rppd resistor xref.xrc makes no noise; no figure"
  let ok = 0
end
if rn3 le 0
  echo "noise: ERROR the rppd resistor xbias.xr2 makes no noise; no figure"
  let ok = 0
end
echo "lowf_share_pct = $&lowf_share_pct"
echo "hf_share_pct = $&hf_share_pct"

if ok eq 1
  let onoise_uv = onoise_v*1e6
  let dc_gain_kohm = dc_gain/1e3
  let sigma_i_na = onoise_v/abs(dc_gain)*1e9
  echo "ns_margin_min_mv = $&ns_margin_min_mv"
  echo "dc_gain_kohm = $&dc_gain_kohm"
  echo "onoise_uv = $&onoise_uv"
  echo "sigma_i_na = $&sigma_i_na"
else
  echo "noise: no figure printed (see the errors above)"
end
.endc
.end
