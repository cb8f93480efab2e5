* drift: balance code of one mismatch draw at 27, -40 and 85 C
* ----------------------------------------------------------------------------------------------
* drift.sp: one draw's balance code at three temperatures
* ----------------------------------------------------------------------------------------------
* Simulates the schematic ref, bias, dac, ring, latch and clkgen as in the macro (junction areas,
* estimated wire loads; the ring and latch extracted from their layouts), one mismatch draw (the run's seed) at the corner's process, supply and
* passives, in one ngspice process: 27, -40 and 85 C by reset and set temp, which keep the draw.
* At each temperature: the reference current, LSB = (I_dac(255) - I_dac(0))/255 and the balance
* current by benches/balance_s.ng (DAC at code 128), whose bracket is the DAC's range at 27 C
* and 27 C's code +-24 elsewhere (the range once more when that fails).
* Prints iref_op_ua_T, lsb_na_T, ibal_na_T and bal_code_T = 128 + ibal/LSB for T = 27, m40, 85;
* benches/drift.tcl turns them into residuals in noise units.

* Every operating point of the reset ring converges in gmin stepping with this shunt (10 pA per
* volt on each node, alike on every ring node); without it some fell back to a pseudo-transient
* that left the idac line 3 mV off and moved the balance by 0.2 nA.
.option rshunt=1e11

Vdd vdd 0 {vdd}

* reference and bias
Xref vdd 0 pb pc ref
Xbias vdd 0 pb pc ibn ibp idac bias

* code pins at 128
Vc0 c0s 0 0
Vc1 c1s 0 0
Vc2 c2s 0 0
Vc3 c3s 0 0
Vc4 c4s 0 0
Vc5 c5s 0 0
Vc6 c6s 0 0
Vc7 c7s 0 {vdd}
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rc4 c4s c4 1k
Rc5 c5s c5 1k
Rc6 c6s c6 1k
Rc7 c7s c7 1k
XDAC vdd 0 idac c0 c1 c2 c3 c4 c5 c6 c7 dtp dtn dac
Vatp dtp tp 0
Vatn dtn tn 0

* tilt stimulus
Ix vdd tp 0

* release from 20 ns
Vclk clks 0 pulse(0 {vdd} 20n 1n 1n 500n 2u)
Rclk clks clk 1k
Xclk vdd 0 clk rel clkb clkgen

XRING vdd 0 rel ibn ibp tp tn qa qb ring
XLATCH vdd 0 clkb qa qb bit latch
Cbit bit 0 2f

* pi-mode sum, noiseless bench source
Bs s 0 V = (v(xring.n0) - v(xring.n1) + v(xring.n2) - v(xring.n3) + v(qb) - v(qa) + v(xring.n6) - v(xring.n7))/8

.save v(s) v(vdd) i(vatp) i(vatn) i(v.xref.vm1)

.control
set num_threads=1

* bench state, in the const plot
let ok = 1
let vddv = 0
let iref = 0
let idac0 = 0
let idac255 = 0
let lsb = 0
let lo = 0
let hi = 0
let ibal = 0
let ib27 = 0
let lsb27 = 0
let ix0 = 0
let tcv = 0
let bal_code = 0
let ibal_na = 0
let lsb_na = 0
let widen = 0
let nwide = 0
let bs_dlo = 0
let bs_dhi = 0
let bs_dmid = 0
let bs_mid = 0
let bs_ib0 = 0
let bs_ixa = 0
let bs_ixb = 0
let bs_k = 0
let bs_n = 0
let bs_kstar = 0
let bs_gs = 0
let bs_ntran = 0
let bs_g = vector(1000)
let bs_s0 = vector(1000)
let bs_sa = vector(1000)
set bs_tend = 200n
set bs_name = drift

foreach tc 27 -40 85
  if ok eq 0
    break
  end
  reset
  set temp = $tc
  let tcv = $tc
  set tname = $tc
  if tcv lt 0
    set tname = m40
  end

* reference and LSB
  op
  let iref = i(v.xref.vm1)*1e6
  echo "iref_op_ua_$tname = $&iref"
  if iref lt 0.5
    echo "drift: ERROR the reference is below 0.5 uA at $tc C; no figure"
    let ok = 0
    break
  end
  let vddv = v(vdd)
  alter vc7 dc = 0
  op
  let idac0 = i(vatp) - i(vatn)
  alter vc0 dc = $&vddv
  alter vc1 dc = $&vddv
  alter vc2 dc = $&vddv
  alter vc3 dc = $&vddv
  alter vc4 dc = $&vddv
  alter vc5 dc = $&vddv
  alter vc6 dc = $&vddv
  alter vc7 dc = $&vddv
  op
  let idac255 = i(vatp) - i(vatn)
  let lsb = (idac255 - idac0)/255
  alter vc0 dc = 0
  alter vc1 dc = 0
  alter vc2 dc = 0
  alter vc3 dc = 0
  alter vc4 dc = 0
  alter vc5 dc = 0
  alter vc6 dc = 0
  if lsb le 0
    echo "drift: ERROR the DAC's LSB is not positive at $tc C; no figure"
    let ok = 0
    break
  end

* balance
  let widen = 0
  if tcv ne 27
    let ix0 = ib27/lsb27*lsb
    let lo = ix0 - 24*lsb
    let hi = ix0 + 24*lsb
    source benches/balance_s.ng
    if ok eq 0
      echo "drift: the bracket +-24 LSB failed at $tc C; the DAC's range follows"
      let ok = 1
      let widen = 1
      let nwide = nwide + 1
    end
  end
  if (tcv eq 27) or (widen eq 1)
    let lo = -256e-9
    let hi = 256e-9
    source benches/balance_s.ng
  end
  if ok eq 0
    break
  end
  if tcv eq 27
    let ib27 = ibal
    let lsb27 = lsb
  end
  let lsb_na = lsb*1e9
  let ibal_na = ibal*1e9
  let bal_code = 128 + ibal/lsb
  echo "lsb_na_$tname = $&lsb_na"
  echo "ibal_na_$tname = $&ibal_na"
  echo "bal_code_$tname = $&bal_code"
  destroy all
end
echo "drift_transients = $&bs_ntran"
echo "drift_widened = $&nwide"
if ok eq 0
  echo "drift: no figure printed (see the errors above)"
end
.endc
.end
