* startup bench (figure startup.t90_us, R4, R9): ref + bias + their loads; vdd ramps linearly
* What it simulates: the schematic blocks ref and bias (transistors with junction areas and
* estimated wire loads, not extracted); their next stages are bench stand-ins (MOS diodes).
* 0 -> {vdd} in 10 us from t = 0 (PWL), transient to 100 us, no .op start (uic).
* For each of the ref branch current (ammeter Vm1 in ref), ibn and idac: the LAST upward crossing of
* 90 % of its value at 100 us (ngspice meas ... rise=last).  t90_us = the latest of the three, or 1000
* when any of the three values at 100 us is below half its typical value.  Typical values (tt,
* hard-coded here): ref branch 1.00 uA, ibn 1.00 uA, idac 0.50 uA.
* Prints t90_us, and each signal's crossing time (t_ref_us, t_ibn_us, t_idac_us) and value at 100 us.
.param tr=10u
Vdd vdd 0 PWL(0 0 {tr} {vdd})
Xref vdd 0 pb pc ref
Xbias vdd 0 pb pc ibn ibp idac bias
* Loads stand for the next stages' master diodes (ring NMOS / ring PMOS / DAC PMOS); the integration
* switches them to the real cells.
Vibn ibn ibn_l 0
XLn ibn_l ibn_l 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vibp ibp_l ibp 0
XLp ibp_l ibp_l vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vidac idac_l idac 0
XLd idac_l idac_l vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.save i(Vibn) i(Vidac) i(v.xref.vm1) v(vdd)
.control
set num_threads=1
tran 20n 100u uic
let typ_ref = 1.00e-6
let typ_ibn = 1.00e-6
let typ_idac = 0.50e-6
meas tran e_ref find i(v.xref.vm1) at=100u
meas tran e_ibn find i(Vibn) at=100u
meas tran e_idac find i(Vidac) at=100u
let ref_end_ua = e_ref*1e6
let ibn_end_ua = e_ibn*1e6
let idac_end_ua = e_idac*1e6
echo "ref_end_ua = $&ref_end_ua"
echo "ibn_end_ua = $&ibn_end_ua"
echo "idac_end_ua = $&idac_end_ua"
let dead = (e_ref lt 0.5*typ_ref) + (e_ibn lt 0.5*typ_ibn) + (e_idac lt 0.5*typ_idac)
if dead gt 0
  echo "dead: a value at 100 us is below half its typical value"
  let t90_us = 1000
else
  let th_ref = 0.9*e_ref
  let th_ibn = 0.9*e_ibn
  let th_idac = 0.9*e_idac
  meas tran c_ref when i(v.xref.vm1)=$&th_ref rise=last
  meas tran c_ibn when i(Vibn)=$&th_ibn rise=last
  meas tran c_idac when i(Vidac)=$&th_idac rise=last
  let t_ref_us = c_ref*1e6
  let t_ibn_us = c_ibn*1e6
  let t_idac_us = c_idac*1e6
  echo "t_ref_us = $&t_ref_us"
  echo "t_ibn_us = $&t_ibn_us"
  echo "t_idac_us = $&t_idac_us"
  let t90_us = t_ref_us
  if t_ibn_us gt t90_us
    let t90_us = t_ibn_us
  end
  if t_idac_us gt t90_us
    let t90_us = t_idac_us
  end
end
echo "t90_us = $&t90_us"
.endc
.end
