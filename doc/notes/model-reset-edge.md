# chalbit_model takes core_clk leaving x at reset for a release

**Seen.** A bench that wires trim_seq's `core_clk` straight to chalbit_model's `clk` stops at the
reset with "chalbit_model: released before a parameter file was loaded" (Icarus 13), although the
file is loaded before the first real release.

**Cause.** `core_clk` is x until `rst_n` falls and then goes to 0. Verilog counts x to 0 as a
falling edge, and the model draws a bit on every `negedge clk`, so it sees a release at the reset
itself, before the load and with the code possibly still unknown.

**Fix.** The model draws a bit only when `clk` falls from 1, so a reset's x to 0 is no release.
The logic benches also drive the model from a variable that starts at 0 and follows
`core_clk === 1'b1` (`tb/tb_trim_seq.sv`). The model bench's runs before this fix drew one
extra normal at the reset, which shifts their noise sequence by one draw and nothing else.
