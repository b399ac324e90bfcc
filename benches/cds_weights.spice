* cds_weights: sampling-event weights
.include cells/cds.spice

.param tc=50n
.param tl=3u
* openings 1 us apart, each measured alone
.param tp1={tl+30*tc}
.param tp2={tp1+1u}
.param tg1={tp2+1u}
.param ta={tg1+0.5u}
.param tsh={ta+3u}
.param tend={tsh+0.5u}
* bumps, set run by run
.param bump=0.01
.param bcol1=0
.param bcol2=0
.param bq3=0
.param bvcm4=0
.param step=0

VDDA vdda 0 pwl(0 0 0.5u {vdd})
VCM vcm 0 pwl(0 0.9 {tsh-0.5u} 0.9 {tsh-0.49u} {0.9+bvcm4} {tsh+0.1u} {0.9+bvcm4} {tsh+0.11u} 0.9)
* G1's bump: 5 fC into SUM through 10 fF; a VCM bump would move SUM and,
* through C7B's ground capacitance, C7's charge
VQ3 q3 0 pwl(0 0 {tp2+0.2u} 0 {tp2+0.21u} {bq3} {tg1+0.2u} {bq3} {tg1+0.21u} 0)
CQ3 q3 xcds.sum 10f
* column: 1.6 V with the P1 and P2 bumps, then the signal step
VCOL col 0 pwl(0 {1.6+bcol1} {tp1+0.2u} {1.6+bcol1} {tp1+0.21u} {1.6+bcol2}
+ {tp2+0.2u} {1.6+bcol2} {tp2+0.21u} 1.6 {ta-0.3u} 1.6 {ta-0.29u} {1.6-step})

VP1  p1  0 pwl(0 {vdd} {tp1} {vdd} {tp1+2n} 0)
VP1B p1b 0 pwl(0 0 {tp1} 0 {tp1+2n} {vdd})
VP2  p2  0 pwl(0 {vdd} {tp2} {vdd} {tp2+2n} 0 {ta} 0 {ta+2n} {vdd})
VP2B p2b 0 pwl(0 0 {tp2} 0 {tp2+2n} {vdd} {ta} {vdd} {ta+2n} 0)
VG1  g1  0 pwl(0 {vdd} {tg1} {vdd} {tg1+2n} 0)
VG1B g1b 0 pwl(0 0 {tg1} 0 {tg1+2n} {vdd})
VSH  sh  0 pwl(0 0 {ta} 0 {ta+2n} {vdd} {tsh} {vdd} {tsh+2n} 0)
VSHB shb 0 pwl(0 {vdd} {ta} {vdd} {ta+2n} 0 {tsh} 0 {tsh+2n} {vdd})
VPD  pd  0 pwl(0 0 0.5u {vdd} 1u {vdd} 1.001u 0)
VPDB pdb 0 pwl(0 0 1u 0 1.001u {vdd})

XBIAS vdda 0 pd pdb ib_ota ib_bn ib_bp ib_cmp bias
XMCMP ib_cmp ib_cmp vdda vdda sg13_hv_pmos w=2u l=2u
* TST open, VTST on VCM
XCDS vdda 0 col vcm out_a p1 p1b p2 p2b g1 g1b sh shb ib_ota ib_bn ib_bp pd pdb vcm 0 vdda cds
XSH vdda 0 out_a out sh shb sh

.options method=gear reltol=1e-4
.save v(out) v(out_a) v(xcds.sum) v(xcds.cin) v(xcds.c7b)
.tran 2n {tend} uic

.control
let t1 = 3e-6 + 30*50e-9 - 1e-9
let t2 = t1 + 1e-6
let t3 = t2 + 1e-6
let t5 = t3 + 0.5e-6 + 3e-6
let tr = t5 + 0.5e-6 - 2e-9
* runs: 0 none, 1 P1, 2 P2, 3 G1, 4 SH, 5 signal step
* frozen quantities X and held outputs, run by run
let x1 = vector(6)
let x2 = vector(6)
let x3 = vector(6)
let x4 = vector(6)
let yh = vector(6)
let i = 0
while i lt 6
  alterparam bcol1 = 0
  alterparam bcol2 = 0
  alterparam bq3 = 0
  alterparam bvcm4 = 0
  alterparam step = 0
  if i eq 1
    alterparam bcol1 = 0.01
  end
  if i eq 2
    alterparam bcol2 = 0.01
  end
  if i eq 3
    alterparam bq3 = 0.5
  end
  if i eq 4
    alterparam bvcm4 = 0.01
  end
  if i eq 5
    alterparam step = 0.01
  end
  reset
  run
  * a failed meas keeps the old value: start each from a sentinel
  let s1 = -9
  let s2 = -9
  let s3 = -9
  let s4 = -9
  let s5 = -9
  let s6 = -9
  let s7 = -9
  let s8 = -9
  let s9 = -9
  meas tran s1 find v(xcds.sum) at=$&t1
  meas tran s2 find v(xcds.cin) at=$&t1
  meas tran s3 find v(out_a) at=$&t1
  meas tran s4 find v(xcds.c7b) at=$&t1
  meas tran s5 find v(xcds.cin) at=$&t2
  meas tran s6 find v(xcds.sum) at=$&t3
  meas tran s7 find v(xcds.c7b) at=$&t3
  meas tran s8 find v(out) at=$&t5
  meas tran s9 find v(xcds.sum) at=$&t2
  let sh = -9
  meas tran sh find v(out) at=$&tr
  if s1 lt -1 or s2 lt -1 or s3 lt -1 or s4 lt -1 or s5 lt -1 or s6 lt -1 or s7 lt -1 or s8 lt -1 or s9 lt -1 or sh lt -1
    echo "Error: a measure failed in run $&i"
    quit 1
  end
  * Q/Cin, 1 + (Cin + Cp)/Cin taken as 2: SUM hardly moves under a column bump
  let x1[i] = 2*s1 - s2 - s3/8 - 7*s4/8
  let x2[i] = s5 - s9
  let x3[i] = 7*(s6 - s7)/8
  let x4[i] = s8
  let yh[i] = sh
  let i = i + 1
end
let a = (yh[5] - yh[0]) / 0.01
if a lt 7 or a gt 9
  echo "Error: gain from the column $&a: the stage is not at gain 8"
  quit 1
end
* weight: output change over A dX; estimates 1/8, 7/8, 1, 1
let w1 = -(yh[1] - yh[0]) / (a * (x1[1] - x1[0]))
let w2 = (yh[2] - yh[0]) / (a * (x2[2] - x2[0]))
let w3 = (yh[3] - yh[0]) / (a * (x3[3] - x3[0]))
let w4 = (yh[4] - yh[0]) / (x4[4] - x4[0])
let dx3 = (x3[3] - x3[0]) * 1e3
echo "a_col = $&a"
echo "dx_g1_mv = $&dx3"
echo "w_p1 = $&w1 (estimate 0.125)"
echo "w_p2 = $&w2 (estimate 0.875)"
echo "w_g1 = $&w3 (estimate 1)"
echo "w_sh = $&w4 (estimate 1)"
let e = abs(w1 - 0.125)
if abs(w2 - 0.875) gt e
  let e = abs(w2 - 0.875)
end
if abs(w3 - 1) gt e
  let e = abs(w3 - 1)
end
if abs(w4 - 1) gt e
  let e = abs(w4 - 1)
end
echo "w_err = $&e"
.endc
.end
