* Test input of tests/top.test (benches/top_measure.ng). No transistors: bit is a PWL source that
* holds each release's value from 400 ns before to 500 ns after its read time (30.9 us + i us);
* vdd is 1.2 V and a 5 uA load makes the mean supply current 5 uA.
* Case missing: there is no node bit: the script must stop with an ngspice error.
Vdd vdd 0 1.2
Iload vdd 0 5u
