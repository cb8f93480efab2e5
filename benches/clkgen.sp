* clkgen: release and evaluate timing, the latch's bit delay and the two blocks' current
* ----------------------------------------------------------------------------------------------
* clkgen.sp: clkgen and latch over three clock cycles
* ----------------------------------------------------------------------------------------------
* Simulates the schematic clkgen and the extracted latch; rel drives the ring's rel gates and
* route, and pulses through 1 kohm stand in for the ring at the latch inputs. Prints, from cycles
* 2 and 3, nonoverlap_ns, risegap_ns, tbit_ns, bitok, clkgen_na, latch_na and iavg_na.

VDD  vdd  0 {vdd}
VSS  vss  0 0
* clkgen and latch supplies, each through its own 0 V ammeter
VDDC vdd vddc 0
VDDL vdd vddl 0

* bench clock through 1 kohm: rises at 100 ns, 1100 ns, 2100 ns; falls at 600, 1600, 2600 ns
VCK  clks 0 PULSE(0 {vdd} 100n 1n 1n 499n 1000n)
RCK  clks clk 1k

XCG  vddc vss clk rel clkb clkgen
XL   vddl vss clkb inp inn bit latch

* the ring's rel gates as in cells/ring.spice: the eight reset pull-ups XPR (drains on ring nodes,
* near V_M while the ring decides, high in reset); the route along the ring row as in
* cells/chalbit.spice
VRN rn  0 {0.55*vdd}
XPR0 rn rel vdd vdd sg13_lv_pmos w=0.3u l=0.2u  ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xw_rel  rel  vss cparasitic c=6f
xw_clkb clkb vss cparasitic c=2f

* ring stand-in at the latch inputs, through 1 kohm: inn low in releases 1 and 3, inp low in release 2
VINP inps 0 PULSE({vdd} 0 1300n 1n 1n 399n 2000n)
VINN inns 0 PULSE({vdd} 0 300n 1n 1n 399n 2000n)
RINP inps inp 1k
RINN inns inn 1k
* next stage of bit: one minimum inverter
XLN bitn bit vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLP bitn bit vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.control
tran 0.05n 2800n
let vhv = v(vdd)/2
let vh = vhv[0]
meas tran tcbr2  when v(clkb)=$&vh rise=2
meas tran trlf2  when v(rel)=$&vh  fall=2
meas tran tcbr3  when v(clkb)=$&vh rise=3
meas tran trlf3  when v(rel)=$&vh  fall=3
meas tran tcbf2  when v(clkb)=$&vh fall=2
meas tran trlr2  when v(rel)=$&vh  rise=2
meas tran tcbf3  when v(clkb)=$&vh fall=3
meas tran trlr3  when v(rel)=$&vh  rise=3
meas tran tckf2  when v(clk)=$&vh  fall=2
meas tran tckf3  when v(clk)=$&vh  fall=3
meas tran tbitf  when v(bit)=$&vh  fall=1 from=1500n
meas tran tbitr  when v(bit)=$&vh  rise=1 from=2500n
meas tran vbit2  find v(bit) at=2000n
meas tran vbit3  find v(bit) at=2790n
meas tran iavgc  avg i(vddc) from=800n to=2800n
meas tran iavgl  avg i(vddl) from=800n to=2800n
let no2 = (trlf2 - tcbr2)*1e9
let no3 = (trlf3 - tcbr3)*1e9
let no = no2
if no3 < no
  let no = no3
end
let rg2 = (trlr2 - tcbf2)*1e9
let rg3 = (trlr3 - tcbf3)*1e9
let rg = rg2
if rg3 < rg
  let rg = rg3
end
let tb1 = (tbitf - tckf2)*1e9
let tb2 = (tbitr - tckf3)*1e9
let tb = tb1
if tb2 > tb
  let tb = tb2
end
let vdv = 2*vh
let ok = 0
if (vbit2 < 0.1*vdv) & (vbit3 > 0.9*vdv)
  let ok = 1
end
let ic = iavgc*1e9
let il = iavgl*1e9
let ia = ic + il
echo "nonoverlap_ns = $&no"
echo "risegap_ns = $&rg"
echo "tbit_ns = $&tb"
echo "bitok = $&ok"
echo "clkgen_na = $&ic"
echo "latch_na = $&il"
echo "iavg_na = $&ia"
.endc

.end
