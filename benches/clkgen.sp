* clkgen: release / evaluate timing and the latch's bit delay (Chalbit)
*
* What it simulates: the schematic clkgen and latch (cells/clkgen.spice, cells/latch.spice:
* transistors with junction areas and wire-load estimates), not extracted, in a transient of three
* 1 MHz clock cycles. The clock is a bench pulse (0 to vdd, 1 ns edges) through 1 kohm. clkgen drives
* the latch's clkb and, on rel, a stand-in of the ring's rel gates: ten gate pairs (eight stages and
* two dummies; NMOS and PMOS W=0.5u L=0.13u each, an estimate until the ring's rel gates are known).
* The latch inputs come from bench pulses through 1 kohm that act as the ring: both high while rel is
* low, and 200 ns into each release one of them falls to 0 V (inn in cycles 1 and 3, inp in cycle 2),
* so bit goes 1, 0, 1. The latch output drives one minimum inverter (the next stage's input).
*
* Figures printed:
*   nonoverlap_ns   clkb rising through vdd/2 to rel falling through vdd/2, after clk falls; the
*                   smaller of cycles 2 and 3 (the architecture asks >= 5 ns at every corner)
*   risegap_ns      clkb falling through vdd/2 to rel rising through vdd/2 after clk rises (> 0: the
*                   latch is in precharge before the ring is released); the smaller of cycles 2 and 3
*   tbit_ns         the latch's bit delay: clk (the pin) falling through vdd/2 to bit crossing vdd/2;
*                   the larger of the fall (cycle 2) and the rise (cycle 3)
*   bitok           1 when bit reads 0 after cycle 2 and 1 after cycle 3 (within 10 % of a rail), else 0
*   iavg_na         mean supply current of clkgen and latch together over cycles 2 and 3 (2 us),
*                   rel load and latch inputs included (budget: latch + clkgen <= 100 nA at 1 MHz)
* What it does not do: no ring (the inputs are bench pulses), no mismatch, no noise.

VDD  vdd  0 {vdd}
VSS  vss  0 0
* the supply of clkgen and latch alone, measured by its 0 V source
VDDC vdd vddc 0

* bench clock through 1 kohm: rises at 100 ns, 1100 ns, 2100 ns; falls at 600, 1600, 2600 ns
VCK  clks 0 PULSE(0 {vdd} 100n 1n 1n 499n 1000n)
RCK  clks clk 1k

XCG  vddc vss clk rel clkb clkgen
XL   vddc vss clkb inp inn bit latch

* stand-in for the ring's rel gates: 8 stages + 2 dummies, NMOS + PMOS gate each (estimate)
XGN0 vss rel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGN1 vss rel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGN2 vss rel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGN3 vss rel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGN4 vss rel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGN5 vss rel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGN6 vss rel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGN7 vss rel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGN8 vss rel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGN9 vss rel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP0 vdd rel vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP1 vdd rel vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP2 vdd rel vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP3 vdd rel vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP4 vdd rel vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP5 vdd rel vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP6 vdd rel vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP7 vdd rel vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP8 vdd rel vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP9 vdd rel vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
meas tran iavg   avg i(vddc) from=800n to=2800n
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
let ia = iavg*1e9
echo "nonoverlap_ns = $&no"
echo "risegap_ns = $&rg"
echo "tbit_ns = $&tb"
echo "bitok = $&ok"
echo "iavg_na = $&ia"
.endc

.end
