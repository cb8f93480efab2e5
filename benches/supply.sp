* supply: average supply current of the whole Chalbit macro at 1 M releases per second
* ----------------------------------------------------------------------------------------------
* supply.sp: flip code, then the mean current at four codes
* ----------------------------------------------------------------------------------------------
* Simulates cells/chalbit.spice (ring and latch extracted, the other blocks schematic); clock and
* code pins through 1 kohm, bit into 5 fF. Prints iref_op_ua, flip_code and, from
* benches/supply_measure.ng, iavg_code0_ua, iavg_codec_ua, iavg_codec1_ua, iavg_code255_ua and
* iavg_ua, the largest.

.param code=0
.func bit_of(c, k) {floor(c / 2**k) - 2 * floor(c / 2**(k + 1))}
* Every operating point of the drawn ring converges with this shunt (10 pA per volt on every
* node, alike on every ring node); without it one at ss, -40 C fell back to a transient operating
* point that failed.
.option rshunt=1e11

Vdd vdd 0 {vdd}
Vclk clk_s 0 PULSE(0 {vdd} 1u 1n 1n 499n 1u)
Rclk clk_s clk 1k
Vc0 s0 0 {vdd * bit_of(code, 0)}
Vc1 s1 0 {vdd * bit_of(code, 1)}
Vc2 s2 0 {vdd * bit_of(code, 2)}
Vc3 s3 0 {vdd * bit_of(code, 3)}
Vc4 s4 0 {vdd * bit_of(code, 4)}
Vc5 s5 0 {vdd * bit_of(code, 5)}
Vc6 s6 0 {vdd * bit_of(code, 6)}
Vc7 s7 0 {vdd * bit_of(code, 7)}
Rc0 s0 c0 1k
Rc1 s1 c1 1k
Rc2 s2 c2 1k
Rc3 s3 c3 1k
Rc4 s4 c4 1k
Rc5 s5 c5 1k
Rc6 s6 c6 1k
Rc7 s7 c7 1k
Xdut vdd 0 clk c0 c1 c2 c3 c4 c5 c6 c7 bit chalbit
Cload bit 0 5f

.include cells/chalbit.spice

.save v(vdd) v(bit) i(vdd) i(v.xdut.xref.vm1)
* the latch's outputs start apart at the operating point (it evaluates equal inputs there)
.nodeset v(xdut.xlatch.outm)=0 v(xdut.xlatch.outp)={vdd}
.control
* Loop state lives in the const plot: ngspice's let and meas write to the current plot, so each
* result is copied to const straight after its analysis ({$pl}.name).
* liveness of the reference at the operating point (design review R4)
op
let iref = i(v.xdut.xref.vm1)
set pl = $curplot
setplot const
let iref_ua = {$pl}.iref * 1e6
let vd = {$pl}.v(vdd)
echo "iref_op_ua = $&iref_ua"
if iref_ua lt 0.5
  echo "the reference is below 0.5 uA at the operating point: no figure"
  quit 1
end

* one release: clk rises at 1 us, falls at 1.5 us; bit read at 1.9 us
let ends = vector(2)
let k = 0
while k lt 2
  let code = 255 * k
  alterparam code = $&code
  reset
  tran 5n 2u
  meas tran vb find v(bit) at=1.9u
  set pl = $curplot
  setplot const
  let ends[k] = {$pl}.vb
  let k = k + 1
end
let e0 = ends[0]
let e255 = ends[1]
echo "bit at code 0: $&e0 V, at code 255: $&e255 V"
if (e0 gt 0.1 * vd) | (e255 lt 0.9 * vd)
  echo "codes 0 and 255 do not decide 0 and 1: no flip code, no figure"
  quit 1
end
let lo = 0
let hi = 255
while (hi - lo) gt 1
  let mid = floor((lo + hi) / 2)
  alterparam code = $&mid
  reset
  tran 5n 2u
  meas tran vb find v(bit) at=1.9u
  set pl = $curplot
  setplot const
  let vb = {$pl}.vb
  echo "search: code $&mid gives bit $&vb V"
  if vb lt 0.5 * vd
    let lo = mid
  else
    let hi = mid
  end
end
let c = lo
let c1 = lo + 1
echo "flip_code = $&c"

* mean supply current over 10 cycles (2 us to 12 us) at codes 0, c, c+1, 255
let codes = vector(4)
let codes[0] = 0
let codes[1] = c
let codes[2] = c1
let codes[3] = 255
let iav = vector(4)
let sm_k = 0
while sm_k lt 4
  let cc = codes[sm_k]
  alterparam code = $&cc
  reset
  tran 5n 12u
  source benches/supply_measure.ng
  let sm_k = sm_k + 1
end
.endc
.end
