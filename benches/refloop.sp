* refloop bench (figure refloop.gain_margin_db, R5, R9): the self-biased loops of ref and bias at their
* operating point.  ref has one (the beta multiplier); bias has none (its NMOS gates and CTAT follower
* are driven from the reference, see cells/bias.spice), so the figure is ref's own margin.
* Method: double injection (Middlebrook) at the loop's break point, the 0 V source Vbrk in ref between
* the M1 diode node x = vn and the K-pair's gate y = vng:
*   copy A, voltage injection in Vbrk:     Rv = v(x)/v(y)
*   copy B, current injection into x:       i_y = current from x into y, i_x = 1 - i_y, Ri = i_x/i_y
*   loop gain L = (Rv*Ri + 1)/(2 + Ri - Rv)  (exact for any load at the break, no L or C needed)
* gain_margin_db = -20*log10(max |L|) from 1 Hz to 10 GHz.  Also prints the loop gain at 1 Hz and the
* K-pair's I_D/I_spec (ic_m1, from gm/I_D of M1 against a bench replica of M1 at I_D/1000 and the EKV
* law gm*n*U_T/I_D = 2/(1+sqrt(1+4 IC))), the reference current at the operating point (iref_ua,
* R4: no figure below 0.5 uA).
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
* current injection into copy B's break point, driver side (0 A at DC)
Iinj2 0 xref2.vn dc 0 ac 0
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
let gm1 = @n.xref.xm1.nsg13_lv_nmos[gm]
let id1 = @n.xref.xm1.nsg13_lv_nmos[ids]
let gmid1 = gm1/id1
alter Irep dc = $&id1
let idrep = id1/1000
alter Irep dc = $&idrep
op
let gmidwi = @n.xmrep.nsg13_lv_nmos[gm]/@n.xmrep.nsg13_lv_nmos[ids]
let r = op1.gmid1/gmidwi
let ic_m1 = ((2/r - 1)^2 - 1)/4
let gmid_m1 = op1.gmid1
echo "gmid_m1 = $&gmid_m1"
echo "gmid_weak = $&gmidwi"
echo "ic_m1 = $&ic_m1"
* copy A (Xref): voltage injection in its Vbrk; copy B (Xref2): current injection into its x node
alter v.xref.vbrk acmag = 1
alter Iinj2 acmag = 1
ac dec 20 1 10g
let rv = v(xref.vn)/v(xref.vng)
let iy = -i(v.xref2.vbrk)
let ix = 1 - iy
let ri = ix/iy
let lg = (rv*ri + 1)/(2 + ri - rv)
let mag = abs(lg)
let lg_max = vecmax(mag)
let lg_dc = mag[0]
let ref_margin_db = -20*log10(lg_max)
let gain_margin_db = ref_margin_db
echo "loop_gain_1hz = $&lg_dc"
echo "loop_gain_max = $&lg_max"
echo "ref_margin_db = $&ref_margin_db"
if op1.iref_ua lt 0.5
  echo "reference below 0.5 uA at the operating point: no figure"
else
  echo "gain_margin_db = $&gain_margin_db"
end
.endc
.end
