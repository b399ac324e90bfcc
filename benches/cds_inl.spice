* cds_inl: gain-8 INL
.include cells/cds.spice

* nine rows back to back on the plan's counts, after the power-up lead-in;
* PD high to 1 us, row 0 from tl = 3 us; power-up from 0 V by uic, not an
* .op, where the gain-boosted OTA can sit in a wrong state (design notes)
.param tc=50n
.param tl=3u
.param tr={104*tc}
.param r0={tl+0*tr}
.param r1={tl+1*tr}
.param r2={tl+2*tr}
.param r3={tl+3*tr}
.param r4={tl+4*tr}
.param r5={tl+5*tr}
.param r6={tl+6*tr}
.param r7={tl+7*tr}
.param r8={tl+8*tr}
.param tend={tl+8*tr+104*tc}
* column steps of 12.5 mV: 0 to 100 mV; VR back at the next row's counts 0 to 2
.param dx=0.0125

VDDA vdda 0 pwl(0 0 0.5u {vdd})
VCM vcm 0 0.9
VCOL col 0 pwl(0 1.6
+ {r0+32*tc} 1.6 {r0+42*tc} {1.6-0*dx} {r1} {1.6-0*dx} {r1+2*tc} 1.6
+ {r1+32*tc} 1.6 {r1+42*tc} {1.6-1*dx} {r2} {1.6-1*dx} {r2+2*tc} 1.6
+ {r2+32*tc} 1.6 {r2+42*tc} {1.6-2*dx} {r3} {1.6-2*dx} {r3+2*tc} 1.6
+ {r3+32*tc} 1.6 {r3+42*tc} {1.6-3*dx} {r4} {1.6-3*dx} {r4+2*tc} 1.6
+ {r4+32*tc} 1.6 {r4+42*tc} {1.6-4*dx} {r5} {1.6-4*dx} {r5+2*tc} 1.6
+ {r5+32*tc} 1.6 {r5+42*tc} {1.6-5*dx} {r6} {1.6-5*dx} {r6+2*tc} 1.6
+ {r6+32*tc} 1.6 {r6+42*tc} {1.6-6*dx} {r7} {1.6-6*dx} {r7+2*tc} 1.6
+ {r7+32*tc} 1.6 {r7+42*tc} {1.6-7*dx} {r8} {1.6-7*dx} {r8+2*tc} 1.6
+ {r8+32*tc} 1.6 {r8+42*tc} {1.6-8*dx})

* phases a row, 2 ns edges: P1 open counts 30 to 102, P2 31 to 61, G1 59
* to 102, SH tracks 61 to 101
VP1  p1  0 pulse({vdd} 0 {tl+30*tc} 2n 2n {72*tc-2n} {tr})
VP1B p1b 0 pulse(0 {vdd} {tl+30*tc} 2n 2n {72*tc-2n} {tr})
VP2  p2  0 pulse({vdd} 0 {tl+31*tc} 2n 2n {30*tc-2n} {tr})
VP2B p2b 0 pulse(0 {vdd} {tl+31*tc} 2n 2n {30*tc-2n} {tr})
VG1  g1  0 pulse({vdd} 0 {tl+59*tc} 2n 2n {43*tc-2n} {tr})
VG1B g1b 0 pulse(0 {vdd} {tl+59*tc} 2n 2n {43*tc-2n} {tr})
VSH  sh  0 pulse(0 {vdd} {tl+61*tc} 2n 2n {40*tc-2n} {tr})
VSHB shb 0 pulse({vdd} 0 {tl+61*tc} 2n 2n {40*tc-2n} {tr})
VPD  pd  0 pwl(0 0 0.5u {vdd} 1u {vdd} 1.001u 0)
VPDB pdb 0 pwl(0 0 1u 0 1.001u {vdd})

XBIAS vdda 0 pd pdb ib_ota ib_bn ib_bp ib_cmp bias
XMCMP ib_cmp ib_cmp vdda vdda sg13_hv_pmos w=2u l=2u
* TST open, VTST on VCM
XCDS vdda 0 col vcm out_a p1 p1b p2 p2b g1 g1b sh shb ib_ota ib_bn ib_bp pd pdb vcm 0 vdda cds
XSH vdda 0 out_a out sh shb sh

* hold cap at VCM, as a dark row leaves it
.ic v(out)=0.9
.options method=gear reltol=1e-4
.save v(out)
.tran 2n {tend} uic

.control
run
* OUT held at count 103 of each row
let n = 9
let x = vector(n) * 0.0125
let y = vector(n) * 0
let k = 0
while k lt n
  let th = 3e-6 + k * 104 * 50e-9 + 103 * 50e-9
  let vo = -1
  meas tran vo find v(out) at=$&th
  if vo lt 0
    echo "Error: no held output in row $&k"
    quit 1
  end
  let y[k] = vo
  let k = k + 1
end
* least-squares line y = a + b x; INL at the output
* (ngspice has no sum(): mean times n)
let sx = mean(x) * n
let sy = mean(y) * n
let sxx = mean(x * x) * n
let sxy = mean(x * y) * n
let b = (n * sxy - sx * sy) / (n * sxx - sx * sx)
let a = (sy - b * sx) / n
let dev = abs(y - (a + b * x))
let inl = maximum(dev) * 1000
echo "g8_fit = $&b"
echo "inl_mv = $&inl"
.endc
.end
