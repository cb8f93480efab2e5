* Test input of tests/startup_t90.test (benches/t90_measure.ng, the figure t90_us).
* Stand-ins for the ref and bias cells, same ports, no transistors: each current the script reads is a
* PWL source, so its 90 % crossing is known (linear pieces; times in s, currents in A).
* Case late: ref reaches 0.9 uA only at 25.0 us (ramp 7 us to 27 us), ibn at 8.2 us, idac at 5.5 us:
* t90_us = 25.0, above the specification's 20 us.
.subckt ref vdd vss pb pc
* ref branch current, through the 0 V ammeter Vm1 that the script probes as i(v.xref.vm1)
Iref vdd d3 PWL(0 0 7u 0 27u 1u)
Vm1 d3 vss 0
* DC paths for the mirror gates (the stand-in bias does not use them)
Rpb pb vss 1meg
Rpc pc vss 1meg
.ends ref
.subckt bias vdd vss pb pc ibn ibp idac
* ibn sourced into the test deck's load, ibp and idac sunk from its loads
Iibn vdd ibn PWL(0 0 1u 0 9u 1u)
Iibp ibp vss PWL(0 0 1u 0 9u 1u)
Iidac idac vss PWL(0 0 1u 0 6u 0.5u)
.ends bias
