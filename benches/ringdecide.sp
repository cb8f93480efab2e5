* ringdecide: decision time of the ring alone at one LSB from its balance
* ----------------------------------------------------------------------------------------------
* ringdecide.sp: the extracted ring alone, the latch as its load
* ----------------------------------------------------------------------------------------------
* Simulates the ring extracted from its layout (signoff/ring.toml) with the schematic latch on qa
* and qb. Bench currents feed ibn and ibp at the corner's ibias and tp and tn at 63.75 LSB each
* (the DAC at mid-code). Prints ibal_na, t_plus_ns, t_minus_ns and t_decide_ns.

.include cells/latch.spice

* Every operating point of the drawn ring converges with this shunt (10 pA per volt on every
* node, alike on every ring node); without it one at ss, -40 C fell back to a transient operating
* point that failed.
.option rshunt=1e11

Vdd vdd 0 {vdd}

* ---- bias as the bias block and the DAC at mid-code feed it ----
Iibn vdd ibn {ibias}
Iibp ibp 0 {ibias}
Itp vdd tp {63.75*lsb}
Itn vdd tn {63.75*lsb}
Ix vdd tp 0

* the corner's LSB, read by the control block as a voltage
Vlsb lsbv 0 {lsb}
Rlsb lsbv 0 1meg

* ---- release through 1 kohm, 1 ns edges: from 25 ns; the transients end at 525 ns, 500 ns on ----
Vrel rels 0 pulse(0 {vdd} 25n 1n 1n 520n 2u)
Rrel rels rel 1k
Vclkb clkbs 0 0
Rclkb clkbs clkb 1k

XRING vdd 0 rel ibn ibp tp tn qa qb ring
XLATCH vdd 0 clkb qa qb bit latch
.nodeset v(xlatch.outm)=0 v(xlatch.outp)={vdd}
Cbit bit 0 2f

.control
let lsb = 0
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
let hv = 0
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

* ---- balance ----
op
let hv = v(vdd)/2
let lsb = v(lsbv)
if lsb le 0
  echo "ringdecide: ERROR the corner's LSB is not positive; no figure"
  let ok = 0
end
set bis_tend = 525n
set bis_name = ringdecide
source benches/bisect_ix.ng
if ok eq 1
  echo "ibal_na = $&ibal_na"
end

* ---- decision time at balance + 1 LSB and balance - 1 LSB ----
while (pass lt 2) & (ok eq 1)
  let ixr = ibal + sgn*lsb
  alter ix dc = $&ixr
  tran 0.2n 525n 0 1n
  let iv = vector(length(time))
  let relb = v(rel) lt hv
  let trel = time[vecmax(relb*iv)]
  let ad = abs(v(qa) - v(qb))
  let below = ad lt hv
  let lastb = vecmax(below*iv)
  if ad[length(ad)-1] lt hv
    let tset = 1000e-9
    echo "ringdecide: undecided at the end of the release (I_x = balance + $&sgn LSB)"
  else
    let tset = time[lastb+1] - trel
  end
  if sgn gt 0
    let tplus = tset*1e9
  else
    let tminus = tset*1e9
  end
  if tset gt tdec
    let tdec = tset
  end
  let sgn = -1
  let pass = pass + 1
end

if ok eq 1
  echo "t_plus_ns = $&tplus"
  echo "t_minus_ns = $&tminus"
  let tdec_ns = tdec*1e9
  echo "t_decide_ns = $&tdec_ns"
else
  echo "ringdecide: no figure printed (see the errors above)"
end
.endc
.end
