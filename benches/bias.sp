* bias: the bias block's output currents on the macro's real loads (figure bias.ibias_ua)
*
* Simulates the schematic macro (ref, bias, dac, ring, latch, clkgen: transistors with junction
* areas and estimated wire loads, not extracted) with the clock held low (benches/
* startup_circuit.cir), from a supply ramp of 0 to {vdd} in 10 us; figures are means over 90 to
* 100 us of the transient.
* Prints ibias_ua (bias.ibn into the ring's NMOS master diode), ibp_ua, idac_ua, iref_ua (the ref
* branch), startup_leak_na (the start-up leg's current into the loop, R7) and margin = 1.386/ibias.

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
