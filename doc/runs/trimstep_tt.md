# trimstep over 20 mismatch draws at tt: the DAC's carry steps against the noise current (schematic)

The run behind the row trim_step_draws (Chalbit plan: design review, R23): the trim DAC's actual
steps at the three major carries, with the DAC's units drawn from the kit's mismatch models, against
the ring's noise current at the same draw. Every figure is from the **schematic** blocks
(transistors with junction areas and estimated wire loads, not extracted). The noise current is
**an estimate from `.noise`** at the metastable point (1 Hz to 100 GHz, as the bench computes it).

## Run

signoff 1.6c, ngspice-45, kit IHP SG13G2 (sg13_lv); simulator options `method=gear reltol=1e-4
abstol=1e-14 chgtol=1e-18`. Cells and benches as in commit a6ad3a6 (the DAC with bits 4-7 and its
master in instances of at most 16 units; `make check` runs the same row). Two ngspice processes,
one thread each.

```
signoff sim signoff/chalbit.toml trimstep --corner tt --samples 20 -j 2
```

Seeds: signoff's default draw, sample N at `.option seed=N`, N = 1..20, on `mos_tt_mismatch`,
`res_typ_mismatch` and `cap_typ_mismatch`, at 1.2 V and 27 C. Every sample's ring held its
metastable point (node spread 2.3 to 13.8 mV, under the bench's 25 mV). Run folders:
`build/signoff/chalbit.sim.trimstep/spec/trimstep/tt_sample_<N>/` (not committed).

## Results

The table gives, for each draw, the LSB, the noise current, the DNL at each carry (step/LSB - 1),
the largest |step| and the row's figure, step_max/sigma (limit 0.2222).

| sample | lsb_na | sigma_27_na | dnl_63_lsb | dnl_127_lsb | dnl_191_lsb | step_max_na | step_over_sigma |
|---|---|---|---|---|---|---|---|
| 1 | 1.7462 | 11.99 | -0.197 | 0.282 | -0.197 | 2.239 | 0.1868 |
| 2 | 1.6735 | 10.88 | -0.054 | -0.384 | -0.052 | 1.586 | 0.1457 |
| 3 | 1.7275 | 11.77 | 0.414 | 0.266 | 0.414 | 2.444 | 0.2076 |
| 4 | 1.7082 | 11.22 | 0.217 | -0.513 | 0.217 | 2.080 | 0.1853 |
| 5 | 1.6957 | 11.12 | -0.155 | -0.214 | -0.155 | 1.432 | 0.1288 |
| 6 | 1.6220 | 10.20 | 0.244 | -0.303 | 0.245 | 2.019 | 0.1980 |
| 7 | 1.6496 | 10.74 | -0.328 | -0.112 | -0.326 | 1.464 | 0.1363 |
| 8 | 1.7201 | 11.71 | 0.045 | -0.022 | 0.046 | 1.799 | 0.1535 |
| 9 | 1.7456 | 11.17 | -0.265 | 0.075 | -0.266 | 1.877 | 0.1680 |
| 10 | 1.7530 | 11.17 | -0.175 | -0.466 | -0.177 | 1.446 | 0.1294 |
| 11 | 1.6718 | 11.09 | 0.043 | -0.435 | 0.044 | 1.746 | 0.1575 |
| 12 | 1.6793 | 11.44 | 0.132 | -0.131 | 0.132 | 1.902 | 0.1662 |
| 13 | 1.6526 | 11.33 | -0.318 | -0.641 | -0.318 | 1.128 | 0.0996 |
| 14 | 1.6865 | 10.73 | 0.110 | -0.530 | 0.111 | 1.874 | 0.1747 |
| 15 | 1.7629 | 11.75 | 0.219 | -0.091 | 0.219 | 2.149 | 0.1829 |
| 16 | 1.6543 | 11.23 | 0.254 | -0.441 | 0.254 | 2.075 | 0.1847 |
| 17 | 1.6914 | 10.97 | 0.124 | -0.572 | 0.124 | 1.901 | 0.1732 |
| 18 | 1.6885 | 11.25 | 0.329 | -0.091 | 0.329 | 2.245 | 0.1995 |
| 19 | 1.7121 | 11.26 | -0.401 | 0.012 | -0.399 | 1.732 | 0.1538 |
| 20 | 1.7112 | 11.07 | -0.221 | 0.058 | -0.221 | 1.811 | 0.1636 |

Over the 20 draws (sample mean and standard deviation):

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| dnl_63_lsb | 0.001 | 0.244 | -0.401 | 0.414 |
| dnl_127_lsb | -0.213 | 0.278 | -0.641 | 0.282 |
| dnl_191_lsb | 0.001 | 0.244 | -0.399 | 0.414 |
| step_over_sigma | 0.165 | 0.027 | 0.100 | 0.208 |

The nominal run (no mismatch) gives DNL -0.002 / -0.004 / -0.004 and step_over_sigma 0.152.

## What it shows

- The row trim_step_draws is met: the largest step stays at or under sigma_noise/4.8 in every draw
  (0.2076 against 0.2222, sample 3).
- The architecture's DNL budget of 1/2 LSB at the major carries is not met over draws: 4 of the 20
  draws exceed it at the 127/128 carry (-0.513, -0.641, -0.530, -0.572). With the units in
  instances of 16 the 127/128 spread is 0.28 LSB, against the design review's estimate of 0.6 LSB
  for one m = 128 instance; what remains is the units' own V_T spread (20 um2 a unit). The 63/64
  and 191/192 carries move together in every draw, since both switch bit 6 against bits 0-5.
- The 127/128 DNL has a mean of -0.21 LSB over these draws, against -0.004 nominal; with 20 draws
  that is 3.4 standard errors from zero. Its cause was not looked into.
