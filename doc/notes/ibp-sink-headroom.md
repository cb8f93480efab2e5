# The ibp sink ran out of headroom at ss, 1.08 V

**Seen.** With the ring's second drift design the noise bench printed the ibp sink's cascode XNoc
at -16.8 mV (27 C) and -37.9 mV (85 C) of V_DS - V_DSsat at ss, 1.08 V, worst-case passives, and
+14.3 mV at the slow corner itself (-40 C).

**Cause.** ibp now feeds only the ring's PMOS diode XMDP (two 1u/10u at 1 uA), whose V_SG leaves
little room under a cascoded sink at 1.08 V.

**Fix.** The sink has no cascode: ibp only sets the tilt masters' base current, so its output
resistance is of no concern. Margin of XNo then 194 mV at ss, 1.08 V, 85 C and at least 194 mV at
every corner and temperature of tt, slow and fast (`signoff sim signoff/chalbit.toml noise
--corner slow,fast,tt --at temp=-40,27,85`, schematic).
