* startup: reference start-up from the supply ramp (figure startup.t90_us)
* ----------------------------------------------------------------------------------------------
* startup.sp: the macro from a 10 us supply ramp
* ----------------------------------------------------------------------------------------------
* Simulates the macro with the clock held low (benches/startup_circuit.cir): ring and latch
* extracted, the other blocks schematic. vdd ramps from 0 in 10 us with no operating point first;
* benches/t90_measure.ng prints the end values, the crossings and t90_us.

.param tr=10u
Vdd vdd 0 PWL(0 0 {tr} {vdd})
.include benches/startup_circuit.cir
.save i(vibn) i(vidac) i(v.xref.vm1) v(vdd)

.control
tran 20n 100u uic
source benches/t90_measure.ng
.endc
.end
