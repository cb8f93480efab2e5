* startup: reference start-up from the supply ramp (figure startup.t90_us)
*
* Simulates the schematic macro (ref, bias, dac, ring, latch, clkgen: transistors with junction
* areas and estimated wire loads; the ring and latch extracted from their layouts) with the clock held low, so the reference is
* loaded by bias, DAC and ring as in the macro (benches/startup_circuit.cir). vdd ramps linearly
* from 0 to {vdd} in 10 us from t = 0, with no operating point first (uic); the record ends at
* 100 us. Prints, by benches/t90_measure.ng, the end values of the ref branch, ibn and idac, their
* last 90 % crossings, and t90_us: the latest of those, or 1000 when one is dead.

.param tr=10u
Vdd vdd 0 PWL(0 0 {tr} {vdd})
.include benches/startup_circuit.cir
.save i(vibn) i(vidac) i(v.xref.vm1) v(vdd)

.control
tran 20n 100u uic
source benches/t90_measure.ng
.endc
.end
