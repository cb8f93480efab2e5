* bias bench: ref + bias, each output into a bench-local stand-in for its next stage's master diode.
* What it simulates: the schematic blocks ref and bias (transistors with junction areas and
* estimated wire loads, not extracted); their next stages are bench stand-ins (MOS diodes).
* Prints ibias_ua (figure bias.ibias_ua): the current out of bias.ibn into the ring's NMOS master diode,
* through a 0 V ammeter, mean over 90-100 us of a 100 us transient that starts with vdd ramping
* 0 -> {vdd} in 10 us (its start is the operating point at vdd = 0, all currents zero).  Also
* prints ibp_ua, idac_ua, the ref branch current, the start-up leg's current into the loop (R7,
* startup_leak_na, mean 90-100 us) and margin = 1.386/ibias.
.param tr=10u
Vdd vdd 0 PWL(0 0 {tr} {vdd})
Xref vdd 0 pb pc ref
Xbias vdd 0 pb pc ibn ibp idac bias
* Loads stand for the next stages' master diodes (integration switches them to cells/ring, cells/dac):
* the ring's NMOS-starver master diode (ibn in), its PMOS-starver master diode (ibp out), the DAC's
* PMOS master diode (idac out).
Vibn ibn ibn_l 0
XLn ibn_l ibn_l 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vibp ibp_l ibp 0
XLp ibp_l ibp_l vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vidac idac_l idac 0
XLd idac_l idac_l vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.save i(Vibn) i(Vibp) i(Vidac) i(v.xref.vm1) i(v.xref.vsu) v(vdd)
.control
set num_threads=1
tran 20n 100u
meas tran ibn_avg avg i(Vibn) from=90u to=100u
meas tran ibp_avg avg i(Vibp) from=90u to=100u
meas tran idac_avg avg i(Vidac) from=90u to=100u
meas tran iref_avg avg i(v.xref.vm1) from=90u to=100u
meas tran isu_avg avg i(v.xref.vsu) from=90u to=100u
let ibias_ua = ibn_avg*1e6
let ibp_ua = ibp_avg*1e6
let idac_ua = idac_avg*1e6
let iref_ua = iref_avg*1e6
let startup_leak_na = isu_avg*1e9
let margin = 1.386/ibias_ua
echo "ibias_ua = $&ibias_ua"
echo "ibp_ua = $&ibp_ua"
echo "idac_ua = $&idac_ua"
echo "iref_ua = $&iref_ua"
echo "startup_leak_na = $&startup_leak_na"
echo "margin = $&margin"
.endc
.end
