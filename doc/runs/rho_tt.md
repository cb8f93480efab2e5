# rho at tt: the ring's balance-current mismatch against its noise (extracted ring and latch)

The recorded run behind the DAC's size (Chalbit architecture, Budgets: "noise and mismatch" and
"trim step"). The ring and the latch are **extracted** from their layouts; ref, bias and the DAC are
schematics. The noise current is **an estimate from `.noise`** at the held metastable point, over
the pi mode's band, not a simulated noise transient.

## Run

signoff 1.6c, ngspice-45, kit IHP SG13G2 (sg13_lv); cells and benches as in commit 6391c74 (the
DAC's master of 700 units). One ngspice thread a run, three runs at once.

```
make rho      # noise at tt, slow and fast; balance over 20 samples at tt; benches/rho.py
```

Seeds: `noise` runs the nominal models. `balance` ran signoff's fixed draw: sample N at
`.option seed=N`, N = 1..20, on the kit's mismatch libraries.

## Result at tt (benches/rho.py)

| figure | value | what it is |
|---|---|---|
| samples | 20 | mismatch samples of `balance` at tt |
| ibal_mean_na | 2.49 nA | mean balance current (I_x into tp at balance, DAC at code 128) |
| sigma_mm_na | **8.67 nA** | sample standard deviation (divisor N - 1) of ibal_na over the 20 samples |
| sigma_noise_na | **4.95 nA** | `noise` at tt: the noise current over the pi mode's band, an estimate from `.noise` |
| rho | **1.75** | sigma_mm / sigma_noise; budget at most 5 at every corner: met at tt |
| lsb_dac_na | 0.726 nA | the DAC's LSB as built (mean over the samples) |
| noise_over_lsb_dac | 6.82 | sigma_noise / LSB as built; budget at least 6 at tt: met |
| lsb_max_na | 0.825 nA | the largest LSB with LSB <= sigma_noise/6 |
| fs_covers_4sigma | 1 | full scale 210 nA covers +-4 sigma_mm (-12.5 and +11.8 sigma_mm from the mean) |

With 20 samples a standard deviation is known to within 0.79 to 1.37 times its estimate (90 %
interval), so rho at tt lies between about 1.4 and 2.4. Balance codes of the 20 samples: 112.0
to 154.8, mean 131.4. The drift run (doc/runs/drift.md, attempt 3) gives rho at
slow, fast and at -40 and 85 C: 1.56 to 2.37.

## The noise bench at each corner (nominal, one run each)

| figure | tt | slow | fast |
|---|---|---|---|
| iref_op_ua | 1.000 | 0.703 | 1.331 |
| vm_spread_mv (the eight nodes at the held point) | 0.027 | 0.029 | 0.023 |
| hold_na (the hold's current at the point) | 5.2e-07 | 5.6e-06 | 1.4e-06 |
| dc_gain_kohm (I_x to the pi-mode sum S) | 36.40 | 37.76 | 33.78 |
| f_corner_mhz (the mode's corner) | 9.16 | 8.32 | 9.87 |
| beyond_share_pct (noise power beyond ten times the corner) | 41.7 | 42.0 | 41.2 |
| sigma_full_na (1 Hz to 100 GHz) | 6.48 | 5.46 | 7.66 |
| **sigma_i_na (over the band)** | **4.95 | 4.16 | 5.87** |
| ns_margin_min_mv (NMOS starver V_DS - V_DSsat) | 304.3 | 125.1 | 483.7 |
| ibp_margin_min_mv (the ibp sink) | 384.1 | 314.7 | 461.9 |

## Balance current of each sample (balance, tt)

| sample (seed) | ibal_na | bal_code | lsb_na |
|---|---|---|---|
| 1 | -0.14 | 127.81 | 0.7244 |
| 2 | 4.86 | 134.83 | 0.7116 |
| 3 | -3.32 | 123.45 | 0.7314 |
| 4 | 9.98 | 141.56 | 0.7363 |
| 5 | -10.00 | 113.71 | 0.7001 |
| 6 | 19.57 | 154.77 | 0.7313 |
| 7 | -0.89 | 126.77 | 0.7275 |
| 8 | 6.24 | 136.39 | 0.7435 |
| 9 | -4.75 | 121.39 | 0.7196 |
| 10 | 9.45 | 141.50 | 0.7001 |
| 11 | -11.68 | 112.00 | 0.7304 |
| 12 | 15.96 | 149.65 | 0.7371 |
| 13 | -4.97 | 121.34 | 0.7470 |
| 14 | -1.60 | 125.88 | 0.7528 |
| 15 | 8.77 | 140.25 | 0.7160 |
| 16 | 3.41 | 132.78 | 0.7134 |
| 17 | 5.76 | 136.08 | 0.7131 |
| 18 | -10.96 | 112.98 | 0.7296 |
| 19 | 3.75 | 133.17 | 0.7246 |
| 20 | 10.43 | 142.37 | 0.7260 |

The first ring's run (commit before the drift redesign, schematic) gave sigma_mm 36.9 nA, sigma_noise
11.1 nA and rho 3.32; its seeds 1-3 did not reproduce on the cells committed after it, which is why
this record names its commit.
