# Master diodes in weak inversion sat below their saturation voltage

**Seen.** With starvers and master diodes of W=24u L=1.5u (W/L 16, IC ~0.1 at tt), the master's
V_GS was 0.11 V at tt and 0.03 V on ff at 85 C, and in the reset the starvers ran 1.5 to 1.7 times
the master's current. An operating point at 27 C gave an LSB of either 1.622 or 1.691 nA
depending on a change elsewhere in the ring, and one transient's operating point failed at
-40 C. A single device at 0.5 uA (ngspice, op): I(V_DS = 0.35 V)/I(diode) 1.26 to 3.6 over
tt, ff and ss, and I(0.8 V)/I(0.35 V) 1.2 to 1.3, also at L = 4 um.

**Cause.** The kit's wide lv NMOS has a low threshold, so a diode in weak inversion sits below
3 U_T of V_DS, in triode: its g_m is not I/(n U_T), and the mirror's gain moves with corner and
temperature. In weak inversion the drain voltage still moves the current by 20 to 30 % over the
stack node's swing.

**Fix.** Starvers and masters back at W=4u L=4u (V_GS about 0.3 V). A weak-inversion starver
needs a master whose drain sits at the starver's V_DS (a cascoded master), which is not built.
