# The reference's start-up leg sank 3 nA at ff, 85 C, and its cut was caught by no row

**Seen.** From the dead state (the loop held at zero current by `.ic`, then let go; schematic, ff,
1.32 V, 85 C) the leg's gate su sat at 30 mV and the leg sank about 3 nA into pc. The reference
still started there, in 0.46 us, on the K-pair's own leakage. With the leg cut, `startup` (from the
supply ramp) started at every corner too, so the planted fault `startup_leg_cut` was a listed miss.

**Cause.** The leg's pull-down on su was one 10u/0.5u NMOS on vn, a copy of M1. At V_GS = 0 on the
ff process at 85 C it leaked as much as the three long PMOS pull-ups deliver (~50 nA). Near zero
current the beta multiplier's gain is about K > 1, so the loop leaves the dead state on leakage
wherever leakage is large, and the ramp always leaves some current in the loop.

**Fix.** The pull-down is now two 4u/0.5u NMOS in series (MSn, MSm): the stack leaks far less at
V_GS = 0 and still sinks a fifth of M1's current once the loop runs. With the three pull-ups of
before, though, the crossings run showed su at 0.48 V once running at ss, 1.32 V, -40 C, where the
long PMOS are strongest: the leg added 116 nA to the loop and ibn rose from 0.707 to 0.875 uA
(30 nA at ff, 1.32 V, -40 C). The pull-up is now six 0.15u/40u PMOS in series, and MS1 is 0.3u wide
to keep the held-state current up at ff, 1.08 V, 85 C (0.90 uA there; two 10u pull-downs in series
gave 0.24 uA). Operating points over the three corners and six crossings: su 4-36 mV and at most
1.6 nA from the leg when running, 0.90-7.8 uA from the leg in the held dead state.
A new bench, `startdead`, holds every mirror and cascode gate of ref and bias at its off rail by
`.ic` and lets go. Figures (schematic, `signoff sim signoff/chalbit.toml startdead --corner
tt,slow,fast`): the leg sinks 2.27 / 1.91 / 1.96 uA in the held state and t90 is 0.058 / 0.073 /
0.062 us. With the leg cut the reference stays dead at slow (t90 1000), so the fault is now aimed at
the row ref_startup_dead.

**Second failure on the way.** With the leg cut at slow, the dead-state transient stopped with
"Timestep too small" at 1.7 us (nodes that carry only pA floated), and a smaller time step did not
help. The bench now sets `rshunt=1e12` (1 pA at 1 V on every node), and the run ends with the dead
reference it should show. The first point of the transient also reported a branch current that was
a power of two (2^-18 A), so the leg's current is read at the second point.

**Side effect.** With the stronger leg the planted K-pair fault (`ref_k_swapped`) no longer leaves
the reference dead: the leg stays on and the reference runs at 1.27 uA on it (tt). That fault is
now aimed at bias_typical, which it fails at every corner.
