* latchbit: the latch's bit delay from the evaluation edge
* ----------------------------------------------------------------------------------------------
* latchbit.sp: latch alone, three 1 us cycles
* ----------------------------------------------------------------------------------------------
* Simulates the latch extracted from its layout (signoff/latch.toml). Prints t_fall_ns, t_rise_ns,
* bitok, iavg_na and t_valid_ns (1000 when bit does not hold its rail to the end of its cycle).

VDD  vdd  0 {vdd}
VSS  vss  0 0
VDDL vdd vddl 0

* clkb as clkgen drives it through 1 kohm: low while the ring is released, high to evaluate
VCB  clkbs 0 PULSE({vdd} 0 100n 1n 1n 499n 1000n)
RCB  clkbs clkb 1k

XL   vddl vss clkb inp inn bit latch

* ring stand-in through 1 kohm: both high while reset, one falls 200 ns into the release, both back
* high 8 ns after clkb rises (rel falls after the evaluation); inn low in cycles 1 and 3, inp in 2
VINP inps 0 PULSE({vdd} 0 1300n 1n 1n 307n 2000n)
VINN inns 0 PULSE({vdd} 0 300n 1n 1n 307n 2000n)
RINP inps inp 1k
RINN inns inn 1k

* bit load: route to the edge of the macro and one minimum inverter
XWB  bit vss cparasitic c=2f
XLN  bitn bit vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLP  bitn bit vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.control
tran 0.02n 3100n
let vdv = v(vdd)[0]
let vh = vdv/2
let vlow = 0.1*vdv
let vhigh = 0.9*vdv
meas tran tcb2 when v(clkb)=$&vh rise=2
meas tran tcb3 when v(clkb)=$&vh rise=3
meas tran tfall when v(bit)=$&vlow fall=1 from=1590n
meas tran trise when v(bit)=$&vhigh rise=1 from=2590n
meas tran vend2 find v(bit) at=2590n
meas tran vend3 find v(bit) at=3090n
meas tran iavg avg i(vddl) from=1000n to=3000n

let tf = (tfall - tcb2)*1e9
let tr = (trise - tcb3)*1e9
let tv = tf
if tr > tv
  let tv = tr
end
let ok = 0
if (vend2 < vlow) & (vend3 > vhigh)
  let ok = 1
else
  let tv = 1000
end
let ia = iavg*1e9
echo "t_fall_ns = $&tf"
echo "t_rise_ns = $&tr"
echo "bitok = $&ok"
echo "iavg_na = $&ia"
echo "t_valid_ns = $&tv"
.endc

.end
