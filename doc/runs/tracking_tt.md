# tracking at tt: the balance code of a part with a planted offset at -40, 27 and 85 C (schematic)

The planted-offset run that sets and checks the DAC's temperature law (Chalbit architecture, "The
technique: a trim that tracks temperature", and Budgets, "drift": the balance code moves ≤ 0.8 LSB
from 27 C to either end, for parts up to 3 sigma_mm; Chalbit plan: design review, R8). Every figure
here is from the **schematic** blocks (transistors with junction areas and estimated wire loads, not
extracted), in noiseless transients on the nominal tt models (no mismatch draw).

## Runs

Date: 2026-12-24 (UTC). signoff 1.6c, ngspice-45, kit IHP SG13G2 (sg13_lv); simulator options
`method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18`. Cells as in commit 416e2e8 (bias mix WPTAT =
0.61 um, LCTAT = 1315 um; DAC NMAST = 500) and `benches/tracking.sp` as it stands beside this
record. The three runs ran in a copy of the project holding those cells (the working tree's ring and
DAC had changed meanwhile), one ngspice process and one thread each, 102-103 transients of 520 ns
and 12 operating points a run, 6 min each on a shared machine.

```
signoff sim signoff/chalbit.toml tracking --corner tt                          # A
signoff sim signoff/chalbit.toml tracking --corner tt --at sigma_mm_na=43      # B
signoff sim signoff/chalbit.toml tracking --corner tt --at plant_xpi3=1        # C
```

- A: the run as configured: 3 sigma_mm planted on XNS3 (stage 3's NMOS starver), with the bench's
  sigma_mm = 8 nA.
- B: the same with sigma_mm = 43.0 nA, the balance-current sigma that the recorded rho run at tt
  measured (20 samples).
- C: 3 x 8 nA planted on XPI3 (stage 3's PMOS switch, the trip-point device) in place of XNS3.

What the bench does (its header has it in full): the offset is a bench-side V_T offset (delvto)
sized in the run from the shift of the balance current per mV (bisections to LSB/16 at ±3 mV,
27 C); at each of 27, -40 and 85 C (`reset`, then `set temp`, then the offset again) the reference
current at the operating point, the LSB at that temperature ((I_dac(255) − I_dac(0))/255 through
0 V ammeters), and for +dvt ("pos") and −dvt ("neg") a bisection on I_x at code 128 to LSB/64;
balance code b = 128 + I_bal/LSB.

## Results

| figure | A: XNS3, 8 nA | B: XNS3, 43 nA | C: XPI3, 8 nA |
|---|---|---|---|
| tracking_slope_na_mv (I_bal per mV, 27 C) | −11.48 | −11.48 | +1.042 |
| tracking_dvt_mv (planted delvto) | 2.091 | 11.238 | 23.04 |
| tracking_planted_sigma | 3.00 | 3.02 | 3.02 |
| iref_op_ua at 27 / −40 / 85 C | 0.9998 / 0.7900 / 1.1872 | same | same |
| lsb_na at 27 / −40 / 85 C | 2.0261 / 2.0480 / 2.0280 | same | same |
| bal_code_m40_pos / _27_pos / _85_pos | 114.724 / 115.337 / 116.095 | 71.411 / 70.704 / 72.040 | 133.232 / 137.743 / 141.657 |
| bal_code_m40_neg / _27_neg / _85_neg | 139.060 / 139.001 / 138.665 | 205.127 / 198.920 / 193.849 | 117.865 / 113.861 / 110.728 |
| drift_m40_pos_lsb / drift_85_pos_lsb | −0.613 / +0.758 | +0.707 / +1.336 | −4.512 / +3.914 |
| drift_m40_neg_lsb / drift_85_neg_lsb | +0.059 / −0.336 | +6.207 / −5.070 | +4.004 / −3.133 |
| drift_common_m40_lsb / _85_lsb ((pos + neg)/2) | −0.277 / +0.211 | +3.457 / −1.867 | −0.254 / +0.391 |
| drift_offset_m40_lsb / _85_lsb ((pos − neg)/2) | −0.336 / +0.547 | −2.750 / +3.203 | −4.258 / +3.523 |
| tracking_error_m40_pct / _85_pct | +2.84 / −4.62 | +4.29 / −5.00 | −35.7 / +29.5 |
| **drift_worst_lsb** (budget 0.8) | **0.758: met, by 0.04 LSB** | **6.21: not met** | **4.51: not met** |
| bisections / transients / brackets widened | 8 / 103 / 0 | 8 / 102 / 0 | 8 / 103 / 0 |

"pos" is a positive delvto. On XNS3 it weakens stage 3's pull-down (an odd node), which leans the
ring to "1": its balance code lies below mid-code. On XPI3 it leans the ring the other way.

Reading the figures:

- **NMOS starver (A).** The offset, counted in codes (half the distance between the two signs'
  balance codes), is 12.17 codes at −40 C, 11.83 at 27 C and 11.29 at 85 C. In current (codes ×
  that temperature's LSB) it is 24.9, 24.0 and 22.9 nA: it falls 8.2 % from −40 to 85 C, while the
  LSB falls 1.0 % (2.048 to 2.028 nA). To hold the code the LSB would have to be 2.8 % higher at
  −40 C and 4.6 % lower at 85 C than it is: a steeper fall with temperature (more of the CTAT part
  in `idac`). The starvers run near an inversion coefficient of 1 (`cells/ring.spice`), not in weak
  inversion: there g_m/I falls faster with temperature than the weak-inversion 1/(n·U_T), so with a
  PTAT current g_m falls faster than 1/R(T); that reading is an explanation, not a run.
- **A larger part (B).** The part that follows the offset grows with it (−2.75 / +3.20 LSB,
  tracking error +4.3 / −5.0 %). The part common to both signs grows to +3.5 / −1.9 LSB: 11.2 mV
  on one 4u x 4u starver is ~11 sigma_VT on one device, deep into its exponential, which a real
  part spreads over many devices, so this case overstates the even part.
- **PMOS switch (C).** The trip-point device acts on the balance about 11 times more weakly per mV
  than the starver, and with another temperature law: its offset in current is 15.7, 24.2 and
  31.4 nA at −40, 27 and 85 C, twice as large hot as cold; the DAC tracks it to −36 % / +30 %.
- With the balance-current sigma that the rho run measures (43 nA, not the 8 nA this bench takes
  by default), a 3 sigma_mm part whose offset sits in the NMOS starvers drifts by more than 3 LSB
  on the offset's part alone; one whose offset sits in a PMOS switch drifts far more per nA. The
  drift budget is **not met** for such parts; it stays listed as unmet here with its figures. One
  `idac` law cannot follow both devices' laws; the budget for a real part depends on how sigma_mm
  splits between them, which no run here measures.

## What these runs do not show

- One device's offset at a time (XNS3 or XPI3). The other devices (PMOS starvers, NMOS switches,
  the stage-0/1 copies and diodes) were not planted, and the split of sigma_mm among them is not
  measured here.
- tt only; no mismatch draw; no noise; schematic only; the changed ring and DAC of the working tree
  were not run.
- No retuned mix: the bias cell's WPTAT / LCTAT are as committed; the runs only measure them.

## Run on the cells as committed with this record (`make tracking`)

Date: 2026-12-24 (UTC), the same bench with `sigma_mm_na = 36.9` (the sigma of the recorded rho run
on these cells), on the reference with cascoded K-pair, the bias mix WPTAT = 0.645 um /
LCTAT = 1340 um, the DAC with NMAST = 600 and the ring with W=2u NMOS switches. Schematic,
nominal tt, noiseless. Command: `make tracking` (`signoff sim signoff/chalbit.toml tracking --corner tt`).

| figure | value |
|---|---|
| tracking_slope_na_mv (I_bal per mV on XNS3, 27 C) | -11.53 |
| tracking_dvt_mv / tracking_planted_sigma | 9.60 / 3.02 |
| lsb_na at 27 / -40 / 85 C | 1.6903 / 1.7074 / 1.6918 |
| bal_code -40 / 27 / 85 C, + sign | 67.44 / 67.72 / 70.04 |
| bal_code -40 / 27 / 85 C, - sign | 207.09 / 199.50 / 193.49 |
| drift_common_m40_lsb / _85_lsb | +3.66 / -1.84 |
| drift_offset_m40_lsb / _85_lsb | -3.93 / +4.17 |
| tracking_error_m40_pct / _85_pct | +5.97 / -6.33 |
| **drift_worst_lsb** (budget 0.8) | **7.59: not met** |

The drift budget is not met for a 3 sigma_mm part planted on one NMOS starver. The part that follows
the offset (tracking error about +-6 %) says the DAC current should fall faster with temperature
than idac*R_rppd flat gives (more of the CTAT part), for this device; the PMOS-switch plant above
wants the opposite. The common part (+3.7 / -1.8 LSB) is partly the single-device plant's
curvature (9.6 mV on one starver). Setting the mix from these runs, and planting offsets that
stand for sigma_mm as a whole, is open work.
