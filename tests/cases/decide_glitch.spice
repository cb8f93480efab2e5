* Test input of tests/decide.test (benches/decide_measure.ng). No transistors: rel, qa and qb are PWL
* sources (times in s, volts), vdd/2 = 0.6 V; rel crosses 0.6 V at 20.5 ns.
* Case glitch: |v(qa) - v(qb)| reaches 0.6 V at 60 ns, falls to 0.4 V from 210 to 230 ns (below 0.6 V
* from 207.5 to 232.5 ns) and is 1.2 V from 240 ns: the decision time is 232.5 - 20.5 = 212.0 ns.
Vrel rel 0 PWL(0 0 20n 0 21n 1.2)
Vqa qa 0 PWL(0 1.2 21n 1.2 25n 0.8 40n 0.8 80n 1.2 200n 1.2 210n 0.8 230n 0.8 240n 1.2)
Vqb qb 0 PWL(0 1.2 21n 1.2 25n 0.8 40n 0.8 80n 0 200n 0 210n 0.4 230n 0.4 240n 0)
