# PMOS steering switches leaked more than the LSB allows at fast

**Seen.** `dacchar` at fast (ff, 1.32 V, 85 C) with PMOS steering switches: 86 pA leaked from the off
side, against the budget of LSB/500 (4 pA at a 2 nA LSB). A first NMOS switch of W=1u L=0.5u lost
so much tilt to on-state gate current that the MSB step reversed at fast.

**Cause.** A PMOS switch's off gate sits at vdd over a drain at 0.2-0.35 V: gate-drain tunnelling and
gate-edge junction current. A large NMOS switch's on gate (at vdd) tunnels into its channel.

**Fix.** Minimum-area NMOS switches (W=0.2u L=0.13u) with their bulk at vss: an off gate sees only
~0.2 V. Off-side leakage at tt 0.018 pA (dacchar, tt, schematic); the fast figure is printed by
dacchar at fast.
