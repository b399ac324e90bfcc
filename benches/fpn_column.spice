* fpn_column: one column's gain and offset at both gains
* four rows in one transient: one mismatch draw serves them all
.include cells/cds.spice

* rows back to back on the plan's counts, after the power-up lead-in
.param tc=50n
.param tl=3u
.param tr={104*tc}
.param r0={tl}
.param r1={tl+tr}
.param r2={tl+2*tr}
.param r3={tl+3*tr}
.param tend={tl+4*tr}
* calibration inputs: gain 8 well below the 100 mV threshold, gain 1 above it
.param xa8=0.020
.param xb8=0.080
.param xa1=0.200
.param xb1=0.800

VDDA vdda 0 pwl(0 0 0.5u {vdd})
VCM vcm 0 0.9
* column: VR 1.6 V, falls by the row's step over counts 32 to 42, back at the
* next row's pixel reset (counts 0 to 2)
VCOL col 0 pwl(0 1.6
+ {r0+32*tc} 1.6 {r0+42*tc} {1.6-xa8} {r1} {1.6-xa8} {r1+2*tc} 1.6
+ {r1+32*tc} 1.6 {r1+42*tc} {1.6-xb8} {r2} {1.6-xb8} {r2+2*tc} 1.6
+ {r2+32*tc} 1.6 {r2+42*tc} {1.6-xa1} {r3} {1.6-xa1} {r3+2*tc} 1.6
+ {r3+32*tc} 1.6 {r3+42*tc} {1.6-xb1})

* ideal 3.3 V phases (1 = closed), 2 ns edges: P1 open counts 30 to 102
VP1 p1 0 pwl(0 {vdd}
+ {r0+30*tc} {vdd} {r0+30*tc+2n} 0 {r0+102*tc} 0 {r0+102*tc+2n} {vdd}
+ {r1+30*tc} {vdd} {r1+30*tc+2n} 0 {r1+102*tc} 0 {r1+102*tc+2n} {vdd}
+ {r2+30*tc} {vdd} {r2+30*tc+2n} 0 {r2+102*tc} 0 {r2+102*tc+2n} {vdd}
+ {r3+30*tc} {vdd} {r3+30*tc+2n} 0)
VP1B p1b 0 pwl(0 0
+ {r0+30*tc} 0 {r0+30*tc+2n} {vdd} {r0+102*tc} {vdd} {r0+102*tc+2n} 0
+ {r1+30*tc} 0 {r1+30*tc+2n} {vdd} {r1+102*tc} {vdd} {r1+102*tc+2n} 0
+ {r2+30*tc} 0 {r2+30*tc+2n} {vdd} {r2+102*tc} {vdd} {r2+102*tc+2n} 0
+ {r3+30*tc} 0 {r3+30*tc+2n} {vdd})
* P2 open counts 31 to 61
VP2 p2 0 pwl(0 {vdd}
+ {r0+31*tc} {vdd} {r0+31*tc+2n} 0 {r0+61*tc} 0 {r0+61*tc+2n} {vdd}
+ {r1+31*tc} {vdd} {r1+31*tc+2n} 0 {r1+61*tc} 0 {r1+61*tc+2n} {vdd}
+ {r2+31*tc} {vdd} {r2+31*tc+2n} 0 {r2+61*tc} 0 {r2+61*tc+2n} {vdd}
+ {r3+31*tc} {vdd} {r3+31*tc+2n} 0 {r3+61*tc} 0 {r3+61*tc+2n} {vdd})
VP2B p2b 0 pwl(0 0
+ {r0+31*tc} 0 {r0+31*tc+2n} {vdd} {r0+61*tc} {vdd} {r0+61*tc+2n} 0
+ {r1+31*tc} 0 {r1+31*tc+2n} {vdd} {r1+61*tc} {vdd} {r1+61*tc+2n} 0
+ {r2+31*tc} 0 {r2+31*tc+2n} {vdd} {r2+61*tc} {vdd} {r2+61*tc+2n} 0
+ {r3+31*tc} 0 {r3+31*tc+2n} {vdd} {r3+61*tc} {vdd} {r3+61*tc+2n} 0)
* G1 open counts 59 to 102 in the gain-8 rows only
VG1 g1 0 pwl(0 {vdd}
+ {r0+59*tc} {vdd} {r0+59*tc+2n} 0 {r0+102*tc} 0 {r0+102*tc+2n} {vdd}
+ {r1+59*tc} {vdd} {r1+59*tc+2n} 0 {r1+102*tc} 0 {r1+102*tc+2n} {vdd})
VG1B g1b 0 pwl(0 0
+ {r0+59*tc} 0 {r0+59*tc+2n} {vdd} {r0+102*tc} {vdd} {r0+102*tc+2n} 0
+ {r1+59*tc} 0 {r1+59*tc+2n} {vdd} {r1+102*tc} {vdd} {r1+102*tc+2n} 0)
* SH tracks counts 61 to 101
VSH sh 0 pwl(0 0
+ {r0+61*tc} 0 {r0+61*tc+2n} {vdd} {r0+101*tc} {vdd} {r0+101*tc+2n} 0
+ {r1+61*tc} 0 {r1+61*tc+2n} {vdd} {r1+101*tc} {vdd} {r1+101*tc+2n} 0
+ {r2+61*tc} 0 {r2+61*tc+2n} {vdd} {r2+101*tc} {vdd} {r2+101*tc+2n} 0
+ {r3+61*tc} 0 {r3+61*tc+2n} {vdd} {r3+101*tc} {vdd} {r3+101*tc+2n} 0)
VSHB shb 0 pwl(0 {vdd}
+ {r0+61*tc} {vdd} {r0+61*tc+2n} 0 {r0+101*tc} 0 {r0+101*tc+2n} {vdd}
+ {r1+61*tc} {vdd} {r1+61*tc+2n} 0 {r1+101*tc} 0 {r1+101*tc+2n} {vdd}
+ {r2+61*tc} {vdd} {r2+61*tc+2n} 0 {r2+101*tc} 0 {r2+101*tc+2n} {vdd}
+ {r3+61*tc} {vdd} {r3+61*tc+2n} 0 {r3+101*tc} 0 {r3+101*tc+2n} {vdd})
* PD high for the first microsecond, arming the bias start-up
VPD  pd  0 pwl(0 0 0.5u {vdd} 1u {vdd} 1.001u 0)
VPDB pdb 0 pwl(0 0 1u 0 1.001u {vdd})

XBIAS vdda 0 pd pdb ib_ota ib_bn ib_bp ib_cmp bias
* the comparator's bias leg stands in as a PMOS diode, as in the column
XMCMP ib_cmp ib_cmp vdda vdda sg13_hv_pmos w=2u l=2u
* TST open, VTST on VCM
XCDS vdda 0 col vcm out_a p1 p1b p2 p2b g1 g1b sh shb ib_ota ib_bn ib_bp pd pdb vcm 0 vdda cds
XSH vdda 0 out_a out sh shb sh

.options method=gear reltol=1e-4
.save v(out)
* 5 ns steps: OUT within 30 uV of 1 ns steps, in half the time of 2 ns
.tran 5n {tend} uic

.control
run
let tc = 50e-9
let tr = 104 * tc
let k = 0
while k lt 4
  * read OUT two counts after the hold
  let th = 3e-6 + k * tr + 103 * tc
  let vo = -1
  meas tran vo find v(out) at=$&th
  if vo lt 0
    echo "Error: row $&k held no sample"
    quit 1
  end
  let yu = (vo - 0.9) * 1e6
  echo "fpn_row $&k $&yu"
  let k = k + 1
end
quit 0
.endc
.end
