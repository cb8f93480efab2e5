* Test input of tests/trimrange.test (benches/trimrange_measure.ng). No transistors: qa and qb are
* PWL sources (times in s, volts), vdd/2 = 0.6 V; the script reads their last points.
* Case undecided255: code 0 decides 0, code 255 ends 0.5 V apart: flipped 0.
.param qa0=0 qb0=1.2 qa1=0.85 qb1=0.35
Vqa qa 0 PWL(0 1.2 20n 1.2 100n {qa0*(1-sel)+qa1*sel})
Vqb qb 0 PWL(0 1.2 20n 1.2 100n {qb0*(1-sel)+qb1*sel})
.param sel=0
