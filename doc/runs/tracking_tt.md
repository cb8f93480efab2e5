# tracking at tt: the balance code of a part with a planted offset at -40, 27 and 85 C (extracted ring and latch)

The planted-offset run of the DAC's temperature law (Chalbit plan: design review, R8: the balance
code moves at most 0.8 LSB from 27 C to either end for parts up to 3 sigma_mm). The ring and the
latch are **extracted** from their layouts; ref, bias, DAC and clkgen are schematics. Noiseless
transients on the nominal tt models, no mismatch draw. The drift run over mismatch draws
(doc/runs/drift.md) is the fuller answer to the same question (R15 revised); this run shows one
device's offset alone.

## Run

signoff 1.6c, ngspice-45, kit IHP SG13G2 (sg13_lv); simulator options `method=gear reltol=1e-4
abstol=1e-14 chgtol=1e-18`. Cells and benches as in commit 6391c74 (idac of attempt 3). One ngspice
process, 107 transients, about 12 minutes.

```
make tracking     # signoff sim signoff/chalbit.toml tracking --corner tt
```

The bench plants a delvto on stage 3's NMOS starver XNS3, sized in the run from the shift of the
balance current per mV at 27 C so that it moves the balance by 3 sigma_mm (sigma_mm = 10.8 nA, the
drift run of attempt 2 at tt), once positive ("pos") and once negative ("neg"); at each of 27, -40
and 85 C it bisects the balance at code 128 to LSB/64.

## Results

| figure | value |
|---|---|
| tracking_slope_na_mv (I_bal per mV on XNS3, 27 C) | -5.708 |
| tracking_dvt_mv (planted delvto) / in sigma_mm | 5.676 / 3.00 |
| LSB at 27 / -40 / 85 C, nA | 0.7265 / 0.7702 / 0.7017 |
| balance code pos at -40 / 27 / 85 C | 87.93 / 87.51 / 88.23 |
| balance code neg at -40 / 27 / 85 C | 176.99 / 176.68 / 175.64 |
| drift pos, -40 C / 85 C, LSB | +0.418 / +0.723 |
| drift neg, -40 C / 85 C, LSB | +0.309 / **-1.039** |
| common part ((pos + neg)/2), -40 C / 85 C, LSB | +0.363 / -0.158 |
| offset part ((pos - neg)/2), -40 C / 85 C, LSB | +0.055 / +0.881 |
| tracking error, -40 C / 85 C | -0.12 % / -1.98 % |

## What it shows

- Cold, the starver's offset tracks the DAC to 0.1 % of itself: 0.05 LSB for 3 sigma_mm. Hot it
  falls 2 % behind the DAC, 0.88 LSB for 3 sigma_mm, so the negative plant moves 1.04 LSB, over
  R8's 0.8 LSB; the positive one moves 0.72 LSB.
- The common part (+0.36 LSB cold) is the drawn ring's own offset (balance 2.3 codes above
  mid-code from its even/odd capacitance), which follows the ring's fall rate and not the DAC
  (signoff/pending, layout-ring).
- The attribution of attempt 3 puts the largest drift share in the trip devices, not the starvers;
  over mismatch draws the spread meets 0.1 sigma_noise at every corner (doc/runs/drift.md).

The earlier runs of this bench, on the first ring (commit 416e2e8), planted 3 x 8 and 3 x 43 nA on
XNS3 and XPI3 and moved 0.76, 6.2 and 4.5 LSB.
