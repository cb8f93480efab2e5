* bias: cascoded mirrors from the reference (pb, pc), and the tracking DAC current.  First cut.
*
*   ibn  sources 1.00 uA (tt) into the ring's NMOS-starver master diode: 5 PMOS units on pb/pc (1:1 with
*        the reference branch; PMOS unit 1u/2u + cascode unit 2u/0.5u, 0.2 uA a unit).
*   leg  1 PMOS unit (0.2 uA, PTAT) into a stacked NMOS diode pair: Nd1 (1u/4u, gate nb) under
*        Nd2 (4u/1u, gate vk).  nb is the NMOS mirror gate, vk = V_GS(Nd1) + V_GS(Nd2) the NMOS
*        cascode gate: every NMOS copy (unit 1u/4u + cascode 4u/1u) runs at V_DS = V_GS(Nd1) like Nd1.
*   ibp  sinks 1.00 uA (tt) from the ring's PMOS master diode (base current of its tilt masters): 5 NMOS units (1:5).
*   idac sinks the DAC master current, 0.25 uA at tt, = PTAT part + CTAT part (tracking law):
*        PTAT: Np/Npc, a copy of the leg of width WPTAT (um, unit 1u = 0.2 uA);
*        CTAT: Nf, a source follower on vk whose source sits at ~V_GS(Nd1) (Nd2 and Nf share body
*              bias and roughly current density), across R2 (rppd, 0.5u wide, LCTAT um long):
*              I = V_GS/R_rppd.
*        The ring's offset is carried by its NMOS starvers in moderate inversion, whose coefficient
*        rises about 5 % to -40 C and falls about 5 % to 85 C against 1/R, so I_dac is mostly
*        CTAT: +1.9 % at -40 C and -1.3 % at 85 C against 27 C (op, tt).
*        No self-biased loop here: vk and nb come from the reference, so this cell has no zero state
*        of its own and no loop for refloop (R9 is met by the absence of the loop).
*
*   DAC start-up assist.  The DAC's master and units hang ~25 pF of gate on the idac line (855 units
*        of 20 um2, sized for matching), and at power-up that line rises with vdd; idac alone (0.5 uA)
*        then slews it down to its operating point in ~25 us at slow, and the first releases after
*        the ramp saw no trim at all (function at slow, first cycle wrong; doc/notes).  XPD, a small
*        PMOS on the idac line, compares the DAC master's current (scaled ~40x) with XND's ~9 nA
*        (a long copy of the leg): while the line is high XPD is off, xd is low, xa high, and XNA
*        pulls the line down at a few uA; once the master conducts, xd rises to vdd and XNA is off.
*        In operation it draws XND's ~9 nA; XI1 has no static current with xd at a rail.
*
*   THE PTAT:CTAT MIX:
*        WPTAT = 0.15 (um)  -- the narrowest leg copy; more width: more PTAT, I_dac rises with T
*        LCTAT = 2600 (um)  -- longer R2: less CTAT; both set I_dac's size (LSB 0.85 nA at tt)
.subckt bias vdd vss pb pc ibn ibp idac
.param wptat=0.15 lctat=2600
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
* DAC start-up assist (see header)
* XPD 4 x W=1u L=2u: ~36 nA once the line is settled (9 nA each at tt, op), off at power-up
XPD xd idac vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* XND W=0.15u L=40u on nb: 8.9 nA at tt (op; the narrow channel gives 3x its W/L ratio to the leg
* unit), a quarter of XPD's settled current; PTAT, so the ratio is 5.5 at slow and ~3 at fast
XND xd nb vss vss sg13_lv_nmos w=0.15u l=40u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* XI1 inverter, L=0.5u: xd moves slowly, so a long channel keeps its crowbar current small
XI1P xa xd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI1N xa xd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* XNA W=0.3u L=2u: a few uA pull-down on the idac line while xa is high
XNA idac xa vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xw_xd xd vss cparasitic c=0.5f
xw_xa xa vss cparasitic c=0.5f
.ends bias
