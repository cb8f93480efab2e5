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

## 4. Attempt 2: every stage tilted through its own unit

Run: `make drift JOBS=3` on commit 72b8c0c (cells of attempt 2, `cells/ring.spice` and
`cells/bias.spice` as committed in 954196b), 39 drift runs and 9 noise runs, three processes at a
time, about 40 minutes. The table gives the figures at each corner.

| figure | tt (20 draws) | slow (8) | fast (8) |
|---|---|---|---|
| spread to -40 C, sigma_noise | **0.154** | 0.053 | 0.030 |
| spread to 85 C, sigma_noise | **0.126** | 0.015 | 0.033 |
| spread to -40 C / 85 C, LSB | 0.856 / 0.859 | 0.312 / 0.104 | 0.155 / 0.217 |
| nominal part to -40 C / 85 C, sigma_noise | 0.004 / -0.001 | 0.000 / 0.000 | 0.003 / -0.005 |
| worst abs(z) of seeds 1-8, -40 C / 85 C | 0.107 / 0.099 | 0.142 / 0.059 | 0.089 / 0.109 |
| ones of seeds 1-8 at -40 C, % | 46.5 to 54.3 | 44.4 to 51.4 | 46.7 to 53.6 |
| ones of seeds 1-8 at 85 C, % | 48.2 to 53.9 | 47.7 to 50.7 | 46.2 to 54.3 |
| worst abs(z) of all draws, -40 C / 85 C | 0.523 / 0.343 | as seeds 1-8 | as seeds 1-8 |
| sigma_noise at 27 / -40 / 85 C, nA | 5.52 / 4.97 / 5.93 | 5.10 / 4.62 / 5.45 | 6.01 / 5.37 / 6.59 |
| LSB/sigma_noise at 27 / -40 / 85 C | 0.155 / 0.175 / 0.144 | 0.150 / 0.171 / 0.139 | 0.168 / 0.191 / 0.155 |

Seeds 1-8 lie within 35-65 % at every corner and both ends, and within the aim of 45-55 % except
one draw at slow (44.4 % at -40 C). The nominal part and the spread at slow and fast meet their
budgets. The spread over the 20 draws at tt misses 0.1 sigma_noise at both ends. The LSB meets
sigma_noise/6 at tt and sigma_noise/5 everywhere.

The spread at tt comes from six of the twenty draws. Seeds 1-8 drift by at most 0.3 LSB and six of
the twelve others by at most 0.6 LSB; draws 9, 11, 12, 14, 16 and 20 move by 0.8 to 2.4 LSB to -40 C and
by about as much the other way to 85 C. Their drift does not follow their offset at 27 C (draw 14
sits 5 LSB above mid-code and moves +2.2 LSB to -40 C; draw 13 sits 10.6 LSB below and moves
-0.06 LSB). The run folders differ in their seed line only. The attribution of attempt 2
(`doc/runs/attribution.md`) is the run that says which group carries that part.

## 5. Attempt 3: idac's law set from the attribution; the drawn ring and latch

Attempt 3 makes idac more CTAT (+6.4 % at -40 C, -5.0 % at 85 C against 27 C), the law that the
attribution of attempt 2 asked for, and runs on the drawn ring and latch: every figure here simulates
their **extraction** (`make layout`), with ref, bias, DAC and clkgen as schematics. The DAC's master
is 700 units (LSB 0.73 nA at tt), sized on the extracted ring's noise.

Run: `make drift JOBS=3` on commit 6391c74, three processes at a time, about 45 minutes. Two parts
of it gave no figure. The fast corner's nominal run and its seed 8 are void: an operating point at
ff, -40 C fell back to a transient operating point that failed ("timestep too small"), an ngspice
error. `benches/drift.tcl` refuses a folder with an error, so its last step stopped there; it was
run again on the folders without those two (`tclsh benches/drift.tcl DIR build/drift/noise`, DIR
holding the 20 tt draws, the slow runs and fast seeds 1-7). The table gives the figures.

| figure | tt (20 draws) | slow (8) | fast (seeds 1-7) |
|---|---|---|---|
| spread to -40 C, sigma_noise | 0.097 | 0.072 | 0.068 |
| spread to 85 C, sigma_noise | 0.081 | 0.048 | 0.068 |
| spread to -40 C / 85 C, LSB | 0.570 / 0.610 | 0.401 / 0.349 | 0.406 / 0.511 |
| nominal part to -40 C / 85 C, sigma_noise | **0.079** / -0.047 | **0.094** / **-0.052** | void |
| worst abs(z) of seeds 1-8, -40 C / 85 C | 0.185 / 0.134 | 0.255 / 0.048 | 0.194 / 0.142 (seeds 1-7) |
| ones of seeds 1-8 at -40 C, % | 46.7 to 57.3 | 45.9 to 60.1 | 46.0 to 57.7 (seeds 1-7) |
| ones of seeds 1-8 at 85 C, % | 47.6 to 55.3 | 48.1 to 51.7 | 47.0 to 55.6 (seeds 1-7) |
| worst abs(z) of all draws, -40 C / 85 C | 0.337 / 0.201 | as seeds 1-8 | as seeds 1-7 |
| sigma_noise at 27 / -40 / 85 C, nA | 4.95 / 4.47 / 5.30 | 4.58 / 4.16 / 4.89 | 5.37 / 4.82 / 5.87 |
| LSB/sigma_noise at 27 / -40 / 85 C | 0.147 / 0.172 / 0.133 | 0.153 / 0.180 / 0.138 | 0.144 / 0.169 / 0.133 |
| sigma_mm at 27 C, nA; rho | 8.67; 1.75 | 7.95; 1.74 | 11.02; 2.05 |
| half range of the DAC, sigma_mm | 10.7 | 11.3 | 9.0 |

Every draw of seeds 1-8 (1-7 at fast) lies within 35-65 % at both ends; six of the 46 residuals
fall outside the aim of 45-55 %. The spread over the draws meets 0.1 sigma_noise at every corner
and both ends. The nominal part misses 0.05 sigma_noise cold at tt and at both ends at slow: the
drawn ring balances 2.3 codes above mid-code (its even nodes carry 0.37 fF more to static nets,
signoff/pending, layout-ring), and that capacitive offset follows the ring's fall rate, not the
DAC's law, so it moves -0.46 LSB to -40 C at tt. LSB/sigma_noise meets 1/6 at tt and 1/5
everywhere. The seeds' residuals at fast, -40 C and the fast nominal part are not known.

The drift row (Chalbit architecture, Budgets, drift) was missed by attempts 0, 1 and 2 at tt and
is met by attempt 3 in its spread; what is left is the nominal part, which comes from the drawing.
