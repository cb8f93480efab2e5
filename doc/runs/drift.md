# Drift of the trimmed residual over mismatch draws (schematic)

## 1. Method

`make drift` runs the drift bench on 20 draws at tt and on seeds 1-8 at the process, supply and
passives of slow (ss, 1.08 V, worst case) and fast (ff, 1.32 V, best case), each draw at 27, -40
and 85 C in one ngspice process, and once on nominal models at each corner. The noise bench runs
nominal at each corner and temperature. `benches/drift.tcl` then gives every draw's residual
z(T) = (c - b(T)) LSB(T)/sigma_I(T), with c the code nearest to b(27) and b(T) the continuous
balance code, and its ones fraction Phi(z). The drift part is (b(27) - b(T)) LSB(T)/sigma_I(T),
and its spread is the sample deviation over the draws. sigma_I is an estimate from `.noise` at
the metastable point, over the regenerating mode's band (`benches/noise.sp`). Every figure is
from the schematic (junction areas, estimated wire loads). Seeds are signoff's: sample N runs at
`.option seed=N` on the kit's mismatch libraries.

Budget (Chalbit architecture, Budgets, drift): spread at most 0.1 sigma_noise at both ends,
nominal part at most 0.05; seeds 1-8 within 35-65 % (|z| at most 0.385), aim 45-55 % (0.126).

## 2. Attempt 0: the committed first ring

Run: `make drift` on commit 39789b6, 39 drift runs and 9 noise runs, three processes at a time,
about 30 minutes. The table gives the figures at each corner.

| figure | tt (20 draws) | slow (8) | fast (8) |
|---|---|---|---|
| spread to -40 C, sigma_noise | **0.901** | **1.139** | **1.035** |
| spread to 85 C, sigma_noise | **0.442** | **0.477** | **0.306** |
| spread to -40 C / 85 C, LSB | 4.498 / 2.480 | 6.023 / 2.782 | 4.870 / 1.647 |
| nominal part to -40 C / 85 C, sigma_noise | -0.013 / -0.021 | -0.039 / 0.012 | 0.032 / -0.033 |
| worst abs(z) of seeds 1-8, -40 C / 85 C | 1.849 / 1.083 | 1.957 / 0.923 | 2.055 / 0.662 |
| ones of seeds 1-8 at -40 C, % | 11.0 to 96.8 | 5.1 to 97.5 | 15.0 to 98.0 |
| ones of seeds 1-8 at 85 C, % | 13.9 to 65.9 | 17.8 to 71.1 | 25.4 to 59.1 |
| LSB/sigma_noise at 27 / -40 / 85 C | 0.184 / 0.200 / 0.177 | 0.175 / 0.188 / 0.168 | 0.191 / 0.209 / 0.184 |

Every corner misses the spread budget at both ends and the 35-65 % rows at -40 C. The nominal
part meets its budget. The LSB also misses sigma_noise/6 at tt on the band's noise (9.16 nA at
27 C), which the earlier full-band figure (11.13 nA) had met. The attribution
(`doc/runs/attribution.md`) closes on these spreads within 20 %.

## 3. Attempt 1: no pull-down release switch

Run: `make drift JOBS=2` on commit 601a534 (cells of attempt 1), 39 drift runs and 9 noise
runs, two processes at a time, about 40 minutes. The table gives the figures at each corner.

| figure | tt (20 draws) | slow (8) | fast (8) |
|---|---|---|---|
| spread to -40 C, sigma_noise | **0.353** | **0.353** | **0.433** |
| spread to 85 C, sigma_noise | **0.293** | **0.251** | **0.316** |
| spread to -40 C / 85 C, LSB | 1.511 / 1.396 | 1.569 / 1.248 | 1.823 / 1.495 |
| nominal part to -40 C / 85 C, sigma_noise | **-0.154 / 0.103** | **-0.125 / 0.119** | **-0.166 / 0.089** |
| worst abs(z) of seeds 1-8, -40 C / 85 C | 1.014 / 0.461 | 0.775 / 0.658 | 0.950 / 0.508 |
| ones of seeds 1-8 at -40 C, % | 15.5 to 59.0 | 21.9 to 55.5 | 17.1 to 62.3 |
| ones of seeds 1-8 at 85 C, % | 37.3 to 67.8 | 44.1 to 74.5 | 36.0 to 69.4 |
| sigma_noise at 27 / -40 / 85 C, nA | 7.95 / 7.45 / 8.26 | 7.76 / 7.34 / 7.99 | 8.25 / 7.64 / 8.71 |
| LSB/sigma_noise at 27 / -40 / 85 C | 0.213 / 0.229 / 0.205 | 0.208 / 0.223 / 0.200 | 0.217 / 0.235 / 0.210 |

The spread fell to a third of the first ring's cold spread, and every corner still misses the
spread budget at both ends and the 35-65 % rows of seeds 1-8. The nominal part now misses its
budget: the balance code of every draw moves by about +1.5 LSB to -40 C and -1 LSB to 85 C,
because the unplanted ring's offset no longer sits in the rel switches but in the stage-0/1
current mix. The LSB misses sigma_noise/6 at every corner and sigma_noise/5 at -40 C. The noise
bench also printed an NMOS-starver margin of 28.0 mV at slow (-40 C) and an ibp-sink margin of
-16.7 mV at ss, 1.08 V, 27 C.
