* Test input of tests/trimrange.test (benches/trimrange_measure.ng). No transistors: qa and qb are
* PWL sources (times in s, volts), vdd/2 = 0.6 V; the script reads their last points.
* Case missing: there is no node qb: the script must stop with an ngspice error.
.param sel=0
Vqa qa 0 PWL(0 1.2 20n 1.2 100n 0)
