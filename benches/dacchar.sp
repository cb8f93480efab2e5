* dacchar: static characterisation of the trim DAC
* ----------------------------------------------------------------------------------------------
* dacchar.sp: DAC currents over all 256 codes
* ----------------------------------------------------------------------------------------------
* Simulates the schematic DAC alone: a bench sink of 0.25 uA stands in for idac, and NMOS diodes
* with 125 nA of base current stand in for the ring's tilt masters. Prints, in nA unless named,
* idac_c0_na, idac_bit0_na to idac_bit7_na, idac_c255_na, lsb_na, dnl_63_64_lsb,
* dnl_127_128_lsb, dnl_191_192_lsb, step_max_na, step_max_lsb, leak_pa, leak_lsb, sum_var_pct,
* itot_na and the diode voltages vtp_c0_v, vtn_c0_v, vtp_c255_v, vtn_c255_v.

.param iidac = 0.25u

VDD vdd 0 {vdd}
VSS vss 0 0

* idac: the bias sinks this current out of the DAC's master diode
IDAC idac vss {iidac}

* code variable (volts = code) and the eight pins, each 0 or vdd, through 1 kohm
VCODE code 0 0
BC0 c0s 0 V = {vdd} * (floor((v(code)+0.5)/1)   - 2*floor((v(code)+0.5)/2))
BC1 c1s 0 V = {vdd} * (floor((v(code)+0.5)/2)   - 2*floor((v(code)+0.5)/4))
BC2 c2s 0 V = {vdd} * (floor((v(code)+0.5)/4)   - 2*floor((v(code)+0.5)/8))
BC3 c3s 0 V = {vdd} * (floor((v(code)+0.5)/8)   - 2*floor((v(code)+0.5)/16))
BC4 c4s 0 V = {vdd} * (floor((v(code)+0.5)/16)  - 2*floor((v(code)+0.5)/32))
BC5 c5s 0 V = {vdd} * (floor((v(code)+0.5)/32)  - 2*floor((v(code)+0.5)/64))
BC6 c6s 0 V = {vdd} * (floor((v(code)+0.5)/64)  - 2*floor((v(code)+0.5)/128))
BC7 c7s 0 V = {vdd} * (floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
RC0 c0s c0 1k
RC1 c1s c1 1k
RC2 c2s c2 1k
RC3 c3s c3 1k
RC4 c4s c4 1k
RC5 c5s c5 1k
RC6 c6s c6 1k
RC7 c7s c7 1k

XDAC vdd vss idac c0 c1 c2 c3 c4 c5 c6 c7 tp tn dac

* ammeters: current out of the DAC into the stand-in master diodes
VAMPP tp dp 0
VAMPN tn dn 0
* stand-ins for the ring's tilt masters XMD0 / XMD1, each with the base current of XC0 / XC1
IBNP vdd dp 125n
IBNN vdd dn 125n
XMDP dp dp vss vss sg13_lv_nmos w=2u l=16u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDN dn dn vss vss sg13_lv_nmos w=2u l=16u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
dc VCODE 0 255 1
let ip = i(vampp)
let in = i(vampn)
let id = (ip - in)*1e9
let isum = (ip + in)*1e9
let lsb = (id[255] - id[0])/255
let d6364 = (id[64] - id[63])/lsb - 1
let d127128 = (id[128] - id[127])/lsb - 1
let d191192 = (id[192] - id[191])/lsb - 1
let s1 = id[64] - id[63]
let s2 = id[128] - id[127]
let s3 = id[192] - id[191]
let smax = s1
if s2 > smax
  let smax = s2
end
if s3 > smax
  let smax = s3
end
let smaxlsb = smax/lsb
let lk1 = abs(ip[0])*1e12
let lk2 = abs(in[255])*1e12
let lk = lk1
if lk2 > lk
  let lk = lk2
end
let lklsb = lk*1e-3/lsb
let smean = mean(isum)
let svar = (vecmax(isum) - vecmin(isum))/smean*100
let vdp0 = v(dp)[0]
let vdp255 = v(dp)[255]
let vdn0 = v(dn)[0]
let vdn255 = v(dn)[255]
let i0 = id[0]
let ib0 = id[1]
let ib1 = id[2]
let ib2 = id[4]
let ib3 = id[8]
let ib4 = id[16]
let ib5 = id[32]
let ib6 = id[64]
let ib7 = id[128]
let i255 = id[255]
echo "vtp_c0_v = $&vdp0"
echo "vtn_c0_v = $&vdn0"
echo "vtp_c255_v = $&vdp255"
echo "vtn_c255_v = $&vdn255"
echo "idac_c0_na = $&i0"
echo "idac_bit0_na = $&ib0"
echo "idac_bit1_na = $&ib1"
echo "idac_bit2_na = $&ib2"
echo "idac_bit3_na = $&ib3"
echo "idac_bit4_na = $&ib4"
echo "idac_bit5_na = $&ib5"
echo "idac_bit6_na = $&ib6"
echo "idac_bit7_na = $&ib7"
echo "idac_c255_na = $&i255"
echo "lsb_na = $&lsb"
echo "dnl_63_64_lsb = $&d6364"
echo "dnl_127_128_lsb = $&d127128"
echo "dnl_191_192_lsb = $&d191192"
echo "step_max_na = $&smax"
echo "step_max_lsb = $&smaxlsb"
echo "leak_pa = $&lk"
echo "leak_lsb = $&lklsb"
echo "sum_var_pct = $&svar"
echo "itot_na = $&smean"
.endc

.end
