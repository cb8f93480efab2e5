* trimstep: the trim DAC's largest actual code step against the ring's noise current, at 27 C
* ----------------------------------------------------------------------------------------------
* trimstep.sp: the DAC's carry steps at the held metastable point
* ----------------------------------------------------------------------------------------------
* Simulates the noise bench's circuit (benches/meta_circuit.cir: ring and latch extracted, ref,
* bias and DAC schematic) held at its metastable point, at the corner's process and supply and at
* 27 C (the rows set temp). Prints iref_op_ua, vm_spread_mv, sigma_27_na (an estimate from
* .noise, as the noise bench's sigma_i_na) and, from benches/trimstep_measure.ng, lsb_na,
* step_63_na, step_127_na, step_191_na, step_max_na, dnl_63_lsb, dnl_127_lsb, dnl_191_lsb,
* dnl_worst_lsb and step_over_sigma.

* circuit at the metastable point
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
* The hold stays on while the codes are stepped, so every code's operating point is the held ring's.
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
