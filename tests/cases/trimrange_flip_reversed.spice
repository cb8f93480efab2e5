* Test input of tests/trimrange.test (benches/trimrange_measure.ng). No transistors: qa and qb are
* PWL sources (times in s, volts), vdd/2 = 0.6 V; the script reads their last points.
* Case flip_reversed: code 0 decides 1 and code 255 decides 0 (a DAC of the wrong sign still flips): flipped 1.
.param qa0=1.2 qb0=0 qa1=0 qb1=1.2
Vqa qa 0 PWL(0 1.2 20n 1.2 100n {qa0*(1-sel)+qa1*sel})
Vqb qb 0 PWL(0 1.2 20n 1.2 100n {qb0*(1-sel)+qb1*sel})
.param sel=0
