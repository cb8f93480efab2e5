* trimstep: the trim DAC's largest actual code step against the ring's noise current, at 27 C
*
* A case from a second review of the plan: LSB <= sigma_noise/5 with DNL +1/2 LSB at the 127/128
* carry makes a step of 1.5 LSB, and a part balanced in its middle then reads 56 % ones. The project
* holds the largest actual step at the three major carries, DNL included, to at most sigma_noise/4.5
* at 27 C at every process corner (half a step then gives at most Phi(1/9) = 54.4 %).
*
* What it simulates: the same circuit as the noise bench (schematic ref, bias, dac, ring and latch,
* transistors with junction areas and estimated wire loads, not extracted; rel held high and clkb
* low by bench sources through 1 kohm; I_x a bench current source into tp), nominal (no
* mismatch unless run with samples), at the corner's process and supply but at 27 C whatever the corner's temperature (the
* configuration's row runs it with at = {temp = 27}).
*   sigma_27_na     the noise current at the metastable point, AN ESTIMATE from .noise, as the
*                   noise bench's sigma_i_na: the pi mode held at its metastable point
*                   (benches/meta_hold.ng), output noise of the pi-mode sum S over the mode's band
*                   (benches/meta_band.ng) over the DC gain from I_x to S
*   lsb_na          (I_dac(255) - I_dac(0))/255, I_dac = I(tp) - I(tn) through 0 V ammeters, each
*                   code an operating point with the pins at that code
*   step_63_na, step_127_na, step_191_na   I_dac(c+1) - I_dac(c) at the three major carries
*   step_max_na     the largest |step| of the three (a reversed step counts by its size)
*   dnl_63_lsb, dnl_127_lsb, dnl_191_lsb, dnl_worst_lsb   step/LSB - 1 at each carry, and the
*                   largest |DNL| (a project row holds it over 20 mismatch draws at tt)
*   step_over_sigma figure trimstep.step_over_sigma: step_max_na / sigma_27_na (a project row
*                   holds it to at most 1/4.5 = 0.2222 at every corner)
* The figures after the DAC currents come from benches/trimstep_measure.ng.
* The operating point is checked as in the noise bench (reference current >= 0.5 uA, hold current
* near zero, the eight nodes together within 25 mV, positive DC gain); no figure otherwise. The hold
* stays on while the codes are stepped, so every code's operating point is the held ring's. The
* steps at codes other than the three carries are not measured here (dacchar sweeps all 256 codes).

* the circuit: ref, bias, dac, ring and latch at the metastable point (see the file's header)
.include benches/meta_circuit.cir

.control
let ok = 1
let iref_op_ua = 0
let vn_spread_mv = 0
let dc_gain = 0
let sigma_27_na = 0
let va = 0
let vb = 0
let ia = 0
let ib = 0
let vm = 0
let hold_na = 0
let g0 = 0
let ga = 0
let gb = 0
let fa = 0
let fb = 0
let fc = 0
let nf = 0
let fband = 0
let ptot = 0
let pband = 0
let plow = 0
let vddv = 0
let cc = 0
let kb = 0
let bitv = 0
let codes = vector(8)
let codes[0] = 0
let codes[1] = 63
let codes[2] = 64
let codes[3] = 127
let codes[4] = 128
let codes[5] = 191
let codes[6] = 192
let codes[7] = 255
let idc = vector(8)
let k = 0

op
let iref_op_ua = i(v.xref.vm1)*1e6
echo "iref_op_ua = $&iref_op_ua"
if iref_op_ua lt 0.5
  echo "trimstep: ERROR the reference is below 0.5 uA at the operating point; no figure"
  let ok = 0
end
let vddv = v(vdd)
source benches/meta_hold.ng
let vn = vector(8)
let vn[0] = v(xring.n0)
let vn[1] = v(xring.n1)
let vn[2] = v(xring.n2)
let vn[3] = v(xring.n3)
let vn[4] = v(qb)
let vn[5] = v(qa)
let vn[6] = v(xring.n6)
let vn[7] = v(xring.n7)
let vn_spread_mv = (vecmax(vn) - vecmin(vn))*1e3
echo "vm_spread_mv = $&vn_spread_mv"
if vn_spread_mv gt 25
  echo "trimstep: ERROR the eight ring nodes do not sit together (spread above 25 mV); no figure"
  let ok = 0
end

source benches/meta_band.ng
if ok eq 1
  let sigma_27_na = sqrt(pband)/dc_gain*1e9
end
echo "sigma_27_na = $&sigma_27_na"

* ---- the DAC's currents at the eight codes (operating points) ----
let k = 0
while k lt 8
  let cc = codes[k]
  let kb = 0
  while kb lt 8
    let bitv = vddv*(floor(cc/(2^kb)) - 2*floor(cc/(2^(kb+1))))
    if kb eq 0
      alter vc0 dc = $&bitv
    end
    if kb eq 1
      alter vc1 dc = $&bitv
    end
    if kb eq 2
      alter vc2 dc = $&bitv
    end
    if kb eq 3
      alter vc3 dc = $&bitv
    end
    if kb eq 4
      alter vc4 dc = $&bitv
    end
    if kb eq 5
      alter vc5 dc = $&bitv
    end
    if kb eq 6
      alter vc6 dc = $&bitv
    end
    if kb eq 7
      alter vc7 dc = $&bitv
    end
    let kb = kb + 1
  end
  op
  let idc[k] = i(vatp) - i(vatn)
  let k = k + 1
end
let ts_idc = idc
let ts_sigma_na = sigma_27_na
let ts_ok = ok
let ts_ref_ok = iref_op_ua ge 0.5
source benches/trimstep_measure.ng
.endc
.end
