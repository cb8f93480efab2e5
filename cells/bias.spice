* bias: cascoded mirrors from the reference (pb, pc), and the tracking DAC current.  First cut.
*
*   ibn  sources 1.00 uA (tt) into the ring's NMOS-starver master diode: 5 PMOS units on pb/pc (1:1 with
*        the reference branch; PMOS unit 1u/2u + cascode unit 2u/0.5u, 0.2 uA a unit).
*   leg  1 PMOS unit (0.2 uA, PTAT) into a stacked NMOS diode pair: Nd1 (1u/4u, gate nb) under
*        Nd2 (4u/1u, gate vk).  nb is the NMOS mirror gate, vk = V_GS(Nd1) + V_GS(Nd2) the NMOS
*        cascode gate: every NMOS copy (unit 1u/4u + cascode 4u/1u) runs at V_DS = V_GS(Nd1) like Nd1.
*   ibp  sinks 1.00 uA (tt) from the ring's PMOS master diode (base current of its tilt masters): 5 NMOS units (1:5).
*   idac sinks the DAC master current, 0.25 uA at tt, = PTAT part + CTAT part (tracking law):
*        PTAT: Np/Npc, the narrowest leg copy at four times its length (12.5 nA, 5 % of idac);
*        CTAT: Nf, a source follower on vk whose source sits at ~V_GS(Nd1) (Nd2 and Nf share body
*              bias and roughly current density), across R2 (rppd, 0.5u wide, LCTAT um long):
*              I = V_GS/R_rppd.
*        The mix is set from the attribution of the ring (doc/runs/attribution.md, attempt 2):
*        the starvers' coefficient over the LSB rose 3.6 % to -40 C and fell 5.3 % to 85 C with
*        I_dac +2.2 % / -1.5 %, and the least drift over all planted groups asked the LSB law
*        x1.031 and x0.957 on that. Now I_dac is +6.4 % at -40 C and -5.0 % at 85 C against
*        27 C (dacbias, tt).
*        No self-biased loop here: vk and nb come from the reference, so this cell has no zero state
*        of its own and no loop for refloop (R9 is met by the absence of the loop).
*
*   DAC start-up assist.  The DAC's master and units hang ~25 pF of gate on the idac line (855 units
*        of 20 um2, sized for matching), and at power-up that line rises with vdd; idac alone (then 0.5 uA)
*        then slews it down to its operating point in ~25 us at slow, and the first releases after
*        the ramp saw no trim at all (function at slow, first cycle wrong; doc/notes).  XPD, a small
*        PMOS on the idac line, compares the DAC master's current (scaled ~40x) with XND's ~9 nA
*        (a long copy of the leg): while the line is high XPD is off, xd is low, xa high, and XNA
*        pulls the line down at a few uA; once the master conducts, xd rises to vdd and XNA is off.
*        In operation it draws XND's ~9 nA; XI1 has no static current with xd at a rail.
*
*   THE PTAT:CTAT MIX:
*        XNp L       -- shorter: more PTAT, I_dac rises with T
*        LCTAT (um)  -- longer R2: less CTAT; both set I_dac's size (LSB 0.73 nA at tt)
.subckt bias vdd vss pb pc ibn ibp idac
.param lctat=2250
* ibn: 1.00 uA out
XPn sn pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPnc ibn pc sn vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PTAT leg (0.2 uA) into the stacked NMOS diodes
XPl sl pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPlc vk pc sl vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNd2 vk vk nb vss sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNd1 nb nb vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ibp: 1.00 uA in
* No cascode: ibp only sets the tilt masters' base current, and at ss, 1.08 V, 85 C the ring's
* PMOS diode left a cascode 38 mV short of saturation.
XNo ibp nb vss vss sg13_lv_nmos w=1u l=4u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* idac, PTAT part: a quarter of the narrowest leg copy's current, 5 % of idac
XNp sp nb vss vss sg13_lv_nmos w=0.15u l=16u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNpc idac vk sp vss sg13_lv_nmos w=0.6u l=1u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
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
