* ref: beta multiplier (constant-gm, PTAT) on rppd in weak inversion, self-biased PMOS cascode,
* DC-acting start-up leg.  First cut; sizes are the designer's (see docs/notes/ref-first-cut.md).
*
*   K-pair: M1 (1 unit, 10u/0.5u, diode) and M2 (K = 8 units) with R1 (rppd) in M2's source.
*   Weak inversion: I = U_T*ln(K)/R1 (n drops out with the body effect of M2), PTAT over R.
*   Inversion coefficient of the pair ~0.05-0.1 (I_spec ~0.6 uA a square, W/L = 20, I = 0.65-1.41 uA);
*   refloop prints the measured I_D/I_spec (R5).  Loop gain ~1/(1+lnK) = 0.32.
*   Unit L = 0.5 um on purpose: the reverse short-channel effect keeps M1's V_GS (= its V_DS) above
*   4 U_T at ff/85 C; at L = 1-4 um M1 leaves saturation there and the fast-corner current rises.
*   R1 = 147.4 um of 0.5 um rppd sets ibn = 1.00 uA at tt.
*
*   pb: PMOS mirror gate.  pc: PMOS cascode gate.  M4c's drain is pb and Rc (100 kohm) drops I*Rc from
*   pb to pc: a self-biased cascode.  Every mirror on pb/pc (M3 here, all PMOS copies in bias) runs at
*   the same V_SD as M4, so copies are 1:1 per unit (PMOS unit 1u/2u, cascode unit 2u/0.5u, 0.2 uA).
*
*   Start-up (design review R4, R7): MSw1-3 (three 0.15u/40u PMOS in series, gates at vss, ~50-90 nA)
*   pull su up; MSn (a copy of M1) pulls su to vss once the loop runs.  With zero current su is high and
*   MS1 sinks current from pc, which turns the PMOS mirror on: zero current is no operating point at DC.
*   Running, su ~ 3 mV and MS1 (0.15u/10u at V_GS ~ 0) passes only leakage (~2 nA at ff/85 C/1.32 V).
*
*   Bench hooks (0 V sources; shorts in the layout):
*     Vbrk  the loop's break point, between the M1 diode (vn) and the K-pair's gate (vng)  (refloop)
*     Vm1   the ref branch current into M1                                                (startup)
*     Vsu   the start-up leg's current into the loop (R7)                                  (bias)
.subckt ref vdd vss pb pc
* K-pair
XM1 vn vn vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2 pc vng ns vss sg13_lv_nmos w=10u l=0.5u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Vbrk vng vn 0
XR1 ns vss vss rppd w=0.5e-6 l=147.4e-6
* PMOS mirror 1:1 (5 units a branch) with the self-biased cascode
XM4 s4 pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4c pb pc s4 vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRc pb pc vss rppd w=0.5e-6 l=192e-6
XM3 s3 pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3c d3 pc s3 vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vm1 d3 vn 0
* start-up leg
XMSw1 a1 vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSw2 a2 vss a1 vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSw3 su vss a2 vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSn su vn vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMS1 dsu su vss vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Vsu pc dsu 0
.ends ref
