Chalbit: cases from a second review of the plan
================================================

A second reading of the plan (Chalbit architecture; Chalbit plan: design review) raised the cases
below. Each was checked with the shortest simulation that shows it; the ones that held for the plan
are entered here in short, with what the project now does about them. Figures are from the
schematic (transistors with junction areas and estimated wire loads, not extracted); each names the
run that made it. The project's review table (Chalbit: the design review's findings and what
answers each) carries the first review's findings R1-R16.

Two halves of the ring leaning apart leave a travelling wave at balance
-----------------------------------------------------------------------

*Held for the plan.* A part trimmed to balance whose stages 0-3 lean to one state and stages 4-7 to
the other seeds the ring's odd modes, not its alternating mode: after release two edges about four
stages apart circle the ring. Unequal rise and fall strength does not close their gap (each edge
alternates rising and falling and laps in the same time); only an even/odd difference would, and
the trim nulls exactly that. The bit then follows where the edges meet, not the tilt over the noise.

*Shown.* The ``wave`` bench plants +-5 mV on the eight NMOS starvers in that pattern, trims to
balance and releases for 2 us at balance +-1 LSB. In a copy of the ring without ties the edges
circled for 66 ns at tt and 78 ns at slow (36-44 node crossings) and the pattern moved the
balance by 7 and 17 codes; with +-15 mV at slow the balance left the trim range.

*Done.* Node k is tied to node k+4 (four NMOS ties, gate on ``rel``): the two nodes are equal in
both stable states and in the whole alternating mode, so the ties carry no current there, and
opposite in every odd mode and in the two-edge wave, which they damp. With the ties no wave started
in any run (up to +-15 mV a starver): the planted part decides in 21 ns at tt and 25 ns at slow. The
case is kept as the project's row ``wave_settles`` (the wave bench's decision time, at most 400 ns,
at every corner). Mismatch samples trimmed to their own balance are timed by the ``settle`` bench
(10 samples at tt and at slow, released for 2 us: none unsettled, decisions 20-27 ns).

The trim step and the DNL budget together allow 56 % ones after trim
--------------------------------------------------------------------

*Held for the plan.* With an LSB of sigma_noise/5 at the slow and fast corners and a DNL of +1/2 LSB
at the 127/128 carry, that step is 1.5 LSB; a part balanced in its middle sits 0.15 sigma_noise
from both codes and reads Phi(0.15) = 56.0 % or 44.0 % (limit 45-55 %); even at sigma_noise/6 it
reads 54.97 %. The plan's 54.0 % counted half an LSB and no DNL, and eight mismatch samples a corner
would rarely land in such a gap.

*Done.* The project holds the largest actual code step at the three major carries (63/64,
127/128, 191/192), DNL included, to at most sigma_noise/4.5 at 27 C at every process corner (half a
step then gives at most Phi(1/9) = 54.4 %): the ``trimstep`` bench measures the steps on the DAC in
the macro and the ring's noise current (an estimate from ``.noise``) in one run, and the row
``trim_step_dnl`` holds step_max/sigma_noise <= 0.2222 at tt, slow and fast, each at 27 C. First
figures: 0.162 at tt and 0.147 at slow (``signoff sim signoff/chalbit.toml trimstep``, nominal, no
mismatch). The DAC's own mismatch at the carries is not in this row; ``dacchar`` with samples shows
it.
