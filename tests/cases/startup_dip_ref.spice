* Test input of tests/startup_t90.test (benches/t90_measure.ng, the figure t90_us).
* Stand-ins for the ref and bias cells, same ports, no transistors: each current the script reads is a
* PWL source, so its 90 % crossing is known (linear pieces; times in s, currents in A).
* Case dip_ref: ref overshoots to 1.2 uA (first crossing of 0.9 uA at 4.75 us), dips to 0.5 uA from
* 10 us to 11 us and settles at 1.0 uA, crossing 0.9 uA again at 15.0 us; ibn 8.2 us, idac 5.5 us:
* the last crossing counts, t90_us = 15.0.
.subckt ref vdd vss pb pc
* ref branch current, through the 0 V ammeter Vm1 that the script probes as i(v.xref.vm1)
Iref vdd d3 PWL(0 0 1u 0 6u 1.2u 8u 1.2u 10u 0.5u 11u 0.5u 16u 1u)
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
