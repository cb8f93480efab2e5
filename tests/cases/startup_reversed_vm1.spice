* Test input of tests/test_startup_t90.py (the start-up figure startup.t90_us of benches/startup.sp).
* Stand-ins for the ref and bias cells, same ports, no transistors: each current the bench measures is a
* PWL source, so its 90 % crossing is known (linear pieces; times in s, currents in A).
* Case reversed_vm1: the ammeter Vm1 turned round, so the bench reads the ref branch as -1 uA; a
* negative current is no start-up: t90_us = 1000.
.subckt ref vdd vss pb pc
* ref branch current, through the 0 V ammeter Vm1 that the bench probes as i(v.xref.vm1)
Iref vdd d3 PWL(0 0 2u 0 12u 1u)
Vm1 vss d3 0
* DC paths for the mirror gates (the stand-in bias does not use them)
Rpb pb vss 1meg
Rpc pc vss 1meg
.ends ref
.subckt bias vdd vss pb pc ibn ibp idac
* ibn sourced into the bench's NMOS load, ibp and idac sunk from its PMOS loads
Iibn vdd ibn PWL(0 0 1u 0 9u 1u)
Iibp ibp vss PWL(0 0 1u 0 9u 1u)
Iidac idac vss PWL(0 0 1u 0 6u 0.5u)
.ends bias
