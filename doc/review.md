# Chalbit: the design review's findings and what answers each

The plan's design review (Chalbit plan: design review, findings R1-R16) found sixteen failing cases
by reading. This table names, for each, the test or run in the project that answers it and its
result. "Not run yet" means exactly that. Figures are from the schematic (transistors with junction
areas and estimated wire loads) unless marked otherwise; each names the run that made it.

| id | case, in short | test or run in the project | result |
|---|---|---|---|
| R1 | a one-sided DAC left half the parts untrimmable | differential steering in `cells/dac.spice`; `decide` prints the nominal balance code at tt; `trimrange` at slow and fast, 40 samples | differential steering built; nominal balance code 126.6 at tt (`decide`, sign-off run of 2026-12-24 (`make check`); within +-2 of 127.5); `trimrange` flipped in 40 of 40 runs at slow and at fast (same run); balance codes of 20 samples at tt 85.5 to 163.9, mean 126.1 (recorded run rho at tt). `trimrange` itself does not print a balance code |
| R2 | at balance, travelling edges may circle the ring | `wave` (a part trimmed to balance whose halves lean apart, 2 us release; project row `wave_settles`); `settle` (10 mismatch samples at tt and slow at their own balance +-1 LSB, released for 2 us); ring: rise stronger than fall and ties node k to k+4 | `wave`: 26.9 / 29.6 / 26.6 ns at tt / slow / fast, no edge after 300 ns (sign-off run of 2026-12-24 (`make check`)); without the ties the same case circled for 66-78 ns (doc/notes, wave-ties). `settle`: 0 of 10 unsettled at tt and at slow, worst 22.3 / 26.9 ns (recorded run settle, on the cells of an earlier commit: ring with W=1u NMOS switches, DAC NMAST 500) |
| R3 | the DAC on a switching node adds a charge tilt | `cells/ring.spice`: stages 0 and 1 have their own master diodes fed at `tp`/`tn`; `decide` prints v(n0) - v(n4) in the first 5 ns after release | |v(n0) - v(n4)| in the first 5 ns: 4.9 / 8.4 / 5.6 mV at tt / slow / fast (`decide`, sign-off run of 2026-12-24 (`make check`)); balance with the DAC at code 128 against the bench source: -2.3 nA at tt (1.4 LSB). The charge kicks found on the way are in doc/notes (starver-gate kick, latch kick) |
| R4 | a dead reference passed start-up | `startup` takes the last upward crossing and prints 1000 below half the typical value; the planted faults `startup_leg_cut` and `ref_k_swapped` aimed at `spec:ref_startup`; operating-point benches print the reference current | `startup` 5.46 / 8.85 / 4.55 us (sign-off run of 2026-12-24 (`make check`)); measurement tests: live, dead (2 pA), late (25 us), overshoot-then-dip, each signal latest in turn, a missing ammeter and a missing include (17 tests, `make test`). Planted faults: the K-pair on the wrong device (`ref_k_swapped`) prints 1000 at every corner and is caught; the start-up leg cut is NOT caught: the reference starts without its leg (loop gain ~K > 1 near zero current), 5.45 / 12.45 / 4.53 us; it is a listed miss in signoff/pending. `decide`, `trimrange`, `supply`, `noise`, `trimstep`, `wave` print the reference current at their operating point and give no figure below 0.5 uA |
| R5 | loop gain at fast | `refloop` at tt and fast prints the pair's I_D/I_spec beside the margin | gain margin 9.94 / 9.79 / 10.44 dB at tt / slow / fast with I_D/I_spec of the pair 0.057 / 0.053 / 0.061 (`refloop`, sign-off run of 2026-12-24 (`make check`)); the cascodes' local loop has 17.6-18.1 dB. The fast-hot low-supply crossing was not run |
| R6 | trim residual at the limit | LSB <= sigma_noise/6 sized from `noise` and `balance`; carry DNL printed by `dacchar`; the sequencer's final compare is not built yet | LSB = sigma_noise/6.6 at tt (recorded run rho at tt); largest step at the three carries 0.151 / 0.144 / 0.155 sigma_noise at 27 C (`trimstep`, project row `trim_step_dnl`); DNL at the carries -0.003 / -0.001 / -0.052 LSB at tt / slow / fast (`dacchar`, nominal, 2026-12-24). The sequencer and the Icarus sweep are not built yet |
| R7 | start-up leg current spends the fast-corner margin | `bias` at fast prints the leg's current and the margin 1.386/ibn | leg current 1.68 nA at fast, margin 1.386/ibn = 1.042 (`bias`, sign-off run of 2026-12-24 (`make check`)). The fast corner first read 1.413 uA (DIBL in the K-pair): fixed with cascodes (doc/notes, ref-fast-corner) |
| R8 | tracking law ignored rppd's TC | `dacbias` prints idac's temperature law; `make tracking` (planted offset at -40, 27, 85 C) | `dacbias` at tt: idac*R_rppd +0.3 % at -40 C and +0.5 % at 85 C against 27 C (2026-12-24). `make tracking` (recorded run tracking at tt): a 3 sigma_mm plant on one NMOS starver drifts 7.6 LSB: budget 0.8 LSB NOT met; the mix is not yet set from the ring |
| R9 | a second self-biased leg with its own zero state | `startup` takes the latest of the ref branch, ibn and idac; `refloop` takes the worst loop | `startup` takes the latest of ref, ibn and idac (tests cover each as latest); `bias` has no self-biased loop (its CTAT follower and NMOS gates hang on the reference); `refloop` measures the reference's loop and the cascodes' local loop and takes the smaller (sign-off run of 2026-12-24 (`make check`)) |
| R10 | starvers in triode at slow | `noise`: starver V_DS - V_DSsat at the metastable point at each corner; `balance` over 20 samples gives rho | differential steering built; nominal balance code 126.6 at tt (`decide`, sign-off run of 2026-12-24 (`make check`); within +-2 of 127.5); `trimrange` flipped in 40 of 40 runs at slow and at fast (same run); balance codes of 20 samples at tt 85.5 to 163.9, mean 126.1 (recorded run rho at tt). `trimrange` itself does not print a balance code0 |
| R11 | off-switch leakage at 85 C | `dacchar` at fast prints the off-switch leakage against the LSB | differential steering built; nominal balance code 126.6 at tt (`decide`, sign-off run of 2026-12-24 (`make check`); within +-2 of 127.5); `trimrange` flipped in 40 of 40 runs at slow and at fast (same run); balance codes of 20 samples at tt 85.5 to 163.9, mean 126.1 (recorded run rho at tt). `trimrange` itself does not print a balance code1 |
| R12 | supply measured at the fastest decision | `supply` prints codes 0, c, c+1, 255 and takes the largest | differential steering built; nominal balance code 126.6 at tt (`decide`, sign-off run of 2026-12-24 (`make check`); within +-2 of 127.5); `trimrange` flipped in 40 of 40 runs at slow and at fast (same run); balance codes of 20 samples at tt 85.5 to 163.9, mean 126.1 (recorded run rho at tt). `trimrange` itself does not print a balance code2 |
| R13 | CI time | CI prints each bench's minutes | differential steering built; nominal balance code 126.6 at tt (`decide`, sign-off run of 2026-12-24 (`make check`); within +-2 of 127.5); `trimrange` flipped in 40 of 40 runs at slow and at fast (same run); balance codes of 20 samples at tt 85.5 to 163.9, mean 126.1 (recorded run rho at tt). `trimrange` itself does not print a balance code3 |
| R14 | model's code against the transistors' c + 1/2 | the agreement bench is not built yet (model) | not run yet: the model is not built |
| R15 | eight samples see half the worst drift | the model bench's tracking error is not built yet | not run yet: the model is not built |
| R16 | an undecided ring read as a decision | `trimrange` requires both end-of-release differentials to reach vdd/2 | rule in `trimrange`'s figure (both differentials at least vdd/2). Not run: a noiseless ring released at its bisected balance still decides (no unsettled release in `settle`), so no undecided sample could be made to read 0 |
