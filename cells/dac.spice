* ----------------------------------------------------------------------------------------------
* dac.spice: 8-bit binary-weighted differential trim current DAC
* ----------------------------------------------------------------------------------------------
* A bit of 2^k units is built from instances of at most 16 units, and no instance spans two bits:
* the kit draws w and l once per instance, whatever its m.

.subckt dac vdd vss idac c0 c1 c2 c3 c4 c5 c6 c7 tp tn

* master diode: 700 units (43 x 16 + 12), so I_u = idac/700
XMM0  idac idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the units' geometry: a pure count ratio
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

* unit sources, drain sk; bits 4-7 in 16-unit instances
XMU0   s0 idac vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 20 um2 for matching; long L, no cascode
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

* steering, NMOS with bulk at vss: bit k to tp when ck = 1, to tn when ck = 0
XSP0 tp ckd0 s0 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ minimum area: least gate tunnelling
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

* code inverters: ckb_k = NOT ck, ckd_k = NOT ckb_k, alike so both switch gates move alike
XIB0N ckb0 c0 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.3u cuts static leakage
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
