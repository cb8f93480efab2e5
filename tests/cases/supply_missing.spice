* Test input of tests/supply.test (benches/supply_measure.ng). Case missing: the supply source is
* named Vsup, so there is no i(vdd): the script must stop with an ngspice error.
.param il=5u
Vsup vdd 0 1.2
Iload vdd 0 {il}
