* attribution: balance shift of single-device mismatch plants at -40, 27 and 85 C
* ----------------------------------------------------------------------------------------------
* attribution.sp: one device of every kind, four mismatch terms
* ----------------------------------------------------------------------------------------------
* Simulates the macro's blocks on nominal models (ring and latch extracted, the others schematic)
* in one ngspice process at 27, -40 and 85 C. Prints attr_plant, attr_nominal and attr lines for
* benches/attribution.tcl, and attribution_transients. The parameter part (1, 2, 3) runs every
* third plant, so that three processes share the work; part = 0 runs all.

.param part = 0

* Every operating point of the reset ring converges in gmin stepping with this shunt (10 pA per
* volt on each node, alike on every ring node); without it some fell back to a pseudo-transient
* that left the idac line 3 mV off and moved the balance by 0.2 nA.
.option rshunt=1e11

Vdd vdd 0 {vdd}
Vpart npart 0 {part}
Rpart npart 0 1meg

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

.save v(s) v(vdd) v(npart) i(vatp) i(vatn) i(v.xref.vm1)

.control
set num_threads=1

* plant list: path, type, count for delvto and factuo, count for w and l, the kit's delvto
* and factuo coefficients (V.um, um), group; w and l draw 4 and 2 nm whatever the size.
* Ring and latch devices are found in the simulated netlist by benches/devices.tcl, so that the
* same plants reach an extracted cell; pname keeps the schematic name for the log. A device that
* the extraction draws as units is planted in every unit alike, with the sigma of their sum.
shell tclsh $ROOT/benches/devices.tcl cells.spice ring $ROOT/cells/ring.spice devices_ring.ng xns2 xnt2 xmd0 xmdn xc0 xmdp xpi2 xni2 xpr2 xd2 xdt23
source devices_ring.ng
set ringunits = ( $devunits )
set ringowner = ( $devowner )
shell tclsh $ROOT/benches/devices.tcl cells.spice latch $ROOT/cells/latch.spice devices_latch.ng xmn1
source devices_latch.ng
set latchunits = ( $devunits )
set pname = ( xring.xns2 xring.xnt2 xring.xmd0 xring.xmdn xring.xc0 xring.xmdp xring.xpi2 xring.xni2 xring.xpr2 xring.xd2 xring.xdt23 xlatch.xmn1 xdac.xmu4_0 xdac.xmm0 xbias.xpn xbias.xno xbias.xnp xbias.xnf )
set ptyp = ( nmos nmos nmos nmos pmos pmos pmos nmos pmos nmos nmos nmos pmos pmos pmos nmos nmos nmos )
set pnvt = ( 8 8 2 1 2 1 8 8 8 6 3 2 15.94 43.75 1 1 1 1 )
set pnwl = ( 8 8 2 1 2 1 8 8 8 6 3 2 15.33 43.56 1 1 1 1 )
set pavt = ( 3.9e-3 3.9e-3 3.9e-3 3.9e-3 2.2e-3 2.2e-3 2.2e-3 3.9e-3 2.2e-3 3.9e-3 3.9e-3 3.9e-3 2.2e-3 2.2e-3 2.2e-3 3.9e-3 3.9e-3 3.9e-3 )
set pafu = ( 5e-3 5e-3 5e-3 5e-3 3.3e-3 3.3e-3 3.3e-3 5e-3 3.3e-3 5e-3 5e-3 5e-3 3.3e-3 3.3e-3 3.3e-3 5e-3 5e-3 5e-3 )
set terms = ( delvto factuo w l )
set psig = ( 0 0 4e-9 2e-9 )
set pgrp = ( starver tiltunit tiltmaster master copy pmaster trip nswitch pullup dummy dummytail latchpair dacunit dacmaster ibnsource ibpsink idacptat idacctat )

* bench state, in the const plot
let ok = 1
let part = 0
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
let ps_ok = 0
let ps_kend = 0
let ps_tend = 0
let ps_k = 0
let ps_kuse = 0
let ps_sp = 0
let ps_est = 0
let ps_s1 = 0
let ps_gsec = 0
let ps_ibal = 0
let nom = 0
let sig = 0
let val = 0
let area = 0
let mult = 0
let shift_na = 0
let sig_out = 0
let tstar_ns = 0
let ibal_na = 0
let lsb_na = 0
let tcv = 0
let idx = 0
let sgn = 0
let kt = 0
let pidx = 0
let nring = 0
let nunit = 0
let ku = 0
let nomv = vector(64)
set bs_tend = 200n
set bs_name = attribution

set nd = $#pname
set nu = $#ringowner
let nring = $ringowner[$nu]
let idx = 1
while idx le $nd
  echo "attr_plant $pname[$&idx] $ptyp[$&idx] $pnvt[$&idx] $pnwl[$&idx] $pgrp[$&idx]"
  let idx = idx + 1
end

foreach tc 27 -40 85
  if ok eq 0
    break
  end
  reset
  set temp = $tc
  let tcv = $tc

* reference and LSB at this temperature
  op
  let part = floor(v(npart) + 0.5)
  let iref = i(v.xref.vm1)*1e6
  if iref lt 0.5
    echo "attribution: ERROR the reference is below 0.5 uA at $tc C; no figure"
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
    echo "attribution: ERROR the DAC's LSB is not positive at $tc C; no figure"
    let ok = 0
    break
  end

* unplanted balance: the whole DAC range at 27 C, 27 C's code +-16 elsewhere
  if tcv eq 27
    let lo = -256e-9
    let hi = 256e-9
  else
    let ix0 = ib27/lsb27*lsb
    let lo = ix0 - 16*lsb
    let hi = ix0 + 16*lsb
  end
  source benches/balance_s.ng
  if ok eq 0
    break
  end
  if tcv eq 27
    let ib27 = ibal
    let lsb27 = lsb
  end
  let tstar_ns = bs_kstar*0.2
  let ibal_na = ibal*1e9
  let lsb_na = lsb*1e9
  echo "attr_nominal $tc $&lsb_na $&ibal_na $&tstar_ns"
  destroy all

* plants
  let idx = 1
  while idx le $nd
    let pidx = idx - 3*floor((idx - 1)/3)
    if (part lt 0.5) or (pidx eq part)

      * units: a ring device's by their owner number, the latch's, or the one instance
      set units = ( $pname[$&idx] )
      if idx le nring
        set units = ( )
        let ku = 1
        while ku le $#ringunits
          if $ringowner[$&ku] eq idx
            set units = ( $units xring.$ringunits[$&ku] )
          end
          let ku = ku + 1
        end
      end
      if idx eq nring + 1
        set units = ( )
        let ku = 1
        while ku le $#latchunits
          set units = ( $units xlatch.$latchunits[$&ku] )
          let ku = ku + 1
        end
      end
      let nunit = $#units
      if (nunit lt 1) or (nunit gt 64)
        echo "attribution: ERROR $pname[$&idx] has $&nunit units"
        let ok = 0
        break
      end
      let area = 0
      let ku = 1
      while ku le nunit
        set dv = n.$units[$&ku].nsg13_lv_$ptyp[$&idx]
        let area = area + @{$dv}[w]*@{$dv}[l]*@{$dv}[mult]*1e12
        let ku = ku + 1
      end
      let kt = 1
      while kt le 4
        set term = $terms[$&kt]
        let sig = $psig[$&kt]
        if kt eq 1
          let sig = $pavt[$&idx]/sqrt(area)
        end
        if kt eq 2
          let sig = $pafu[$&idx]/sqrt(area)
        end
        let ku = 1
        while ku le nunit
          set dv = n.$units[$&ku].nsg13_lv_$ptyp[$&idx]
          let nomv[ku - 1] = @{$dv}[$term]
          let ku = ku + 1
        end
        foreach sg 1 -1
          let ku = 1
          while ku le nunit
            set dv = n.$units[$&ku].nsg13_lv_$ptyp[$&idx]
            let val = nomv[ku - 1] + $sg*sig
            alter @{$dv}[$term] = $&val
            let ku = ku + 1
          end
          source benches/plant_shift.ng
          let ku = 1
          while ku le nunit
            set dv = n.$units[$&ku].nsg13_lv_$ptyp[$&idx]
            let nom = nomv[ku - 1]
            alter @{$dv}[$term] = $&nom
            let ku = ku + 1
          end
          if ps_ok eq 0
            let ok = 0
            break
          end
          let shift_na = (ps_ibal - ibal)*1e9
          let sig_out = sig
          echo "attr $pname[$&idx] $term $sg $tc $&shift_na $&sig_out"
        end
        if ok eq 0
          break
        end
        let kt = kt + 1
      end
      if ok eq 0
        break
      end
    end
    let idx = idx + 1
  end
end
echo "attribution_transients = $&bs_ntran"
if ok eq 0
  echo "attribution: no figure printed (see the errors above)"
end
.endc
.end
