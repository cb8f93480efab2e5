* ref: beta multiplier (constant-gm, PTAT) on rppd in weak inversion, with NMOS cascodes that hold the
* K-pair at equal V_DS, a self-biased PMOS cascode and a DC-acting start-up leg.
*
*   K-pair: M1 (1 unit, 10u/0.5u, diode) and M2 (K = 8 units) with R1 (rppd) in M2's source.
*   Weak inversion: I = U_T*ln(K)/R1 (n drops out with the body effect of M2), PTAT over R.
*   W/L = 20 a unit keeps the pair's inversion coefficient at 0.05-0.06 (refloop's ic_m1), under the
*   0.1 at which the loop gain stays near 1/(1+lnK) = 0.32 (Chalbit plan: design review, R5).
*   Unit L = 0.5 um on purpose: the reverse short-channel effect keeps M1's V_GS (= its V_DS) near
*   0.1 V (3.3 U_T) at ff/85 C; longer units have a lower threshold and sit nearer the triode edge there.
*
*   Mc1, Mc2: NMOS cascodes, Mc1 (1 unit, 10u/1u) diode-connected above M1, Mc2 (K = 8 units) above M2,
*   gates tied at vc.  In weak inversion Mc2 = K x Mc1 at the same current puts M2's drain U_T*lnK above
*   vn, while R1 puts M2's source U_T*lnK above vss: V_DS(M2) = V_DS(M1).  Without them M2's drain was
*   pc and its V_DS 0.2-0.65 V above M1's: the pair's drain-induced barrier lowering then added about
*   30-35 mV of V(ns) per volt of that difference to U_T*lnK (est. from the operating points), a term
*   that grows with vdd and temperature; ibn at fast was 1.413 uA against the 1.386 uA limit
*   (U_T*lnK/R alone gives 1.311 times tt).  With equal V_DS, barrier lowering and M1's nearness to
*   the triode edge at ff/85 C act alike on M1 and M2 and mostly drop out: ibn at fast is now 1.330
*   times tt (est.: the rest is the pair's weak-to-moderate inversion and the 18 mV still between the
*   two V_DS at fast).  Cascode L = 1 um: less barrier lowering between Mc1 (V_DS = its own V_GS)
*   and Mc2 (V_DS up to 0.66 V at fast) than at 0.5 um; W/L = 10: weak inversion, as the law above needs.
*   Headroom at slow (1.08 V, -40 C): vc = V_GS(M1) + V_GS(Mc1) leaves M3c and Mc2 out of triode;
*   refloop prints the pair's V_DS and those two margins (vds_m1_mv, vds_m2_mv, vds_mc2_mv, vsd_m3c_mv).
*   vc also drives Mc2's gate: a second, local loop vc -> Mc2 -> pc -> PMOS mirror -> M3c -> vc, through
*   M2's output conductance only; refloop breaks it at Vcas and reports the smaller margin of the two.
*   R1 = 119.5 um of 0.5 um rppd sets ibn = 1.00 uA at tt.
*
*   pb: PMOS mirror gate.  pc: PMOS cascode gate.  M4c's drain is pb and Rc (100 kohm) drops I*Rc from
*   pb to pc: a self-biased cascode.  Every mirror on pb/pc (M3 here, all PMOS copies in bias) runs at
*   the same V_SD as M4, so copies are 1:1 per unit (PMOS unit 1u/2u, cascode unit 2u/0.5u, 0.2 uA).
*
*   Start-up (design review R4, R7, R22): MSw1-6 (six 0.15u/40u PMOS in series, gates at vss)
*   pull su up; MSn and MSm (two 4u/0.5u in series on vn) pull it to vss once the loop runs.  With
*   zero current su is high and MS1 (0.3u/10u) sinks 0.9-7.8 uA from pc at every corner and
*   crossing, which turns the PMOS mirror on.  The pull-down must leak less than the pull-up at
*   V_GS = 0 on ff at 85 C, and sink more than it once the loop runs on ss at -40 C and 1.32 V.  A
*   single 10u/0.5u pull-down leaked as much as three pull-ups at 85 C (su at 30 mV, the leg sank
*   ~3 nA); the series pair with three pull-ups let su rise to 0.48 V once running at ss, 1.32 V,
*   -40 C, and the leg then added 116 nA to the loop.  Running, su now sits 4-36 mV above vss and the
*   leg passes at most 1.6 nA.  Near zero current the loop's own gain is about K > 1, so it also
*   leaves the dead state on leakage where that is large enough: from the held dead state
*   (benches/startdead.sp) a cut leg leaves the reference dead at slow.
*
*   Figures (schematic; signoff 1.6c, ngspice-45; signoff sim signoff/chalbit.toml bias startup
*   startdead refloop --corner tt,slow,fast; bias, startup and startdead load the reference with
*   the macro):
*                          tt       slow     fast
*     bias.ibias_ua        1.0005   0.7034   1.3305      (limits 0.99-1.01 at tt; 0.606-1.386)
*     startup.t90_us       5.06     11.20    4.34        (limit 20)
*     startdead.t90_us     0.031    0.041    0.050       (limit 20, from the held dead state)
*     startdead leg, uA    4.46     4.16     2.41        (leg_dead_ua, at least 0.5)
*     refloop margin, dB   9.94     9.79     10.43       (limit 6; loop gain 0.318 / 0.324 / 0.301)
*     cascode loop, dB     17.75    17.57    18.11       (cas_margin_db; the figure takes the smaller)
*     refloop ic_m1        0.057    0.053    0.061
*     V_DS M1 / M2, mV     190/197  286/283  103/121     (vds_m1_mv / vds_m2_mv)
*     Mc2 V_DS, M3c V_SD   429/658  200/384  658/919     (vds_mc2_mv / vsd_m3c_mv, mV)
*     bias startup_leak_na 0.044    0.0002   1.53        (budget 10 at fast)
*
*   Bench hooks (0 V sources; shorts in the layout):
*     Vbrk  the loop's break point, between the M1 diode (vn) and the K-pair's gate (vng)  (refloop)
*     Vcas  the cascode loop's break point, between vc and Mc2's gate (vcg)                 (refloop)
*     Vm1   the ref branch current into Mc1 and M1                                          (startup)
*     Vsu   the start-up leg's current into the loop (R7)                                   (bias)
.subckt ref vdd vss pb pc
* K-pair and its cascodes
XM1 vn vn vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMc1 vc vc vn vss sg13_lv_nmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2 d2 vng ns vss sg13_lv_nmos w=10u l=0.5u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMc2 pc vcg d2 vss sg13_lv_nmos w=10u l=1u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Vbrk vng vn 0
Vcas vcg vc 0
XR1 ns vss vss rppd w=0.5e-6 l=119.5e-6
* PMOS mirror 1:1 (5 units a branch) with the self-biased cascode
XM4 s4 pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4c pb pc s4 vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRc pb pc vss rppd w=0.5e-6 l=192e-6
XM3 s3 pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3c d3 pc s3 vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vm1 d3 vc 0
* start-up leg
XMSw1 a1 vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSw2 a2 vss a1 vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSw3 a3 vss a2 vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSw4 a4 vss a3 vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSw5 a5 vss a4 vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSw6 su vss a5 vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* MSn, MSm: two in series, so that their leakage at V_GS = 0 stays below the pull-up at ff, 85 C
XMSn su vn sx  vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSm sx vn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1 dsu su vss vss sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Vsu pc dsu 0
.ends ref
