Chalbit design review
=====================

The plan was reviewed twice by reading before anything was simulated (findings R1-R16, then the
cases of a second reading), and once more after the first circuit had been measured (R15 revised,
R17-R24). This table names, for every finding, the test or run in the project that answers it and
its result. "Not run" means exactly that. Figures are from the schematic unless marked extracted;
the extracted ones simulate the drawn ring and latch with the other blocks as schematics. Each
names the run that made it. The sign-off run is the one recorded in ``doc/runs/signoff.md``
(``make check``); the other records are under ``doc/runs/``.

1. First review
---------------

The first review's sixteen findings and what answers each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - id
     - case, in short
     - test or run in the project
     - result
   * - R1
     - a one-sided DAC left half the parts untrimmable
     - differential steering in ``cells/dac.spice``; ``decide`` prints the nominal balance code
       at tt; ``trimrange`` at slow and fast, 40 samples
     - nominal balance code 129.8 / 129.5 / 129.7 at tt / slow / fast (``decide``, sign-off run), 2.3 codes above mid-code from the drawn ring's even/odd capacitance (signoff/pending, layout-ring); ``trimrange`` flipped in 40 of 40 runs at slow and at fast (same run); balance codes of 20 draws at tt 112.0 to 154.7 (``make rho``)
   * - R2
     - at balance, travelling edges may circle the ring
     - ties from node k to node k+4 in ``cells/ring.spice``; ``wave`` (a part whose halves lean
       apart, trimmed to balance, 2 us release; row ``wave_settles``); ``make settle`` (10
       mismatch samples at tt and slow at their own balance +-1 LSB)
     - ``wave`` 219.7 / 233.0 / 212.4 ns at tt / slow / fast (sign-off run); ``make settle``: 10 of 10 samples at tt and 9 of 10 at slow settled, 214.7 to 241.5 ns, no edge after 185 ns; slow sample 5 gave no figure (its bisection left the bracket; signoff/pending)
   * - R3
     - the DAC on a switching node adds a charge tilt
     - the DAC feeds two quiet DC nodes, tp and tn, the gates of the ring's tilt units (one in
       every stage since the second drift design; the plan had own master diodes for stages 0
       and 1); ``decide`` prints v(n0) - v(n4) in the first 5 ns after release
     - abs(v(n0) - v(n4)) in the first 5 ns: 1.88 / 1.38 / 2.28 mV at tt / slow / fast (``decide``, sign-off run)
   * - R4
     - a dead reference passed start-up
     - ``startup`` takes the last upward crossing and prints 1000 below half the typical value;
       ``startdead`` releases the loop from zero current (rows ``ref_startup_dead``,
       ``ref_startup_leg``); planted faults ``startup_leg_cut`` and ``ref_k_swapped``; the
       measurement's tests (``tests/startup_t90.test``)
     - ``startup`` 5.06 / 11.08 / 4.34 us, ``startdead`` 0.031 / 0.041 / 0.050 us with the leg at 2.41 uA or more (sign-off run); both planted faults caught (faults check, same run); 18 measurement tests pass (``make test``). At ff, 1.32 V, 85 C with worst-case passives ``startup`` reads 22.3 us, idac being the latest (``make crossings``; signoff/pending)
   * - R5
     - loop gain at fast
     - ``refloop`` prints the pair's I_D/I_spec beside the margin; ``make crossings`` at ff,
       1.08 V, 85 C
     - gain margin 9.94 / 9.79 / 10.43 dB with I_D/I_spec 0.057 / 0.053 / 0.061 (``refloop``, sign-off run); at least 9.77 dB at the six crossings (``make crossings``)
   * - R6
     - trim residual at the limit
     - LSB sized against the noise over the pi mode's band; ``trimstep`` (row
       ``trim_step_dnl`` at every corner, ``trim_step_draws`` over 20 draws); the sequencer's
       final compare
     - LSB = sigma_noise/6.8 at tt on the extracted ring's band noise, at most sigma_noise/5.6 at every corner and temperature (``make drift``, attempt 3); largest nominal carry step 0.151 / 0.159 / 0.137 sigma_noise (sign-off run). Over 20 draws 2 exceed 0.2222 (0.237, 0.229; signoff/pending). The sequencer's final compare counts 16384 releases each: ``make sar-residual`` at LSB = sigma_I/5 leaves 1 of 2000 trims outside 45-55 % (55.17 %, a search that ended one code off; doc/runs/sar_residual.md); the model bench prints LSB/sigma_I, 0.129 to 0.190 over 40 draws at each corner and temperature, and the carry DNL (``make model-draws``)
   * - R7
     - start-up leg current spends the fast-corner margin
     - ``bias`` at fast prints the leg's current and the margin 1.386/ibn
     - leg current 1.53 nA at fast, margin 1.386/ibn = 1.042 (``bias``, sign-off run)
   * - R8
     - tracking law ignored rppd's TC
     - ``dacbias`` prints idac's law; ``make tracking`` (planted offset, -40, 27, 85 C); ``make
       drift`` (R15 revised)
     - idac +6.4 % at -40 C and -5.0 % at 85 C against 27 C (``dacbias``, tt), set from the attribution; ``make tracking``: 3 sigma_mm on one starver moves 0.42 / 0.31 LSB to -40 C and 0.72 / 1.04 LSB to 85 C (over 0.8 for the negative plant); over 20 draws the spread meets 0.1 sigma_noise (``make drift``)
   * - R9
     - a second self-biased leg with its own zero state
     - ``startup`` takes the latest of the reference branch, ibn and idac; ``refloop`` takes the
       worst loop
     - ``startup`` and ``startdead`` take the latest of ref, ibn and idac (tests cover each as latest); ``bias`` has no self-biased loop; ``refloop`` takes the smaller of the reference's and the cascodes' loops (sign-off run)
   * - R10
     - starvers in triode at slow
     - ``noise`` prints each starver's V_DS - V_DSsat at the metastable point (row
       ``starver_margin`` at vdd 1.08 and 1.32 on every corner); rho from the drift draws
     - starver margin at least 125.1 mV (slow, 1.08 V; sign-off run) and 107 mV at the crossings; rho 1.75 at tt (``make rho``), 1.56 to 2.37 over the corners and ends (``make drift``)
   * - R11
     - off-switch leakage at 85 C
     - ``dacchar`` at fast prints the off side's leakage against the LSB; ``make crossings``
     - **not met**: 37.9 pA at fast (LSB/20) against LSB/500, and 0.052 LSB at ff, 1.08 V, 85 C, because the tilt masters hold tp and tn at 0.11 V (``dacchar``; ``make crossings``; signoff/pending)
   * - R12
     - supply measured at the fastest decision
     - ``supply`` measures codes 0, c, c+1 and 255 and takes the largest (its tests in
       ``tests/supply.test``)
     - 7.38 / 7.59 / 7.59 / 7.38 uA at codes 0 / 129 / 130 / 255, the largest 7.59 uA (``supply``, sign-off run); 5 measurement tests
   * - R13
     - CI time
     - ``.ci/run`` prints each bench's minutes and the time of ``make check``
     - ``make check`` 1413 s, ``.ci/run`` 23 min 33 s; the longest benches model 8.6 min (24 draws), supply 5.4 min and top 4.4 min, the faults check 462 s (sign-off run). One model draw takes about 2 min on one core at every corner (``make model-draws``)
   * - R14
     - model's code against the transistors' c + 1/2
     - the agreement bench ``agree``: both sides as flip codes, the highest code deciding 0
     - model 129, transistors 129: 0 LSB at tt (sign-off run)
   * - R15
     - eight samples see half the worst drift
     - replaced by R15 revised below
     - see R15 revised
   * - R16
     - an undecided ring read as a decision
     - ``trimrange`` requires both end-of-release differentials to reach vdd/2
     - rule in ``trimrange``'s figure. No undecided sample could be made: a noiseless ring
       released at its bisected balance still decides

2. Cases from a second reading of the plan
------------------------------------------

Two halves of the ring leaning apart leave a travelling wave at balance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A part trimmed to balance whose stages 0-3 lean to one state and stages 4-7 to the other seeds the
ring's odd modes, not its alternating mode: after release two edges about four stages apart circle
the ring, and the bit follows where they meet. In a copy of the first ring without ties the edges
circled for 66 ns at tt and 78 ns at slow (``wave``, +-5 mV on the starvers in that pattern,
doc/notes wave-ties). Node k is tied to node k+4: the two nodes are equal in both stable states and
in the alternating mode, so the ties carry no current there, and opposite in the odd modes, which
they damp. The case is the project's row ``wave_settles`` (at most 400 ns at every corner): 219.7 / 233.0 / 212.4 ns at tt / slow / fast on the drawn ring (sign-off run), no edge after 300 ns.

The trim step and the DNL budget together allow 56 % ones after trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With an LSB of sigma_noise/5 and a DNL of +1/2 LSB at the 127/128 carry, that step is 1.5 LSB, and a
part balanced in its middle reads Phi(0.15) = 56.0 %. The project holds the largest actual step at
the three major carries, DNL included, to at most sigma_noise/4.5 at 27 C (half a step then gives
at most Phi(1/9) = 54.4 %): row ``trim_step_dnl`` at tt, slow and fast on nominal models and row
``trim_step_draws`` over 20 draws at tt (R23). Sign-off run: 0.151 / 0.159 / 0.137 nominal; over the draws 2 of 20 exceed the row (0.237 and 0.229), open in signoff/pending (``make trimstep``).

3. Second round, after the first circuit
----------------------------------------

The findings of the review that followed the first circuit's measurements are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - id
     - case, in short
     - test or run in the project
     - result
   * - R15 revised
     - a trimmed part's drift does not scale with its offset, so a tracking-error row says nothing
     - each draw's residual z = (c - b(T)) LSB(T)/sigma_I(T) at -40 and 85 C and its spread:
       ``make drift`` (``benches/drift.tcl``, its tests in ``tests/drift.test``)
     - attempt 3 on the drawn ring: spread 0.097 / 0.081 sigma_noise at tt (20 draws), 0.072 / 0.048 at slow, 0.068 / 0.068 at fast (seeds 1-7); fast nominal and seed 8 void at ff, -40 C (doc/runs/drift.md). The model bench prints z for each draw, and the rows ``drift_spread_cold`` and ``drift_spread_hot`` hold its spread at tt to 0.1. ``make model-draws`` (40 draws a corner, doc/runs/model_draws.md): spread at -40 C 0.151 / 0.171 / 0.168 sigma_noise, two draws beyond 35-65 % at -40 C (signoff/pending, drift-40-draws)
   * - R17
     - a single 27 C trim left 9 to 96 % ones at the ends; device groups with different laws
     - ``make attribution`` (delvto, factuo, w and l planted on every device kind at tt and ss);
       ``make drift``; three recorded attempts of the ring (doc/runs/drift.md)
     - attempts 0, 1 and 2 missed the spread at tt (0.90, 0.35, 0.15 sigma_noise cold); attempt 3 (idac's law from the attribution) meets it. The attribution stood for attempt 0 and at tt cold for attempt 2; for attempt 3 the groups give 1.55 times the draws' spread, so it does not stand (doc/runs/attribution.md)
   * - R18
     - sigma_noise integrated to 100 GHz
     - ``noise`` integrates over the pi mode's band (ten times its corner) and prints the share
       beyond; ``trimstep`` uses the same figure (``benches/meta_band.ng``)
     - sigma_noise over the band 4.95 / 4.16 / 5.87 nA at tt / slow (-40 C) / fast (85 C), 41-42 % of the power beyond the band printed and left out (``make rho``, ``make drift``)
   * - R19
     - starvers of stages 0-1 near triode at ss, 1.08 V, -40 C; ibp sink headroom never printed
     - rows ``starver_margin`` (at least 50 mV at vdd 1.08 and 1.32) and ``ibp_sink_margin`` (at
       1.08 V) on every corner; ``make crossings``
     - ``starver_margin`` at least 125.1 mV and ``ibp_sink_margin`` at least 240.0 mV (sign-off run); at the crossings at least 107 mV and 194 mV (``make crossings``). The ibp sink lost its cascode (doc/notes, ibp-sink-headroom)
   * - R20
     - the noise bench's point fell to a decided state at ss, 1.32 V, -40 C
     - the pi mode held at its metastable point (``benches/meta_hold.ng``), hold current and node
       spread printed, no figure otherwise; ``noise`` at every crossing
     - the point held at every corner and temperature of ``make drift`` and at the six crossings (at ff, -40 C only with the 1e11-ohm node shunt); ``decide`` and ``drift`` still give no figure at ff, -40 C on the drawn ring (signoff/pending). The model bench holds the point at 27, -40 and 85 C at every corner (hold current within 4.2e-5 nA, nodes within 4.0 mV over the 119 draws that gave figures), with gmin 1e-11 S and direct iteration skipped; one fast draw of 40 gave no figure (``make model-draws``)
   * - R21
     - start-up benches loaded the reference with stand-ins
     - ``startup`` and ``startdead`` load the reference with bias, DAC and ring
       (``benches/startup_circuit.cir``) and take the latest of ref, ibn and idac
     - ``startup`` 5.06 / 11.08 / 4.34 us on the real loads (sign-off run)
   * - R22
     - the start-up leg was never shown needed
     - ``startdead`` (rows ``ref_startup_dead``, ``ref_startup_leg``); the leg-cut fault aimed
       at ``ref_startup_dead``
     - ``startdead`` 0.031 / 0.041 / 0.050 us, leg 4.46 / 4.16 / 2.41 uA in the held state; the leg-cut fault is caught (sign-off run)
   * - R23
     - DNL row ran nominal and took a signed maximum; bit 7 as one m = 128 instance
     - bits 4-7 from 16-unit instances; row ``trim_step_draws`` over 20 draws at tt on the
       absolute step; a reversed step in ``tests/trimstep.test``
     - nominal row met at every corner; ``trim_step_draws`` missed in 2 of 20 draws (0.237) and open in signoff/pending; the reversed-step test passes (``make test``)
   * - R24
     - the drift budget counted one corner
     - spread at most 0.1 sigma_noise at both ends, nominal part at most 0.05: ``make drift`` at
       tt (20 draws), slow and fast (seeds 1-8)
     - tt, slow and fast spreads within 0.1; the nominal part misses 0.05 (0.079 cold at tt, 0.094 / -0.052 at slow) from the drawn ring's offset (``make drift``, attempt 3)
