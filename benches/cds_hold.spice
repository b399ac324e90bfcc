* cds_hold: hold step at a 5 ns shifter skew
.include cells/cds.spice

.param tc=50n
* power-up from 0 V by uic, not an .op, where the gain-boosted OTA can sit
* in a wrong state (design notes); PD high to 1 us, counts from tl = 3 us
.param tl=3u
* SHB rises 5 ns before SH falls, the plan's limit for a shifter
.param skew=5n

VDDA vdda 0 pwl(0 0 0.5u {vdd})
VCM vcm 0 0.9
* 50 mV column step at gain 8
VCOL col 0 pwl(0 1.6 {tl+32*tc} 1.6 {tl+42*tc} 1.55)

VP1  p1  0 pwl(0 {vdd} {tl+30*tc} {vdd} {tl+30*tc+2n} 0)
VP1B p1b 0 pwl(0 0 {tl+30*tc} 0 {tl+30*tc+2n} {vdd})
VP2  p2  0 pwl(0 {vdd} {tl+31*tc} {vdd} {tl+31*tc+2n} 0 {tl+61*tc} 0 {tl+61*tc+2n} {vdd})
VP2B p2b 0 pwl(0 0 {tl+31*tc} 0 {tl+31*tc+2n} {vdd} {tl+61*tc} {vdd} {tl+61*tc+2n} 0)
VG1  g1  0 pwl(0 {vdd} {tl+59*tc} {vdd} {tl+59*tc+2n} 0)
VG1B g1b 0 pwl(0 0 {tl+59*tc} 0 {tl+59*tc+2n} {vdd})
VSH  sh  0 pwl(0 0 {tl+61*tc} 0 {tl+61*tc+2n} {vdd} {tl+101*tc} {vdd} {tl+101*tc+2n} 0)
VSHB shb 0 pwl(0 {vdd} {tl+61*tc} {vdd} {tl+61*tc+2n} 0 {tl+101*tc-skew} 0 {tl+101*tc-skew+2n} {vdd})
VPD  pd  0 pwl(0 0 0.5u {vdd} 1u {vdd} 1.001u 0)
VPDB pdb 0 pwl(0 0 1u 0 1.001u {vdd})

XBIAS vdda 0 pd pdb ib_ota ib_bn ib_bp ib_cmp bias
XMCMP ib_cmp ib_cmp vdda vdda sg13_hv_pmos w=2u l=2u
* TST open, VTST on VCM
XCDS vdda 0 col vcm out_a p1 p1b p2 p2b g1 g1b sh shb ib_ota ib_bn ib_bp pd pdb vcm 0 vdda cds
XSH vdda 0 out_a out sh shb sh

.ic v(out)=0.9
.options method=gear reltol=1e-4
.save v(out) v(out_a)
.tran 1n {tl+103*tc} uic
.control
run
* OUT at count 103 against OUT_A at count 100.9
let vo = -1
let va = -1
meas tran vo find v(out) at=8.15u
meas tran va find v(out_a) at=8.045u
* G1's release: OUT_A at counts 58.9 and 60.9
let g1a = -1
let g1b = -1
meas tran g1a find v(out_a) at=5.945u
meas tran g1b find v(out_a) at=6.045u
if (vo lt 0) | (va lt 0) | (g1a lt 0) | (g1b lt 0)
  echo "Error: no held output"
  quit 1
end
let hold = abs(vo - va) * 1000
echo "out_v = $&vo"
let g1step = (g1b - g1a) * 1000
echo "hold_mv = $&hold"
echo "g1_step_mv = $&g1step"
.endc
.end
