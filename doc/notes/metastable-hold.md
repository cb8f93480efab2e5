# A voltage hold on one ring node found no metastable point

**Seen.** The noise bench held n7 with a voltage source and swept it for the zero of the hold
current (schematic, tt). The current jumped from -1.2 uA to +2.0 uA between two 2 mV steps, and
an operating point started at any voltage inside that step landed on the other branch: bisection
and secant steps ended at 2 uA, never near zero.

**Cause.** With n7 forced, the ties (k to k+4) still close four-stage loops such as n2 to n6 and
back, which are bistable on their own. The forced ring therefore has folds, and the metastable
point lies on a branch that a sweep cannot follow.

**Fix.** The hold acts on the pi mode alone: a current into n7 proportional to S - Sref (S the
pi-mode sum), through a 1e12 s low-pass so that it acts at DC only. Sref is moved by secant steps
until the hold current is zero (below 1e-6 nA at tt, slow and fast, -40 to 85 C), and .ac and
.noise see the free ring.
