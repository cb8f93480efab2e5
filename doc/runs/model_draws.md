# model-draws: the model bench over 40 mismatch draws at each corner (model, ring and latch extracted)

The run behind design review R15 (revised): each draw's residual after a single trim at 27 C, in
noise units, z = (c - b(T)) LSB(T)/sigma_I(T), and the ones fractions that the model gives, over
more draws than the eight of the locked rows. Each draw is one run of the model bench
(`benches/model.tcl`): one ngspice process simulates the whole core at 27, -40 and 85 C (ring and
latch **extracted** from their layouts; ref, bias, DAC and clkgen schematics), and Icarus runs
`trim_seq` on `chalbit_model` with those figures. The ones fractions are **model** figures. sigma_I
is **an estimate from `.noise`** over the pi mode's band.

## Run

signoff 1.6c, ngspice-45, Icarus Verilog 13.0, kit IHP SG13G2 (sg13_lv); simulator options
`method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18`, and the bench's own gmin 1e-11 S. Commit
f73bf36, five processes at a time, 50 minutes.

```
make model-draws MODEL_JOBS=5   # signoff sim signoff/chalbit.toml model --corner tt,slow,fast --samples 40 -j 5
```

Seeds: signoff's, sample N at `.option seed=N`, N = 1..40, at each corner's process, supply and
passives; the model's noise seed is N (trim at the corner) and N + 1000 (trim at 27 C). Seeds 1-8
are the draws of the locked rows. Commit 827eaf2 later changed the model so that the reset's x to
0 edge of `clk` draws no bit; that moves each count's noise sequence by one draw and nothing else.
Run folders: `build/signoff/chalbit.sim.model/spec/model/` (not committed; the next run of the bench
replaces them).

## Results

The table gives the range of each figure over the draws, and sigma for z. "Seeds 1-8" are the
locked rows' draws.

| figure | tt, 40 draws | slow, 40 | fast, 39 |
|---|---|---|---|
| ones after trim at the corner, % | 47.0 to 53.4 | 46.2 to 53.7 | 47.2 to 53.3 |
| ones at -40 C after a 27 C trim, % | 43.3 to 70.4 | 40.0 to 68.9 | 35.5 to 67.2 |
| ones at 85 C after a 27 C trim, % | 39.7 to 61.5 | 39.2 to 55.9 | 37.2 to 60.5 |
| z at -40 C: mean, sigma | 0.094, 0.151 | 0.114, 0.171 | 0.068, 0.168 |
| z at 85 C: mean, sigma | -0.042, 0.117 | -0.051, 0.092 | -0.041, 0.125 |
| z at -40 C, seeds 1-8: sigma | 0.083 | 0.120 | 0.064 |
| z at 85 C, seeds 1-8: sigma | 0.065 | 0.033 | 0.103 |
| ones after trim, seeds 1-8, % | 47.1 to 51.4 | 46.8 to 52.9 | 47.2 to 52.6 |
| ones at -40 / 85 C, seeds 1-8, % | 48.1 to 56.4 / 47.8 to 54.9 | 45.1 to 59.3 / 48.1 to 52.0 | 45.8 to 52.6 / 47.0 to 55.9 |
| LSB/sigma_I at 27 / -40 / 85 C | 0.143-0.153 / 0.167-0.181 / 0.129-0.137 | 0.149-0.160 / 0.174-0.190 / 0.134-0.143 | 0.139-0.156 / 0.162-0.184 / 0.128-0.142 |
| DNL at 127/128, LSB | -0.60 to 0.62 | -0.69 to 0.81 | -0.69 to 0.75 |
| DNL at 63/64 (= 191/192), LSB | -0.56 to 0.47 | -0.70 to 0.59 | -0.58 to 0.27 |
| balance code at 27 C | 98.3 to 163.5 | 101.3 to 161.5 | 97.6 to 164.4 |

Every draw trims to 45-55 % at its corner. At -40 C after a 27 C trim, draw 28 misses 35-65 % at
every corner (70.4, 68.9 and 67.2 %) and draw 36 at tt and slow (65.7 and 67.9 %). Draw 28 balances
at code 129.7 at 27 C, near the nominal part, so its drift does not come from a large offset
through the DAC's law; it is the part of the drift that the device groups of other temperature
laws leave (Chalbit architecture, The technique). Over 40 draws the spread of z at -40 C is 0.15 to
0.17 sigma_noise against the architecture's budget of 0.1. Over seeds 1-8 it is within the budget
at tt (0.083 and 0.065, the rows drift_spread_cold and drift_spread_hot), but 0.120 at -40 C at
slow and 0.103 at 85 C at fast. Every draw lies within 35-65 % at 85 C.

By superposition the step at 191/192 equals the step at 63/64 in the model, because both move bit 6
against bits 0-5; the transistors' carry steps are measured by `trimstep` (doc/runs/trimstep_tt.md).

Fast sample 13 gave no figure: one operating point at ff failed its gmin and source stepping and
then ngspice's transient fallback ("Timestep too small", node xref.vn), and the bench stops on that.
Every other run needed no fallback but fast sample 23 (three fallbacks), whose 200 us transients
gave figures.
