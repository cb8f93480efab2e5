* Test input of tests/supply.test (benches/supply_measure.ng). No transistors: the supply vdd feeds
* a current load of il (A) that is 10 times larger during the first 2 us (the start-up, which the
* 2 to 12 us window leaves out), so the mean the script reports is il in uA.
.param il=5u
Vdd vdd 0 1.2
Iload vdd 0 PWL(0 {10*il} 1.99u {10*il} 2u {il} 13u {il})
