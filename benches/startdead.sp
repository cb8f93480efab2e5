* startdead: reference start-up from the dead state (figure startdead.t90_us)
* ----------------------------------------------------------------------------------------------
* startdead.sp: the loop held at zero current, then let go
* ----------------------------------------------------------------------------------------------
* Simulates the macro with the clock held low (benches/startup_circuit.cir): ring and latch
* extracted, the other blocks schematic. The supply is up; .ic holds every mirror and cascode
* gate of ref and bias at its off rail and the idac line at vdd, and the transient lets go at
* t = 0. Prints leg_dead_ua and, from benches/t90_measure.ng, the end values, crossings and t90_us.

Vdd vdd 0 {vdd}
.include benches/startup_circuit.cir

* With the loop dead, nodes of pA leakage float and the step control failed ("Timestep too small"
* with the leg cut at slow); 1 Tohm from every node to ground (1 pA at 1 V) holds them.
.option rshunt=1e12
.ic v(pb)={vdd} v(pc)={vdd} v(xref.vn)=0 v(xref.vc)=0 v(xbias.nb)=0 v(xbias.vk)=0 v(idac)={vdd}
.save i(vibn) i(vidac) i(v.xref.vm1) i(v.xref.vsu) v(vdd)

.control
tran 20n 100u
* the held state: the first point after letting go (the point at t = 0 carries no branch current)
let leg_dead_ua = i(v.xref.vsu)[1]*1e6
echo "leg_dead_ua = $&leg_dead_ua"
source benches/t90_measure.ng
.endc
.end
