* Test input of tests/top.test (benches/top_measure.ng). No transistors: bit is a PWL source that
* holds each release's value from 400 ns before to 500 ns after its read time (30.9 us + i us);
* vdd is 1.2 V and a 5 uA load makes the mean supply current 5 uA.
* Case one_bad: release 5 (code 255) reads 0 V: 15 good.
Vdd vdd 0 1.2
Iload vdd 0 5u
Vbit bit 0 PWL(0.000u 0 30.400u 0 30.500u 0 30.501u 0 31.500u 0 31.501u 1.2 32.500u 1.2 32.501u 0 33.500u 0 33.501u 1.2 34.500u 1.2 34.501u 0 35.500u 0 35.501u 0 36.500u 0 36.501u 0 37.500u 0 37.501u 1.2 38.500u 1.2 38.501u 0 39.500u 0 39.501u 1.2 40.500u 1.2 40.501u 0 41.500u 0 41.501u 1.2 42.500u 1.2 42.501u 0 43.500u 0 43.501u 1.2 44.500u 1.2 44.501u 0 45.500u 0 45.501u 1.2 47.000u 1.2)
