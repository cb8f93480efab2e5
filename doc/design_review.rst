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
     - @R1@
   * - R2
     - at balance, travelling edges may circle the ring
     - ties from node k to node k+4 in ``cells/ring.spice``; ``wave`` (a part whose halves lean
       apart, trimmed to balance, 2 us release; row ``wave_settles``); ``make settle`` (10
       mismatch samples at tt and slow at their own balance +-1 LSB)
     - @R2@
   * - R3
     - the DAC on a switching node adds a charge tilt
     - the DAC feeds two quiet DC nodes, tp and tn, the gates of the ring's tilt units (one in
       every stage since the second drift design; the plan had own master diodes for stages 0
       and 1); ``decide`` prints v(n0) - v(n4) in the first 5 ns after release
     - @R3@
   * - R4
     - a dead reference passed start-up
     - ``startup`` takes the last upward crossing and prints 1000 below half the typical value;
       ``startdead`` releases the loop from zero current (rows ``ref_startup_dead``,
       ``ref_startup_leg``); planted faults ``startup_leg_cut`` and ``ref_k_swapped``; the
       measurement's tests (``tests/startup_t90.test``)
     - @R4@
   * - R5
     - loop gain at fast
     - ``refloop`` prints the pair's I_D/I_spec beside the margin; ``make crossings`` at ff,
       1.08 V, 85 C
     - @R5@
   * - R6
     - trim residual at the limit
     - LSB sized against the noise over the pi mode's band; ``trimstep`` (row
       ``trim_step_dnl`` at every corner, ``trim_step_draws`` over 20 draws); the sequencer's
       final compare
     - @R6@
   * - R7
     - start-up leg current spends the fast-corner margin
     - ``bias`` at fast prints the leg's current and the margin 1.386/ibn
     - @R7@
   * - R8
     - tracking law ignored rppd's TC
     - ``dacbias`` prints idac's law; ``make tracking`` (planted offset, -40, 27, 85 C); ``make
       drift`` (R15 revised)
     - @R8@
   * - R9
     - a second self-biased leg with its own zero state
     - ``startup`` takes the latest of the reference branch, ibn and idac; ``refloop`` takes the
       worst loop
     - @R9@
   * - R10
     - starvers in triode at slow
     - ``noise`` prints each starver's V_DS - V_DSsat at the metastable point (row
       ``starver_margin`` at vdd 1.08 and 1.32 on every corner); rho from the drift draws
     - @R10@
   * - R11
     - off-switch leakage at 85 C
     - ``dacchar`` at fast prints the off side's leakage against the LSB; ``make crossings``
     - @R11@
   * - R12
     - supply measured at the fastest decision
     - ``supply`` measures codes 0, c, c+1 and 255 and takes the largest (its tests in
       ``tests/supply.test``)
     - @R12@
   * - R13
     - CI time
     - ``.ci/run`` prints each bench's minutes and the time of ``make check``
     - @R13@
   * - R14
     - model's code against the transistors' c + 1/2
     - the agreement bench, with the model
     - not run: the model is not built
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
they damp. The case is the project's row ``wave_settles`` (at most 400 ns at every corner): @WAVE@

The trim step and the DNL budget together allow 56 % ones after trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With an LSB of sigma_noise/5 and a DNL of +1/2 LSB at the 127/128 carry, that step is 1.5 LSB, and a
part balanced in its middle reads Phi(0.15) = 56.0 %. The project holds the largest actual step at
the three major carries, DNL included, to at most sigma_noise/4.5 at 27 C (half a step then gives
at most Phi(1/9) = 54.4 %): row ``trim_step_dnl`` at tt, slow and fast on nominal models and row
``trim_step_draws`` over 20 draws at tt (R23). @STEP@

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
     - @R15@
   * - R17
     - a single 27 C trim left 9 to 96 % ones at the ends; device groups with different laws
     - ``make attribution`` (delvto, factuo, w and l planted on every device kind at tt and ss);
       ``make drift``; three recorded attempts of the ring (doc/runs/drift.md)
     - @R17@
   * - R18
     - sigma_noise integrated to 100 GHz
     - ``noise`` integrates over the pi mode's band (ten times its corner) and prints the share
       beyond; ``trimstep`` uses the same figure (``benches/meta_band.ng``)
     - @R18@
   * - R19
     - starvers of stages 0-1 near triode at ss, 1.08 V, -40 C; ibp sink headroom never printed
     - rows ``starver_margin`` (at least 50 mV at vdd 1.08 and 1.32) and ``ibp_sink_margin`` (at
       1.08 V) on every corner; ``make crossings``
     - @R19@
   * - R20
     - the noise bench's point fell to a decided state at ss, 1.32 V, -40 C
     - the pi mode held at its metastable point (``benches/meta_hold.ng``), hold current and node
       spread printed, no figure otherwise; ``noise`` at every crossing
     - @R20@
   * - R21
     - start-up benches loaded the reference with stand-ins
     - ``startup`` and ``startdead`` load the reference with bias, DAC and ring
       (``benches/startup_circuit.cir``) and take the latest of ref, ibn and idac
     - @R21@
   * - R22
     - the start-up leg was never shown needed
     - ``startdead`` (rows ``ref_startup_dead``, ``ref_startup_leg``); the leg-cut fault aimed
       at ``ref_startup_dead``
     - @R22@
   * - R23
     - DNL row ran nominal and took a signed maximum; bit 7 as one m = 128 instance
     - bits 4-7 from 16-unit instances; row ``trim_step_draws`` over 20 draws at tt on the
       absolute step; a reversed step in ``tests/trimstep.test``
     - @R23@
   * - R24
     - the drift budget counted one corner
     - spread at most 0.1 sigma_noise at both ends, nominal part at most 0.05: ``make drift`` at
       tt (20 draws), slow and fast (seeds 1-8)
     - @R24@
