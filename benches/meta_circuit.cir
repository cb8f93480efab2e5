* meta_circuit: the circuit of the noise and trimstep benches, held at the ring's metastable point.
* Included by benches/noise.sp and benches/trimstep.sp (their headers say what it simulates): the
* schematic ref, bias, dac (pins through 1 kohm at code 128, outputs through 0 V ammeters Vatp,
* Vatn), ring and latch; I_x (Ix) a bench current source into tp with ac 1; rel held high and clkb
* low by bench sources through 1 kohm; S, the pi-mode sum, a noiseless bench source; .nodeset of
* the eight ring nodes at one value, near the trip point (vdd less the trip device's V_SG).

.options sparse

Vdd vdd 0 {vdd}

* ---- reference and bias ----
Xref vdd 0 pb pc ref
Xbias vdd 0 pb pc ibn ibp idac bias

* ---- code pins through 1 kohm: code 128 ----
Vc0 c0s 0 0
Vc1 c1s 0 0
Vc2 c2s 0 0
Vc3 c3s 0 0
Vc4 c4s 0 0
Vc5 c5s 0 0
Vc6 c6s 0 0
Vc7 c7s 0 {vdd}
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rc4 c4s c4 1k
Rc5 c5s c5 1k
Rc6 c6s c6 1k
Rc7 c7s c7 1k
XDAC vdd 0 idac c0 c1 c2 c3 c4 c5 c6 c7 dtp dtn dac
Vatp dtp tp 0
Vatn dtn tn 0

* ---- I_x into tp: the noise analysis's input (bench element) ----
Ix vdd tp dc 0 ac 1

* ---- released ring, precharging latch: bench levels through 1 kohm ----
Vrel rels 0 {vdd}
Rrel rels rel 1k
Vclkb clkbs 0 0
Rclkb clkbs clkb 1k

XRING vdd 0 rel ibn ibp tp tn qa qb ring
XLATCH vdd 0 clkb qa qb bit latch
Cbit bit 0 2f

* ---- pi-mode sum (bench, noiseless) ----
Bs s 0 V = (v(xring.n0) - v(xring.n1) + v(xring.n2) - v(xring.n3) + v(qb) - v(qa) + v(xring.n6) - v(xring.n7))/8

* ---- loop hold at n7 (off unless a bench sets Vkhold) ----
* Bhold puts a current into n7 that follows S - Sref at DC only (Rhf, Chf: a 1e12 s low-pass), so
* the pi mode is held while every other mode stays the ring's own; a bench moves Vsref until the
* hold current is zero. Vkhold is the gain in A/V.
Vkhold nkhold 0 0
Vsref nsref 0 0
Rhf s shf 1
Chf shf 0 1e12
Bhold 0 xring.n7 I = v(nkhold)*(v(shf) - v(nsref))

* probe into n0 for the mode's own band (ac 0 unless a bench sets it)
Iprobe 0 xring.n0 dc 0 ac 0

* temperature, read by the control block
Btemp ntemp 0 V = temper

* ---- the metastable point: all eight nodes at one value, near vdd - V_SG of XPI ----
.nodeset v(xring.n0)={vdd-0.5} v(xring.n1)={vdd-0.5} v(xring.n2)={vdd-0.5} v(xring.n3)={vdd-0.5}
.nodeset v(qb)={vdd-0.5} v(qa)={vdd-0.5} v(xring.n6)={vdd-0.5} v(xring.n7)={vdd-0.5}


* Every operating point of the drawn ring converges in gmin stepping with this shunt (10 pA per
* volt on every node, alike on every ring node); without it the point at ff, -40 C fell back to a
* transient operating point, which the hold's 1e12 s low-pass cannot follow.
.option rshunt=1e11
