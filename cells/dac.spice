* dac: 8-bit binary-weighted differential trim current DAC (Chalbit, sg13_lv)
*
* Ports: vdd vss idac c0..c7 tp tn
*   idac   the bias SINKS idac (tracking law, about 0.25 uA at tt) out of the PMOS master diode (XMM0-XMM43);
*   c0..c7 trim code pins (c7 = MSB), full-swing CMOS levels;
*   tp, tn outputs: currents flow OUT of the DAC INTO the ring's tilt masters (tp: the even stages'
*          tilt units, tn: the odd stages'), quiet DC nodes at 0.11 to 0.28 V.
*
* Function: every unit source is a PMOS mirror of the master. Bit k has 2^k units, in instances of
* at most 16 units (m <= 16 on the kit device; bits 4-7 repeat a 16-unit instance 1, 2, 4 and 8
* times). The kit scales delvto and factuo by 1/sqrt(m) but draws w and l once per instance, so a
* single m = 128 instance would move all of bit 7's units together in w and l (design review R23).
* Never one instance across bits. Bit k's units go to tp when ck = 1 and to tn when ck = 0, so
*   I(tp) - I(tn) = (2c - 255)*I_u,   I(tp) + I(tn) = 255*I_u,   LSB = 2*I_u,
* zero tilt at mid-code, higher code => more current into tp => more ones. Both halves come from the
* one current idac, so both follow its temperature law; both sides see the same switches, junctions
* and wire, so capacitance and leakage are equal on tp and tn.
*
* THE UNIT RATIO (the one place it is set): a unit is one PMOS W=1u L=20u; the master diode is
* NMAST = 700 such units (43 instances of 16 and one of 12, XMM0-XMM43), so I_u = idac/700 (0.36 nA
* at idac = 0.25 uA: LSB = 2*I_u = 0.72 nA at tt). Sized on the extracted ring, whose noise
* current is 5.0 nA at tt over the pi mode's band (an estimate from .noise), 10 % below the
* schematic's: with NMAST = 600 the LSB was sigma_noise/5.8 at tt (budget sigma_noise/6) and
* about sigma_noise/4.4 at fast, -40 C (budget sigma_noise/5). sigma_mm is 10.8 nA over 20 draws
* at tt (schematic), so the half range of 127.5 LSB is about 8 sigma_mm (budget 4).
* Same geometry for master and units, so the ratio is a pure device count and does not move with
* temperature or process.
*
* Sizes:
*   units   W=1u L=20u: 20 um2 a unit, sigma_VT = 2.2 mV.um/sqrt(20 um2) = 0.49 mV; at 1 nA
*           (IC ~ 0.2, gm/I ~ 25 /V) sigma(I_u)/I_u ~ 1.3 %; the 127/128 carry step then has a
*           mismatch spread of sqrt(255)*1.3 % ~ 0.2 LSB (estimate; the trimstep bench measures the
*           carries over mismatch draws).
*           Long L also gives the unit an output resistance far above what the nA tilt needs, so
*           no cascode: tp and tn sit at matched master-diode voltages, and the unit's drain moves
*           only by their difference (a few mV) when its bit toggles.
*   switches NMOS W=0.2u L=0.13u (minimum gate area), bulk at vss, gates driven rail to rail.
*           An OFF NMOS (gate 0 V) sees only the tp/tn voltage across its gate and junctions. With
*           the ring's tilt masters that is 0.11 V at fast (ff, 1.32 V, 85 C), and the off side
*           leaks 37.9 pA there (LSB/20 with the 700-unit master, against LSB/500; dacchar at
*           fast); with the earlier masters at 0.19 V it leaked 2.2 pA. PMOS switches were tried first and leaked 86 pA there (gate-
*           drain tunnelling and gate-edge junction current with ~1.1 V across the off gate); larger
*           NMOS switches lose the tilt to on-state gate tunnelling (W=1u L=0.5u reversed the MSB
*           step at fast), so minimum area it is. On (gate vdd) it passes up to 128 nA with
*           V_GS >= 0.7 V at slow. One pair per bit, tp and tn alike, so both sides carry the same
*           junctions.
*   code inverters W=0.3u/0.6u L=0.3u: two per bit (complement and a buffer of the same size), so
*           both switch gates are driven alike; L=0.3u cuts their static leakage; no static
*           current with the pins at the rails.

.subckt dac vdd vss idac c0 c1 c2 c3 c4 c5 c6 c7 tp tn

* master diode: NMAST = 700 units (sets I_u = idac/700), 43 x 16 + 12
XMM0  idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM1  idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM2  idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM3  idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM4  idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM5  idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM6  idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM7  idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM8  idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM9  idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM10 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM11 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM12 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM13 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM14 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM15 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM16 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM17 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM18 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM19 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM20 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM21 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM22 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM23 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM24 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM25 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM26 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM27 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM28 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM29 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM30 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM31 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM32 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM33 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM34 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM35 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM36 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM37 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM38 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM39 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM40 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM41 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM42 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM43 idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=12 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gate line along the master and the 255 units
xw_idac idac vss cparasitic c=20f

* unit sources, drain node sk (the bit's switch pair source); bits 4-7 in 16-unit instances
XMU0   s0 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU1   s1 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU2   s2 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3   s3 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4_0 s4 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU5_0 s5 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU5_1 s5 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU6_0 s6 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU6_1 s6 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU6_2 s6 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU6_3 s6 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU7_0 s7 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU7_1 s7 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU7_2 s7 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU7_3 s7 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU7_4 s7 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU7_5 s7 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU7_6 s7 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU7_7 s7 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bit-node wire loads, grow with the bit's unit count
xw_s0 s0 vss cparasitic c=1f
xw_s1 s1 vss cparasitic c=1f
xw_s2 s2 vss cparasitic c=1.5f
xw_s3 s3 vss cparasitic c=2f
xw_s4 s4 vss cparasitic c=3f
xw_s5 s5 vss cparasitic c=5f
xw_s6 s6 vss cparasitic c=9f
xw_s7 s7 vss cparasitic c=17f

* steering (NMOS, bulk at vss): bit k to tp through XSPk (gate ckd_k, high when ck = 1), to tn
* through XSNk (gate ckb_k, high when ck = 0)
XSP0 tp ckd0 s0 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSN0 tn ckb0 s0 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSP1 tp ckd1 s1 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSN1 tn ckb1 s1 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSP2 tp ckd2 s2 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSN2 tn ckb2 s2 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSP3 tp ckd3 s3 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSN3 tn ckb3 s3 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSP4 tp ckd4 s4 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSN4 tn ckb4 s4 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSP5 tp ckd5 s5 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSN5 tn ckb5 s5 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSP6 tp ckd6 s6 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSN6 tn ckb6 s6 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSP7 tp ckd7 s7 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSN7 tn ckb7 s7 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
* output wire loads inside the DAC, equal on both sides
xw_tp tp vss cparasitic c=10f
xw_tn tn vss cparasitic c=10f

* code inverters: ckb_k = NOT ck (complement), ckd_k = NOT ckb_k (buffered ck), same size
XIB0N ckb0 c0 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIB0P ckb0 c0 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XID0N ckd0 ckb0 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XID0P ckd0 ckb0 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIB1N ckb1 c1 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIB1P ckb1 c1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XID1N ckd1 ckb1 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XID1P ckd1 ckb1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIB2N ckb2 c2 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIB2P ckb2 c2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XID2N ckd2 ckb2 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XID2P ckd2 ckb2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIB3N ckb3 c3 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIB3P ckb3 c3 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XID3N ckd3 ckb3 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XID3P ckd3 ckb3 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIB4N ckb4 c4 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIB4P ckb4 c4 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XID4N ckd4 ckb4 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XID4P ckd4 ckb4 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIB5N ckb5 c5 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIB5P ckb5 c5 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XID5N ckd5 ckb5 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XID5P ckd5 ckb5 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIB6N ckb6 c6 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIB6P ckb6 c6 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XID6N ckd6 ckb6 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XID6P ckd6 ckb6 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIB7N ckb7 c7 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIB7P ckb7 c7 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XID7N ckd7 ckb7 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XID7P ckd7 ckb7 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends dac
