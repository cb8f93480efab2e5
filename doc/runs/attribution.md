# Attribution of the balance current and its drift (schematic)

## 1. Method

One device of every kind is planted with one of the kit's four mismatch terms at a time, at +1
and -1 of the kit's sigma as the kit draws it (delvto and factuo scaled by 1/sqrt(m W L), w 4 nm
and l 2 nm once per instance), and the balance current into `tp` is found at 27, -40 and 85 C
in one ngspice process (`reset`, `set temp`). All four terms are instance parameters of the PSP
model and can be altered in a control block as `alter @{n.xring.xns0.nsg13_lv_nmos}[factuo]`
(and `[w]`, `[l]`, `[delvto]`). On a 4 um x 4 um NMOS at 0.6 V, +1 mV of delvto moved the drain
current by -0.91 %, factuo 1.01 by +1.0 %, w +10 % by +11.8 % and l +10 % by -7.6 %, and each
value read back unchanged after the nominal was restored.

The unplanted balance is bisected on the sign of the pi-mode sum S at the end of a 150 ns
release, then refined to the root of S at the time where one LSB first gives 10 mV
(`benches/balance_s.ng`). Each plant costs two releases that stop at that time: the first reads
the shift from S's gain, the second closes it by a secant (`benches/plant_shift.ng`). A plant's
coefficient a(T) is half the difference of its two signs. A group of N devices has an offset
share sqrt(N) a(27) and a drift share sqrt(N) |a(T)/LSB(T) - a(27)/LSB(27)| in LSB. The groups'
quadrature sum is compared with the spread of b(T) - b(27) over mismatch draws (`make drift`).
The figures are computed by `benches/attribution.tcl` (tests in `tests/attribution.test`).

## 2. Committed first ring (attempt 0)

Run: `make attribution` on commit d892542 (bench of that commit, cells as committed before the
redesign), schematic, nominal models of tt (1.2 V) and slow (ss, 1.08 V, rppd and capacitors
worst case), three processes a corner, 376 to 378 releases a process, about 13 minutes. The Tcl step ran on
b21c48d, and the closure against `doc/runs/drift.md`, attempt 0.

The table gives each group's offset share at 27 C and its drift share to each end, at tt.

| group (count) | offset, nA | share of sigma_mm^2 | to -40 C, LSB | to 85 C, LSB |
|---|---|---|---|---|
| NMOS starvers of stages 2-7 (6) | 28.13 | 45.3 % | 0.708 | 1.004 |
| NMOS starvers of stages 0-1 (2) | 15.63 | 14.0 % | 0.887 | 0.709 |
| master diodes of stages 0-1 (2) | 15.20 | 13.2 % | 0.906 | 0.727 |
| NMOS switches XNI (8) | 15.22 | 13.3 % | 1.303 | 0.647 |
| rel switches XNR (8) | 11.52 | 7.6 % | **4.256** | **1.743** |
| PMOS switches XPI (8) | 8.33 | 4.0 % | 1.460 | 1.305 |
| ties XT (4) | 5.10 | 1.5 % | 0.884 | 0.787 |
| stage 0/1 PMOS copies (2) | 3.71 | 0.8 % | 0.344 | 0.290 |
| reset pull-ups XPR (8) | 2.06 | 0.2 % | 0.309 | 0.396 |
| every other group | < 0.8 | < 0.1 % | < 0.11 | < 0.08 |

The groups below 0.8 nA are the master diode of stages 2-7, the PMOS starvers and their master,
the dummies and their tails, the latch's input pair, a DAC unit (255) and the DAC master, and the
bias block's ibn source, ibp sink and both idac legs. Within the groups, delvto carries most of
every share. The terms of other kinds that reach 0.3 LSB are the copies' w (0.33 / 0.28 LSB),
the ties' w (0.44 / 0.39), the rel switches' l (0.45 / 0.53), the PMOS switches' l and factuo
(0.33 / 0.37 and 0.27 / 0.33) and the NMOS switches' l (0.30 / 0.09).

The next table compares the sums with the draws.

| figure | tt | slow |
|---|---|---|
| sigma_mm from the groups, nA | 41.78 | 36.85 |
| drift to -40 C from the groups, LSB | 5.008 | 5.506 |
| drift to 85 C from the groups, LSB | 2.842 | 2.934 |
| drift spread of the draws to -40 C, LSB | 4.498 (20 draws) | 6.023 (8 draws) |
| drift spread of the draws to 85 C, LSB | 2.480 | 2.782 |
| groups over draws, -40 C / 85 C | 1.113 / 1.146 | 0.914 / 1.055 |

The attribution stands at both corners: every ratio lies within 20 % of one. The rel switches
carry 72 % of the cold drift variance at tt. The starvers and their diodes, which hold three
quarters of sigma_mm, drift by 0.7 to 1.0 LSB a group, since at an inversion coefficient near 1
their offset does not follow 1/R. The NMOS switches, which a saturated starver should hide, hold
13 % of sigma_mm because each one sets its stack node's precharge (vdd - V_T) that the release
dumps into the starver's drain.

## 3. Attempt 1: no pull-down release switch

Run: `make attribution` on commit 601a534 (cells of attempt 1, `cells/ring.spice` as committed in
e06ecd3 and merged with the drawn latch, whose extraction the bench simulates; ring and latch
devices reached through `benches/devices.tcl`), schematic ring, nominal models of tt and slow,
three processes a corner, two corners at a time, 377 releases a process, about 25 minutes. The
closure is against `doc/runs/drift.md`, attempt 1.

The table gives each group's offset share at 27 C and its drift share to each end, at tt.

| group (count) | offset, nA | share of sigma_mm^2 | to -40 C, LSB | to 85 C, LSB |
|---|---|---|---|---|
| NMOS starvers of stages 2-7 (6) | 29.16 | 61.2 % | 0.475 | 0.925 |
| NMOS starvers of stages 0-1 (2) | 14.18 | 14.5 % | 0.753 | 0.616 |
| master diodes of stages 0-1 (2) | 13.78 | 13.7 % | 0.759 | 0.651 |
| PMOS switches XPI (8) | 8.64 | 5.4 % | **0.950** | 0.729 |
| ties XT (4) | 7.46 | 4.0 % | 0.880 | 0.633 |
| NMOS switches XNI (8) | 3.81 | 1.0 % | 0.172 | 0.064 |
| reset pull-ups XPR (8) | 1.10 | 0.1 % | 0.112 | 0.089 |
| DAC unit (255 units, 3925 for w and l) | 0.97 | 0.1 % | 0.562 | 0.891 |
| every other group | < 0.9 | < 0.1 % | < 0.08 | < 0.11 |

The next table compares the sums with the draws.

| figure | tt | slow |
|---|---|---|
| sigma_mm from the groups, nA | 37.27 | 33.39 |
| drift to -40 C / 85 C from the groups, LSB | 1.855 / 1.850 | 1.825 / 1.414 |
| drift spread of the draws to -40 C / 85 C, LSB | 1.511 / 1.396 (20 draws) | 1.569 / 1.248 (8 draws) |
| groups over draws, -40 C / 85 C | **1.228 / 1.325** | 1.164 / 1.134 |

The attribution stands at slow and misses the 20 % at tt. The excess at tt is the DAC-unit row:
that plant moved one unit of 0.83 nA, so its shift (0.01 nA) was at the repeatability of the
secant step, and the count of 3925 for w and l multiplied that scatter by 63. Without that row
the tt sums are 1.768 and 1.623 LSB, 1.17 and 1.16 times the draws. The bench now plants a
16-unit instance of bit 4, which moves 16 times more current for a count of 15.3.

With the pull-down switches gone, the groups that carried the drift of the first ring shrank
(the NMOS switches from 13 % to 1 % of sigma_mm), and no single group dominates. The PMOS
switches and the ties, with 9 % of sigma_mm together, hold half of the cold drift variance. The
stage-0/1 starvers and their diodes drift twice as much per nA of offset as the starvers of
stages 2-7, because their current is a PMOS copy of ibp plus the DAC's own current, two laws in
one device.

## 4. Attempt 2: a tilt unit in every stage

Run: `make attribution JOBS=3` on commit e5367c4 (cells of attempt 2 as committed in 954196b),
three processes a corner, about 30 minutes for tt and slow. The closure is against
`doc/runs/drift.md`, attempt 2. The table gives each group's share at tt; the figures in
brackets are those of slow.

| group (count) | offset at 27 C, nA | share of sigma_mm^2 | drift to -40 C, LSB | drift to 85 C, LSB |
|---|---|---|---|---|
| NMOS starvers XNS (8) | 11.10 (9.92) | 88.3 % | 0.538 (0.377) | 0.726 (0.549) |
| tilt units XNT (8) | 2.18 (1.92) | 3.4 % | 0.355 (0.208) | 0.274 (0.178) |
| tilt masters XMD0/XMD1 (2) | 2.16 (1.94) | 3.3 % | 0.294 (0.237) | 0.177 (0.186) |
| trip devices XPI (8) | 1.54 (1.28) | 1.7 % | 0.431 (0.332) | 0.327 (0.336) |
| NMOS switches XNI (8) | 1.02 (0.76) | 0.7 % | 0.287 (0.093) | 0.769 (0.030) |
| base-current copies XC0/XC1 (2) | 0.69 (0.65) | 0.4 % | 0.134 (0.170) | 0.135 (0.146) |
| DAC unit and master | 0.21 (0.13) | < 0.1 % | 0.223 (0.066) | 0.383 (0.022) |
| every other group | < 0.45 | < 0.2 % | < 0.1 | < 0.13 |

Two plants at tt gave a shift that is not antisymmetric in the sign of the plant, a failed
balance search rather than a drift: the dummy input pair's w at -1 sigma at 27 C (-1.32 nA, against
0.04 to 0.05 nA at every other temperature and sign) and the latch input pair's w at +1 sigma at
85 C (-8.34 nA against 0.05 nA). They are left out of the sums below; the printed sums
(`attr_drift_m40_lsb_tt = 2.073`, `attr_drift_85_lsb_tt = 7.235`) hold them. The NMOS switches' w
plant at tt is also lopsided (-0.26 nA against +0.21 nA at 27 C and -40 C) and is kept.

| figure | tt | slow |
|---|---|---|
| sigma_mm from the groups, nA | 11.81 | 10.42 |
| drift to -40 C / 85 C from the groups without the two failed plants, LSB | 0.940 / 1.245 | 0.637 / 0.717 |
| drift spread of the draws to -40 C / 85 C, LSB | 0.856 / 0.859 (20 draws) | 0.312 / 0.104 (8 draws) |
| groups over draws, -40 C / 85 C | 1.10 / 1.45 | 2.0 / 6.9 |

The attribution stands at -40 C at tt (within 20 %) and misses at 85 C at tt and at both ends at
slow. At slow the eight draws are seeds 1-8, which drift little at tt too (doc/runs/drift.md), so
their spread is small against what the groups give; at tt the NMOS switches' lopsided w plant
holds 0.76 LSB of the 85 C sum, and without it the sum is 0.984 LSB, 1.15 times the draws.

The starvers now carry 88 % of sigma_mm and the largest single share of the drift, and their
coefficient over the LSB rose 3.6 % to -40 C and fell 5.3 % to 85 C: the DAC's law is flatter
than theirs. The tilt units and masters go the same way (+10 % and -8 %), the trip devices and the
starvers' factuo and w terms the other way (-17 % and +21 %). Over all plants the least drift asks
the LSB law x1.031 at -40 C and x0.957 at 85 C, which would bring the tt sums from 0.896 / 0.984 to
0.773 / 0.783 LSB (about 0.135 / 0.112 sigma_noise), still above the budget of 0.1 sigma_noise. That
law is attempt 3 (`cells/bias.spice`).

## 5. Attempt 3 on the drawn ring

Run: `make attribution JOBS=3` on commit 6391c74 (idac's law of attempt 3, the DAC's 700-unit
master), the ring and the latch **extracted**, three processes a corner, about 55 minutes for tt and
slow. Every plant was antisymmetric in its sign within the check used above. The closure is against
`doc/runs/drift.md`, attempt 3. The table gives each group's share at tt, slow in brackets.

| group (count) | offset at 27 C, nA | share of sigma_mm^2 | drift to -40 C, LSB | drift to 85 C, LSB |
|---|---|---|---|---|
| NMOS starvers XNS (8) | 10.94 (9.80) | 89.1 % | 0.308 (0.385) | 0.361 (0.316) |
| trip devices XPI (8) | 1.80 (1.49) | 2.4 % | 0.592 (0.525) | 0.662 (0.468) |
| tilt masters XMD0/XMD1 (2) | 2.26 (1.97) | 3.8 % | 0.223 (0.189) | 0.296 (0.159) |
| tilt units XNT (8) | 2.19 (1.92) | 3.6 % | 0.205 (0.191) | 0.259 (0.133) |
| base-current copies XC0/XC1 (2) | 0.83 (0.68) | 0.5 % | 0.331 (0.189) | 0.248 (0.192) |
| NMOS switches XNI (8) | 0.80 (0.75) | 0.5 % | 0.236 (0.112) | 0.050 (0.062) |
| reset pull-ups XPR (8) | 0.33 (0.25) | 0.1 % | 0.203 (0.122) | 0.197 (0.181) |
| every other group | < 0.2 | < 0.1 % | < 0.11 | < 0.21 |

| figure | tt | slow |
|---|---|---|
| sigma_mm from the groups, nA | 11.58 | 10.34 |
| drift to -40 C / 85 C from the groups, LSB | 0.885 / 0.970 | 0.770 / 0.664 |
| drift spread of the draws to -40 C / 85 C, LSB | 0.570 / 0.610 (20 draws) | 0.401 / 0.349 (8 draws) |
| groups over draws, -40 C / 85 C | **1.55 / 1.59** | **1.92 / 1.90** |
| sigma_mm of the draws at 27 C, nA | 8.67 | 7.95 |

The attribution does not stand for attempt 3: the groups give half as much again as the draws, in
drift and in sigma_mm (11.6 against 8.7 nA at tt). The sums count every term of every device as
independent, and the w and l terms of a device drawn as fingers or units by their instance counts;
which of these overcounts was not looked into. Its ranking agrees with attempt 2 in the starvers and
the tilt path; what the new law changed is the starvers' drift (0.54 / 0.73 LSB before, 0.31 / 0.36
now), so the trip devices now carry the largest share.
