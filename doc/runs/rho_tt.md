# rho at tt: the ring's balance-current mismatch against its noise (schematic)

The recorded run that sizes the trim DAC (Chalbit architecture, Budgets: "noise and mismatch" and
"trim step"). Every figure here is from the **schematic** blocks (transistors with junction areas and
estimated wire loads, not extracted). The noise current is **an estimate from `.noise`** at the
metastable operating point, not a simulated noise transient.

## Run

Date: 2026-12-24 (UTC). ngspice-45, IHP SG13G2 (sg13_lv), the cells and benches as committed with
this record (ring with W=2u NMOS switches, DAC with NMAST = 600). One ngspice thread a run, three
runs at once. Command: `make rho`, which runs

```
signoff sim signoff/chalbit.toml noise --corner tt,slow,fast -j 3
signoff sim signoff/chalbit.toml balance --corner tt --samples 20 -j 3
/usr/bin/python3 benches/rho.py --balance build/signoff/chalbit.sim.balance/spec/balance \
    --noise build/signoff/chalbit.sim.noise/spec/noise --corner tt --samples 20
```

Seeds: `noise` runs the nominal models. `balance` ran signoff's fixed draw: sample N at
`.option seed=N`, N = 1..20, on the kit's mismatch libraries.

## Result at tt (benches/rho.py)

| figure | value | what it is |
|---|---|---|
| samples | 20 | mismatch samples of `balance` at tt |
| ibal_mean_na | -3.20 nA | mean balance current (I_x into tp at balance, DAC at code 128) |
| sigma_mm_na | **36.9 nA** | sample standard deviation (divisor N - 1) of ibal_na over the 20 samples |
| sigma_noise_na | **11.12 nA** | `noise` at tt: the noise current, an estimate from `.noise` |
| rho | **3.32** | sigma_mm / sigma_noise; budget at most 5 at every corner: met at tt |
| lsb_dac_na | 1.683 nA | the DAC's LSB as built (mean over the samples) |
| noise_over_lsb_dac | 6.61 | sigma_noise / LSB as built; budget at least 6 at tt: met |
| lsb_max_na | 1.853 nA | the largest LSB with LSB <= sigma_noise/6 |
| fs_covers_4sigma | 1 | full scale covers +-4 sigma_mm (as built: 255 LSB = 429 nA, +-215 nA = +-5.8 sigma_mm about mid-code) |

With 20 samples a standard deviation is known to within 0.79 to 1.37 times its estimate (90 %
interval), so rho at tt lies between about 2.6 and 4.5. Balance codes of the 20 samples:
85.5 to 163.8, mean 126.2 (design review R1: centred on 127.5).

## The noise bench at each corner (nominal, one run each)

| figure | tt | slow | fast |
|---|---|---|---|
| iref_op_ua (ref branch at the operating point) | 1.000 | 0.644 | 1.413 |
| vm_spread_mv (eight nodes at the metastable point; the bench's check: at most 25) | 1.01 | 5.17 | 8.17 |
| dc_gain_kohm (I_x to the pi-mode sum S) | 43.67 | 41.27 | 43.88 |
| onoise_uv (S, 1 Hz to 100 GHz, rms) | 485.6 | 409.0 | 550.1 |
| **sigma_i_na (estimate from .noise)** | **11.12** | **9.91** | **12.53** |
| **ns_margin_min_mv** (NMOS starver V_DS - V_DSsat, R10) | **194.0** | **28.9** | **345.0** |
| PMOS starver V_SD, XPS0 (triode by design) / its V_SDsat, mV | 89.6 / 284.9 | 54.0 / 206.2 | 128.7 / 360.6 |
| rppd noise at S, nV rms: ref R1 / ref Rc / bias R2 | 20.6 / 6.3 / 5.4 | 15.7 / 8.1 / 8.8 | 22.5 / 9.0 / 5.6 |

With the DAC's LSB at each corner (decide with NMAST = 500 printed 1.92 nA at slow and 2.24 nA at
fast; scaled by 500/600: 1.60 and 1.86 nA), sigma_noise/LSB is about 6.2 at slow and 6.7 at fast:
the budget of at least 5 holds at these two corners; -40 and 85 C on the tt process were not run.
An earlier run of the same benches, with W=1u NMOS switches in the ring and NMAST = 500, gave
sigma_mm 43.0 nA, sigma_noise 12.15 nA, rho 3.54 at tt and a starver margin of only 1.6 mV at slow;
the switch was widened for that margin.

## Balance current of each sample (balance, tt)

| sample (seed) | ibal_na | bal_code | lsb_na |
|---|---|---|---|
| 1 | 4.84 | 130.93 | 1.6520 |
| 2 | -25.77 | 113.22 | 1.7443 |
| 3 | -74.40 | 85.53 | 1.7520 |
| 4 | 44.95 | 154.69 | 1.6840 |
| 5 | 38.32 | 151.57 | 1.6258 |
| 6 | -42.57 | 103.11 | 1.7107 |
| 7 | -14.21 | 119.69 | 1.7109 |
| 8 | 19.05 | 139.66 | 1.6343 |
| 9 | -13.57 | 120.11 | 1.7201 |
| 10 | -52.24 | 96.05 | 1.6352 |
| 11 | 1.48 | 128.87 | 1.7003 |
| 12 | -35.51 | 106.82 | 1.6763 |
| 13 | 62.77 | 163.85 | 1.7510 |
| 14 | -34.57 | 107.77 | 1.7092 |
| 15 | 29.74 | 145.75 | 1.6759 |
| 16 | -18.30 | 117.09 | 1.6776 |
| 17 | -13.10 | 119.78 | 1.5935 |
| 18 | 48.48 | 156.88 | 1.6785 |
| 19 | 27.02 | 144.56 | 1.6316 |
| 20 | -16.32 | 118.37 | 1.6955 |

## Not run

Balance over samples at slow and fast (rho there is not known); the LSB and the noise at -40 and
85 C on the tt process; transient noise (none anywhere in this design); extraction.
