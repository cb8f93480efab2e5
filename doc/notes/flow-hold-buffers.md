# The sequencer's clock tree step ran out of hold buffers

**Seen.** `tclsh flow/flow.tcl` stopped in the stock flow's clock tree step (4_1_cts) with
RSZ-0060 "Max buffer count reached" after inserting 129 hold buffers, with HOLD_SLACK_MARGIN = 0.25
and a clock uncertainty of 0.2 ns in `flow/constraint.sdc`.

**Cause.** The one uncertainty also applied to hold, so every register-to-register path of
trim_seq (counters whose next state is one gate away) had to be 0.45 ns long at the fast corner.
The repair padded nearly every register's input until the buffer limit stopped it.

**Fix.** The uncertainty is split (0.2 ns setup, 0.05 ns hold) and HOLD_SLACK_MARGIN is 0.1. The
routed design then holds 0.103 ns of hold slack at the fast corner with the 5 % derate (OpenSTA on
the OpenRCX parasitics, `signoff sim signoff/chalbit.toml flow --corner tt`).
