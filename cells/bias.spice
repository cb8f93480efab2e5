* ----------------------------------------------------------------------------------------------
* bias.spice: cascoded bias mirrors and the tracking DAC current
* ----------------------------------------------------------------------------------------------

.subckt bias vdd vss pb pc ibn ibp idac

.param lctat=2250

* ibn, 1.00 uA out
XPn sn pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 units, 1:1 with the ref branch
XPnc ibn pc sn vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PTAT leg (0.2 uA) into the stacked NMOS diodes
XPl sl pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit, 0.2 uA
XPlc vk pc sl vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNd2 vk vk nb vss sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ vk: NMOS cascode gate
XNd1 nb nb vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ibp in, no cascode
* ibp only sets the tilt masters' base current, and at ss, 1.08 V, 85 C the ring's PMOS diode
* left a cascode 38 mV short of saturation.
XNo ibp nb vss vss sg13_lv_nmos w=1u l=4u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 leg units

* idac, PTAT part
XNp sp nb vss vss sg13_lv_nmos w=0.15u l=16u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 12.5 nA, 5 % of idac; shorter is more PTAT
XNpc idac vk sp vss sg13_lv_nmos w=0.6u l=1u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* idac, CTAT part: V_GS / R2
XNf idac vk sc vss sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ follower, density of Nd2
XR2 sc vss vss rppd w=0.5e-6 l={lctat*1e-6} $ longer is less CTAT

* DAC start-up assist
* The DAC's ~25 pF gate line rises with vdd at power-up; XNA pulls it down while the master
* conducts less than XND's reference, and is off in operation.
XPD xd idac vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ~36 nA settled, off at power-up
* XND: the narrow channel gives it 3x the current of its W/L against the leg unit
XND xd nb vss vss sg13_lv_nmos w=0.15u l=40u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 8.9 nA at tt, a quarter of XPD
XI1P xa xd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.5u: little crowbar as xd moves slowly
XI1N xa xd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNA idac xa vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ a few uA while xa is high
xw_xd xd vss cparasitic c=0.5f
xw_xa xa vss cparasitic c=0.5f
.ends bias
