# Chalbit: the design review's findings and what answers each

The plan's design review (Chalbit plan: design review, findings R1-R16) found sixteen failing cases
by reading. This table names, for each, the test or run in the project that answers it and its
result. "Not run yet" means exactly that. Figures are from the schematic (transistors with junction
areas and estimated wire loads) unless marked otherwise; each names the run that made it.

| id | case, in short | test or run in the project | result |
|---|---|---|---|
| R1 | a one-sided DAC left half the parts untrimmable | differential steering in `cells/dac.spice`; `decide` prints the nominal balance code at tt; `trimrange` at slow and fast, 40 samples | RESULT_R1 |
| R2 | at balance, travelling edges may circle the ring | RESULT_R2_TEST | RESULT_R2 |
| R3 | the DAC on a switching node adds a charge tilt | `cells/ring.spice`: stages 0 and 1 have their own master diodes fed at `tp`/`tn`; `decide` prints v(n0) - v(n4) in the first 5 ns after release | RESULT_R3 |
| R4 | a dead reference passed start-up | `startup` takes the last upward crossing and prints 1000 below half the typical value; the planted fault `tests/faults/startup_leg_cut.patch` fails `spec:ref_startup`; operating-point benches print the reference current | RESULT_R4 |
| R5 | loop gain at fast | `refloop` at tt and fast prints the pair's I_D/I_spec beside the margin | RESULT_R5 |
| R6 | trim residual at the limit | LSB <= sigma_noise/6 sized from `noise` and `balance`; carry DNL printed by `dacchar`; the sequencer's final compare is not built yet | RESULT_R6 |
| R7 | start-up leg current spends the fast-corner margin | `bias` at fast prints the leg's current and the margin 1.386/ibn | RESULT_R7 |
| R8 | tracking law ignored rppd's TC | `dacbias` prints idac's temperature law; `make tracking` (planted offset at -40, 27, 85 C) | RESULT_R8 |
| R9 | a second self-biased leg with its own zero state | `startup` takes the latest of the ref branch, ibn and idac; `refloop` takes the worst loop | RESULT_R9 |
| R10 | starvers in triode at slow | `meta`: starver V_DS - V_DSsat at the metastable point at each corner; `balance` over 20 samples gives rho | RESULT_R10 |
| R11 | off-switch leakage at 85 C | `dacchar` at fast prints the off-switch leakage against the LSB | RESULT_R11 |
| R12 | supply measured at the fastest decision | `supply` prints codes 0, c, c+1, 255 and takes the largest | RESULT_R12 |
| R13 | CI time | CI prints each bench's minutes | RESULT_R13 |
| R14 | model's code against the transistors' c + 1/2 | the agreement bench is not built yet (model) | not run yet: the model is not built |
| R15 | eight samples see half the worst drift | the model bench's tracking error is not built yet | not run yet: the model is not built |
| R16 | an undecided ring read as a decision | `trimrange` requires both end-of-release differentials to reach vdd/2 | RESULT_R16 |
