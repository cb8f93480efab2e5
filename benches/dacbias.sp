* dacbias: idac's temperature law at the corner's process
* ----------------------------------------------------------------------------------------------
* dacbias.sp: idac and idac x R_rppd over temperature
* ----------------------------------------------------------------------------------------------
* Simulates the schematic ref and bias with MOS diodes as loads, one transient a temperature.
* Prints idac_m40_ua, idac_27_ua, idac_85_ua, idac_r_rel_m40 and idac_r_rel_85 (idac x R_rppd
* against 27 C), idac_ppm_k and idac_r_ppm_k.

.param tr=10u
Vdd vdd 0 PWL(0 0 {tr} {vdd})
Xref vdd 0 pb pc ref
Xbias vdd 0 pb pc ibn ibp idac bias
* stand-ins for the next stages' master diodes (ring NMOS / ring PMOS / DAC PMOS)
XLn ibn ibn 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLp ibp ibp vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vidac idac_l idac 0
XLd idac_l idac_l vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* rppd probe for R(T)
Vrp rp 0 0.1
XRp rp 0 0 rppd w=0.5e-6 l=100e-6
.save i(Vidac) i(Vrp)
.control
set num_threads=1
set temp = -40
tran 50n 100u uic
meas tran mia avg i(Vidac) from=90u to=100u
set sia = "$&mia"
meas tran mra avg i(Vrp) from=90u to=100u
set sra = "$&mra"
set temp = 27
tran 50n 100u uic
meas tran mib avg i(Vidac) from=90u to=100u
set sib = "$&mib"
meas tran mrb avg i(Vrp) from=90u to=100u
set srb = "$&mrb"
set temp = 85
tran 50n 100u uic
meas tran mic avg i(Vidac) from=90u to=100u
set sic = "$&mic"
meas tran mrc avg i(Vrp) from=90u to=100u
set src = "$&mrc"
let ia = $sia
let ra = $sra
let ib = $sib
let rb = $srb
let ic = $sic
let rc = $src
* R = 0.1/(-i(Vrp)): idac*R relative to 27 C = (ia/ra)/(ib/rb)
let idac_m40_ua = ia*1e6
let idac_27_ua = ib*1e6
let idac_85_ua = ic*1e6
let idac_r_rel_m40 = (ia/ra)/(ib/rb)
let idac_r_rel_85 = (ic/rc)/(ib/rb)
let idac_ppm_k = (ic/ib - 1)/58*1e6
let idac_r_ppm_k = (idac_r_rel_85 - idac_r_rel_m40)/125*1e6
echo "idac_m40_ua = $&idac_m40_ua"
echo "idac_27_ua = $&idac_27_ua"
echo "idac_85_ua = $&idac_85_ua"
echo "idac_r_rel_m40 = $&idac_r_rel_m40"
echo "idac_r_rel_85 = $&idac_r_rel_85"
echo "idac_ppm_k = $&idac_ppm_k"
echo "idac_r_ppm_k = $&idac_r_ppm_k"
.endc
.end
