# trimstep over 20 mismatch draws at tt: the DAC's carry steps against the noise current (extracted ring and latch)

The run behind the row trim_step_draws (Chalbit plan: design review, R23): the trim DAC's actual
steps at the three major carries, with the DAC's units drawn from the kit's mismatch models, against
the ring's noise current at the same draw. The ring and the latch are **extracted** from their
layouts; ref, bias and the DAC are schematics. The noise current is **an estimate from `.noise`**
at the held metastable point, over the pi mode's band (`benches/meta_band.ng`).

## Run

signoff 1.6c, ngspice-45, kit IHP SG13G2 (sg13_lv); simulator options `method=gear reltol=1e-4
abstol=1e-14 chgtol=1e-18`. Cells and benches as in commit 6391c74 (the DAC's master of 700 units,
LSB 0.73 nA at tt). Two ngspice processes, one thread each.

```
make trimstep JOBS=2     # signoff sim signoff/chalbit.toml trimstep --corner tt --samples 20 -j 2
```

Seeds: signoff's default draw, sample N at `.option seed=N`, N = 1..20, on `mos_tt_mismatch`,
`res_typ_mismatch` and `cap_typ_mismatch`, at 1.2 V and 27 C. Every sample's ring held its
metastable point (node spread 0.58 to 4.64 mV, under the bench's 25 mV). Run folders:
`build/signoff/chalbit.sim.trimstep/spec/trimstep/tt_sample_<N>/` (not committed).

## Results

The table gives, for each draw, the LSB, the noise current, the DNL at each carry (step/LSB - 1),
the largest |step| and the row's figure, step_max/sigma (limit 0.2222).

| sample | lsb_na | sigma_27_na | dnl_63_lsb | dnl_127_lsb | dnl_191_lsb | step_max_na | step_over_sigma |
|---|---|---|---|---|---|---|---|
| 1 | 0.7261 | 5.13 | 0.218 | -0.028 | 0.218 | 0.885 | 0.1723 |
| 2 | 0.7133 | 4.86 | -0.128 | 0.243 | -0.123 | 0.887 | 0.1825 |
| 3 | 0.7331 | 5.08 | 0.258 | -0.581 | 0.260 | 0.924 | 0.1818 |
| 4 | 0.7379 | 5.05 | 0.195 | 0.221 | 0.195 | 0.901 | 0.1786 |
| 5 | 0.7017 | 4.81 | -0.129 | 0.125 | -0.135 | 0.790 | 0.1641 |
| 6 | 0.7329 | 4.99 | -0.047 | -0.130 | -0.047 | 0.699 | 0.1399 |
| 7 | 0.7291 | 4.73 | 0.486 | 0.082 | 0.483 | 1.083 | 0.2290 |
| 8 | 0.7451 | 5.06 | -0.064 | -0.351 | -0.062 | 0.699 | 0.1382 |
| 9 | 0.7212 | 5.06 | -0.247 | -0.135 | -0.245 | 0.624 | 0.1233 |
| 10 | 0.7018 | 4.78 | -0.184 | -0.018 | -0.182 | 0.689 | 0.1442 |
| 11 | 0.7320 | 4.91 | 0.131 | -0.074 | 0.132 | 0.828 | 0.1686 |
| 12 | 0.7387 | 4.97 | 0.142 | -0.176 | 0.140 | 0.844 | 0.1697 |
| 13 | 0.7486 | 5.03 | -0.051 | 0.381 | -0.052 | 1.034 | 0.2054 |
| 14 | 0.7545 | 5.14 | 0.194 | 0.385 | 0.194 | 1.045 | 0.2033 |
| 15 | 0.7177 | 5.09 | 0.262 | -0.064 | 0.260 | 0.906 | 0.1780 |
| 16 | 0.7150 | 4.86 | -0.195 | 0.022 | -0.195 | 0.731 | 0.1503 |
| 17 | 0.7148 | 4.89 | 0.283 | 0.622 | 0.282 | 1.159 | 0.2373 |
| 18 | 0.7313 | 5.07 | -0.302 | 0.177 | -0.302 | 0.861 | 0.1698 |
| 19 | 0.7263 | 4.86 | -0.134 | 0.028 | -0.133 | 0.746 | 0.1535 |
| 20 | 0.7277 | 4.97 | 0.297 | -0.110 | 0.299 | 0.945 | 0.1901 |

Over the 20 draws (sample mean and standard deviation):

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| dnl_63_lsb | 0.049 | 0.222 | -0.302 | 0.486 |
| dnl_127_lsb | 0.031 | 0.269 | -0.581 | 0.622 |
| dnl_191_lsb | 0.049 | 0.221 | -0.302 | 0.483 |
| step_over_sigma | 0.174 | 0.029 | 0.123 | 0.237 |

The nominal run (no mismatch) gives DNL 0.016 / 0.022 / 0.025 and step_over_sigma 0.151.

## What it shows

- The row trim_step_draws is missed in 2 of the 20 draws: 0.2373 (sample 17, DNL +0.62 LSB at
  127/128) and 0.2290 (sample 7, DNL +0.49 LSB at 63/64 and 191/192), against 0.2222. On the
  schematic ring with a 600-unit master the same seeds gave at most 0.2076. The extracted ring's
  noise current is 10 % lower (4.95 against 5.5 nA), and the master went to 700 units to keep the
  LSB at sigma_noise/6; the DNL in LSB stays as it was, so a step of 1.6 LSB now reaches
  sigma_noise/4.2. The row stands in signoff/pending.
- The architecture's DNL budget of 1/2 LSB at the major carries is missed in 2 of the 20 draws
  (samples 3 and 17 at 127/128); the 127/128 spread is 0.27 LSB, the units' own V_T spread (20 um2 a
  unit). Units of larger area, which lower both figures, are not built.
- The 63/64 and 191/192 carries move together in every draw, since both switch bit 6 against bits
  0-5.
