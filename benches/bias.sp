* bias: the bias block's output currents on the macro's real loads (figure bias.ibias_ua)
* ----------------------------------------------------------------------------------------------
* bias.sp: bias block outputs on the macro's loads
* ----------------------------------------------------------------------------------------------
* Simulates the macro with the clock held low (benches/startup_circuit.cir): ring and latch
* extracted, the other blocks schematic. Prints, as means over 90-100 us after a 10 us supply
* ramp, ibias_ua, ibp_ua, idac_ua, iref_ua, startup_leak_na and margin (1.386/ibias_ua).

.param tr=10u
Vdd vdd 0 PWL(0 0 {tr} {vdd})
.include benches/startup_circuit.cir
.save i(vibn) i(vibp) i(vidac) i(v.xref.vm1) i(v.xref.vsu) v(vdd)

.control
tran 20n 100u
meas tran ibn_avg avg i(vibn) from=90u to=100u
meas tran ibp_avg avg i(vibp) from=90u to=100u
meas tran idac_avg avg i(vidac) from=90u to=100u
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
