* Test input of tests/trimrange.test (benches/trimrange_measure.ng). No transistors: qa and qb are
* PWL sources (times in s, volts), vdd/2 = 0.6 V; the script reads their last points.
* Case same: both codes decide 1: flipped 0.
.param qa0=1.2 qb0=0 qa1=1.1 qb1=0.1
Vqa qa 0 PWL(0 1.2 20n 1.2 100n {qa0*(1-sel)+qa1*sel})
Vqb qb 0 PWL(0 1.2 20n 1.2 100n {qb0*(1-sel)+qb1*sel})
.param sel=0
