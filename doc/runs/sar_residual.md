# sar-residual: trim_seq across one LSB of planted balance at the slow corner's LSB/sigma (model)

The run that the design review asks for under R6 (Chalbit plan: design review, R6: with 1024
releases the final choice between c and c + 1 picks the far code for about 20 % of parts near
1/2 LSB, so the final compare counts 16384 releases of each). It simulates the **RTL** of
`trim_seq` in Icarus. No transistor is simulated: each release's bit is a Bernoulli draw with the
model's exact P(one) at the code, Phi(z_tilt(code)) of `chalbit_model` loaded with a planted
parameter file, and each trim is judged on that exact P(one) at the code it chose, not on a count
of 65536 releases. The model's own draw per release (Box-Muller) costs about 17 us in Icarus and
would put the run past its time budget, which is why the bench draws the bit itself.

## Run

Icarus Verilog 13.0, commit 9b46ea5, two vvp processes (balance steps 0-9 and 10-19), ten
sequencers a process on one clk; 13 min 19 s wall, 26 min 23 s of CPU.

```
make sar-residual     # tclsh benches/sar_residual.tcl build/sar_residual
```

Planted part: an ideal DAC (no carry DNL), LSB 0.73 nA, sigma_I = 5 LSB (the slow corner's bound,
LSB = sigma_I/5), balance at codes 100.00 to 100.95 in steps of 0.05 LSB. Seeds: 100 a step, the
bench's own draw seeded with 1000 j + s + 1 for step j and trim s (0-99), so the run repeats
exactly. A trim is outside when its P(one) lies outside 45-55 %; "best" is the code whose P(one)
lies nearest half.

## Results

The table gives, for each balance, the best code's P(one), the trims outside 45-55 %, the trims
that did not end at the best code, and the largest distance of a trim's P(one) from half.

| balance | best code, P(one) | outside 45-55 % | not at best | worst from half |
|---|---|---|---|---|
| 100.00 | 100, 50.00 % | 0 | 0 | 0.00 % |
| 100.05 | 100, 49.60 % | 0 | 0 | 0.40 % |
| 100.10 | 100, 49.20 % | 0 | 0 | 0.80 % |
| 100.15 | 100, 48.80 % | 0 | 0 | 1.20 % |
| 100.20 | 100, 48.40 % | 0 | 0 | 1.60 % |
| 100.25 | 100, 48.01 % | 0 | 0 | 1.99 % |
| 100.30 | 100, 47.61 % | 0 | 0 | 2.39 % |
| 100.35 | 100, 47.21 % | **1** | 1 | **5.17 %** |
| 100.40 | 100, 46.81 % | 0 | 0 | 3.19 % |
| 100.45 | 100, 46.41 % | 0 | 7 | 4.38 % |
| 100.50 | 100, 46.02 % | 0 | 43 | 3.98 % |
| 100.55 | 101, 53.59 % | 0 | 7 | 4.38 % |
| 100.60 | 101, 53.19 % | 0 | 0 | 3.19 % |
| 100.65 | 101, 52.79 % | 0 | 0 | 2.79 % |
| 100.70 | 101, 52.39 % | 0 | 0 | 2.39 % |
| 100.75 | 101, 51.99 % | 0 | 0 | 1.99 % |
| 100.80 | 101, 51.60 % | 0 | 0 | 1.60 % |
| 100.85 | 101, 51.20 % | 0 | 0 | 1.20 % |
| 100.90 | 101, 50.80 % | 0 | 0 | 0.80 % |
| 100.95 | 101, 50.40 % | 0 | 0 | 0.40 % |

Over the 2000 trims, 1 lies outside 45-55 % (0.05 %) and 58 did not end at the best code.

## What it shows

Near a half code the final compare picks either neighbour, as it should, since both lie within
4 % of half there. The one trim outside ended at code 101 for a balance of 100.35 (P(one) 55.17 %),
which is 0.65 LSB away (seed 7008). Step 7 was run once more on a scratch copy of the bench that
prints the sequencer's registers: the search itself had ended at c = 101, so code 101 (P(one)
55.2 %) was counted at most half over its 1024 releases, which happens about 5 times in 10,000 at
that balance, and the final compare then chose between 101 and 102 (101 counted 8964 of 16384).
The final compare over 16384 releases removes the residual that R6 names; what is left comes from
the search's own count of 1024 releases, which can end the search at the code above the balance,
so that the nearer code below it is never compared.
