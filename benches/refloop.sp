* refloop: loop gain of the reference's self-biased loops (figure refloop.gain_margin_db)
* ----------------------------------------------------------------------------------------------
* refloop.sp: double injection at each loop's break point
* ----------------------------------------------------------------------------------------------
* Simulates the schematic ref and bias with MOS diodes as loads, and a second copy of both for
* the current injection. Prints gain_margin_db (the smaller of ref_margin_db and cas_margin_db),
* the loop gains at 1 Hz and at their largest, iref_ua, gmid_m1, gmid_weak, ic_m1 and the
* headroom vds_m1_mv, vds_m2_mv, vds_mc2_mv and vsd_m3c_mv.

Vdd vdd 0 {vdd}
Xref vdd 0 pb pc ref
Xbias vdd 0 pb pc ibn ibp idac bias
* loads stand for the next stages' master diodes (ring NMOS / ring PMOS / DAC PMOS)
XLn ibn ibn 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLp ibp ibp vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLd idac idac vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* An identical second copy for the current injection (both runs in one AC analysis, same operating
* point: the corners carry no mismatch), with its own loads.
Xref2 vdd 0 pb2 pc2 ref
Xbias2 vdd 0 pb2 pc2 ibn2 ibp2 idac2 bias
XLn2 ibn2 ibn2 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLp2 ibp2 ibp2 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLd2 idac2 idac2 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* current injections into copy B's break points, driver side (0 A at DC)
Iinj2 0 xref2.vn dc 0 ac 0
Iinj3 0 xref2.vc dc 0 ac 0
* replica of M1 (10u/0.5u) for the weak-inversion gm/I_D: V_DS = V_GS + 0.5 V, current set by alter
Irep 0 rd dc 1n
Vrls rd rg 0.5
XMrep rd rg 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.control
set num_threads=1
op
let iref = i(v.xref.vm1)
let iref_ua = iref*1e6
echo "iref_ua = $&iref_ua"
let vds_m1_mv = v(xref.vn)*1000
let vds_m2_mv = (v(xref.d2) - v(xref.ns))*1000
let vds_mc2_mv = (v(pc) - v(xref.d2))*1000
let vsd_m3c_mv = (v(xref.s3) - v(xref.vc))*1000
echo "vds_m1_mv = $&vds_m1_mv"
echo "vds_m2_mv = $&vds_m2_mv"
echo "vds_mc2_mv = $&vds_mc2_mv"
echo "vsd_m3c_mv = $&vsd_m3c_mv"
let gm1 = @n.xref.xm1.nsg13_lv_nmos[gm]
let id1 = @n.xref.xm1.nsg13_lv_nmos[ids]
let gmid1 = gm1/id1
alter Irep dc = $&id1
let idrep = id1/1000
alter Irep dc = $&idrep
op
let gmidwi = @n.xmrep.nsg13_lv_nmos[gm]/@n.xmrep.nsg13_lv_nmos[ids]
* I_D/I_spec from gm/I_D against the replica in weak inversion, by the EKV law
* gm*n*U_T/I_D = 2/(1 + sqrt(1 + 4 IC))
let r = op1.gmid1/gmidwi
let ic_m1 = ((2/r - 1)^2 - 1)/4
let gmid_m1 = op1.gmid1
echo "gmid_m1 = $&gmid_m1"
echo "gmid_weak = $&gmidwi"
echo "ic_m1 = $&ic_m1"
* beta-multiplier loop. copy A (Xref): voltage injection in its Vbrk; copy B (Xref2): current
* injection into its x node
alter v.xref.vbrk acmag = 1
alter Iinj2 acmag = 1
ac dec 20 1 10g
let rv = v(xref.vn)/v(xref.vng)
let iy = -i(v.xref2.vbrk)
let ix = 1 - iy
let ri = ix/iy
* Middlebrook's double injection, exact for any load at the break
let lg = (rv*ri + 1)/(2 + ri - rv)
let mag = abs(lg)
let lg_max = vecmax(mag)
let lg_dc = mag[0]
let ref_margin_db = -20*log10(lg_max)
echo "loop_gain_1hz = $&lg_dc"
echo "loop_gain_max = $&lg_max"
echo "ref_margin_db = $&ref_margin_db"
* kept as a string: the next analysis makes a new plot
set s_ref_margin = "$&ref_margin_db"
* cascode loop: the same two copies, injections moved to Vcas and copy B's vc
alter v.xref.vbrk acmag = 0
alter Iinj2 acmag = 0
alter v.xref.vcas acmag = 1
alter Iinj3 acmag = 1
ac dec 20 1 10g
let rv = v(xref.vc)/v(xref.vcg)
let iy = -i(v.xref2.vcas)
let ix = 1 - iy
let ri = ix/iy
let lg = (rv*ri + 1)/(2 + ri - rv)
let mag = abs(lg)
let lg_max = vecmax(mag)
let lg_dc = mag[0]
let cas_margin_db = -20*log10(lg_max)
echo "cas_loop_gain_1hz = $&lg_dc"
echo "cas_loop_gain_max = $&lg_max"
echo "cas_margin_db = $&cas_margin_db"
let gain_margin_db = $s_ref_margin
if cas_margin_db lt gain_margin_db
  let gain_margin_db = cas_margin_db
end
if op1.iref_ua lt 0.5
  echo "reference below 0.5 uA at the operating point: no figure"
else
  echo "gain_margin_db = $&gain_margin_db"
end
.endc
.end
