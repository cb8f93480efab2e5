* bias: cascoded mirrors from the reference (pb, pc), and the tracking DAC current.  First cut.
*
*   ibn  sources 1.00 uA (tt) into the ring's NMOS-starver master diode: 5 PMOS units on pb/pc (1:1 with
*        the reference branch; PMOS unit 1u/2u + cascode unit 2u/0.5u, 0.2 uA a unit).
*   leg  1 PMOS unit (0.2 uA, PTAT) into a stacked NMOS diode pair: Nd1 (1u/4u, gate nb) under
*        Nd2 (4u/1u, gate vk).  nb is the NMOS mirror gate, vk = V_GS(Nd1) + V_GS(Nd2) the NMOS
*        cascode gate: every NMOS copy (unit 1u/4u + cascode 4u/1u) runs at V_DS = V_GS(Nd1) like Nd1.
*   ibp  sinks 1.00 uA (tt) from the ring's PMOS-starver master diode: 5 NMOS units (1:5).
*   idac sinks the DAC master current, ~0.51 uA at tt, = PTAT part + CTAT part (tracking law, R8):
*        PTAT: Np/Npc, a copy of the leg of width WPTAT (um, unit 1u = 0.2 uA);
*        CTAT: Nf, a source follower on vk whose source sits at ~V_GS(Nd1) (Nd2 and Nf share body
*              bias and roughly current density), across R2 (rppd, 0.5u wide, LCTAT um long):
*              I = V_GS/R_rppd.
*        I_dac*R_rppd is flat from -40 to 85 C at tt (I_dac falls ~170 ppm/K with rppd's own TC).
*        No self-biased loop here: vk and nb come from the reference, so this cell has no zero state
*        of its own and no loop for refloop (R9 is met by the absence of the loop).
*
*   THE PTAT:CTAT MIX (retune from a ring bench with a planted offset, architecture R8):
*        WPTAT = 0.61  (um)  -- more width: more PTAT, I_dac rises with T
*        LCTAT = 1315  (um)  -- longer R2: less CTAT, I_dac rises with T; both set I_dac's size
*        Fitted at tt by benches/dacbias.sp (I_dac*R flat within +-0.3 % over -40/27/85 C).
.subckt bias vdd vss pb pc ibn ibp idac
.param wptat=0.61 lctat=1315
* ibn: 1.00 uA out
XPn sn pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPnc ibn pc sn vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PTAT leg (0.2 uA) into the stacked NMOS diodes
XPl sl pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPlc vk pc sl vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNd2 vk vk nb vss sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNd1 nb nb vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ibp: 1.00 uA in
XNo so nb vss vss sg13_lv_nmos w=1u l=4u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNoc ibp vk so vss sg13_lv_nmos w=4u l=1u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* idac, PTAT part (width wptat)
XNp sp nb vss vss sg13_lv_nmos w={wptat*1u} l=4u ng=1 m=1 as={wptat*0.34p} ad={wptat*0.34p} ps={2*(wptat+0.34)*1u} pd={2*(wptat+0.34)*1u}
XNpc idac vk sp vss sg13_lv_nmos w={4*wptat*1u} l=1u ng=1 m=1 as={4*wptat*0.34p} ad={4*wptat*0.34p} ps={2*(4*wptat+0.34)*1u} pd={2*(4*wptat+0.34)*1u}
* idac, CTAT part: V_GS / R2 (length lctat)
XNf idac vk sc vss sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR2 sc vss vss rppd w=0.5e-6 l={lctat*1e-6}
.ends bias
