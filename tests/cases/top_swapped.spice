* Test input of tests/top.test (benches/top_measure.ng). No transistors: bit is a PWL source that
* holds each release's value from 400 ns before to 500 ns after its read time (30.9 us + i us);
* vdd is 1.2 V and a 5 uA load makes the mean supply current 5 uA.
* Case swapped: every bit inverted (code 0 reads 1.2 V): 0 good.
Vdd vdd 0 1.2
Iload vdd 0 5u
Vbit bit 0 PWL(0.000u 0 30.400u 0 30.500u 0 30.501u 1.2 31.500u 1.2 31.501u 0 32.500u 0 32.501u 1.2 33.500u 1.2 33.501u 0 34.500u 0 34.501u 1.2 35.500u 1.2 35.501u 0 36.500u 0 36.501u 1.2 37.500u 1.2 37.501u 0 38.500u 0 38.501u 1.2 39.500u 1.2 39.501u 0 40.500u 0 40.501u 1.2 41.500u 1.2 41.501u 0 42.500u 0 42.501u 1.2 43.500u 1.2 43.501u 0 44.500u 0 44.501u 1.2 45.500u 1.2 45.501u 0 47.000u 0)
