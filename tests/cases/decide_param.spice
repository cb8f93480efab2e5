* Test input of tests/decide.test (benches/decide_measure.ng). No transistors: rel, qa and qb are PWL
* sources (times in s, volts), vdd/2 = 0.6 V; rel crosses 0.6 V at 20.5 ns.
* Case param: qa rises and qb falls so that |v(qa) - v(qb)| reaches 0.6 V at ts: the decision time
* is ts - 20.5 ns (39.5 ns at the default ts = 60 ns).
.param ts=60n
Vrel rel 0 PWL(0 0 20n 0 21n 1.2)
Vqa qa 0 PWL(0 1.2 21n 1.2 25n 0.8 {ts-20n} 0.8 {ts+20n} 1.2)
Vqb qb 0 PWL(0 1.2 21n 1.2 25n 0.8 {ts-20n} 0.8 {ts+20n} 0)
