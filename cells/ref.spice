* ----------------------------------------------------------------------------------------------
* ref.spice: beta-multiplier current reference on rppd, with start-up leg
* ----------------------------------------------------------------------------------------------
* Vbrk, Vcas, Vm1 and Vsu are 0 V bench hooks (loop breaks, branch and leg ammeters); they become
* shorts when the reference is drawn.

.subckt ref vdd vss pb pc

* K-pair and its cascodes
XM1 vn vn vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ IC 0.05-0.06; 0.5u keeps V_GS near 0.1 V at ff, 85 C
XMc1 vc vc vn vss sg13_lv_nmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 1u: less barrier lowering than 0.5u
XM2 d2 vng ns vss sg13_lv_nmos w=10u l=0.5u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ K = 8
XMc2 pc vcg d2 vss sg13_lv_nmos w=10u l=1u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ K units: V_DS(M2) = V_DS(M1)
Vbrk vng vn 0 $ refloop: main loop break
Vcas vcg vc 0 $ refloop: cascode loop break
XR1 ns vss vss rppd w=0.5e-6 l=119.5e-6 $ ibn 1.00 uA at tt

* PMOS mirror 1:1, self-biased cascode
XM4 s4 pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 units of 0.2 uA, as every pb copy
XM4c pb pc s4 vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRc pb pc vss rppd w=0.5e-6 l=192e-6 $ 100 kohm: I*Rc from pb to pc
XM3 s3 pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3c d3 pc s3 vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vm1 d3 vc 0 $ branch ammeter (startup, startdead)

* start-up leg
XMSw1 a1 vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ six in series: weak pull-up
XMSw2 a2 vss a1 vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSw3 a3 vss a2 vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSw4 a4 vss a3 vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSw5 a5 vss a4 vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSw6 su vss a5 vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* MSn, MSm in series, so that their leakage at V_GS = 0 stays below the pull-up at ff, 85 C
XMSn su vn sx  vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSm sx vn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1 dsu su vss vss sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.9-7.8 uA into pc when dead
Vsu pc dsu 0 $ leg ammeter (bias, startdead)

.ends ref
