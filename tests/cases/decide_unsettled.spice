* Test input of tests/decide.test (benches/decide_measure.ng). No transistors: rel, qa and qb are PWL
* sources (times in s, volts), vdd/2 = 0.6 V; rel crosses 0.6 V at 20.5 ns.
* Case unsettled: qa and qb stay together at 0.8 V after the release: undecided, 1000 ns.
Vrel rel 0 PWL(0 0 20n 0 21n 1.2)
Vqa qa 0 PWL(0 1.2 21n 1.2 25n 0.8)
Vqb qb 0 PWL(0 1.2 21n 1.2 25n 0.8)
