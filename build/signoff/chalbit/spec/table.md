| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reference start-up: 90 % of final current, from the start of a 10 us supply ramp (transistors) | at most 20 |  | us |  |  |  | not measured |
| Reference loop stability: the self-biased loop's gain stays at least 6 dB below unity at its operating point (transistors) | at least 6 |  | dB |  |  |  | not measured |
| Bias current at typical (transistors) | at least 0.99, at most 1.01 |  | uA |  |  |  | not measured |
| Bias current within 40 % of typical at every corner: 0.6 x 1.01 to 1.4 x 0.99 uA (transistors) | at least 0.606, at most 1.386 |  | uA |  |  |  | not measured |
| Decision time: release to a valid latch input, one trim LSB of tilt (extracted ring and latch) | at most 400 |  | ns |  |  |  | not measured |
| Trim range: lowest and highest codes decide differently in every run of a 40-run mismatch set (schematic ring and DAC) | at least 1 |  |  |  |  |  | not measured |
| Average supply current at 1 M releases per second (transistors) | at most 12 |  | uA |  |  |  | not measured |
| Whole macro on transistors at typical: good decisions in 16 release cycles | at least 16 |  |  |  |  |  | not measured |
| Whole macro on transistors at every corner: good decisions in 16 release cycles | at least 16 |  |  |  |  |  | not measured |
| Ones fraction over 65536 releases after trim, at the trim temperature (model) | at least 45, at most 55 |  | % |  |  |  | not measured |
| Ones fraction at -40 C after a single trim at 27 C (model) | at least 35, at most 65 |  | % |  |  |  | not measured |
| Ones fraction at 85 C after a single trim at 27 C (model) | at least 35, at most 65 |  | % |  |  |  | not measured |
| Stretch: 45 to 55 % at -40 C after a single trim at 27 C (model) | at least 45, at most 55 |  | % |  |  |  | not measured (stretch) |
| Stretch: 45 to 55 % at 85 C after a single trim at 27 C (model) | at least 45, at most 55 |  | % |  |  |  | not measured (stretch) |
| Model's balance code against the transistors' balance code (model and transistors) | at most 1 |  | LSB |  |  |  | not measured |
| Self-checking bench of the trim sequencer around the real-number model: failures | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer after routing: worst setup slack, slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer after routing: worst hold slack, slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer after routing: worst setup slack, fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer after routing: worst hold slack, fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer after routing: detailed-route violations | at most 0 |  |  |  |  |  | not measured |
