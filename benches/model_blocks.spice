* model_blocks: column gain and offset at two inputs a gain
.include cells/column.spice
.include cells/cds.spice
.include benches/pixel.spice

.param tc=50n
* row's count 0 at tl, once bias and OTA have settled
.param tl=3u
.param step=0.025
.param g8=1

VDDA vdda 0 pwl(0 0 0.5u {vdd})
VDDL vddl 0 pwl(0 0 0.5u {vddl})
VCM vcm 0 0.9
VTH vth 0 0.1
* bench pixel, its row driver at 3.6 V
.param hi={3.6 + 0}
VPIX vpix 0 {3.3 + 0}
VRST vrst 0 {2.5 + 0}
VSEL sel 0 {hi}
VPRST prst 0 pwl(0 {hi} {tl+10*tc} {hi} {tl+10*tc+2n} 0)
VPTX ptx 0 pwl(0 0 {tl+32*tc} 0 {tl+32*tc+2n} {hi} {tl+42*tc} {hi} {tl+42*tc+2n} 0)
XPIX vpix vrst 0 sel prst ptx col pixel drop={step} load=1

* 1.2 V phases on the plan's counts, 1 ns edges, through the column's shifters
VP1  p1  0 pwl(0 {vddl} {tl+30*tc} {vddl} {tl+30*tc+1n} 0 {tl+102*tc} 0 {tl+102*tc+1n} {vddl})
VAZ  az  0 pwl(0 {vddl} {tl+30*tc} {vddl} {tl+30*tc+1n} 0 {tl+102*tc} 0 {tl+102*tc+1n} {vddl})
VP2  p2  0 pwl(0 {vddl} {tl+31*tc} {vddl} {tl+31*tc+1n} 0 {tl+61*tc} 0 {tl+61*tc+1n} {vddl})
VG1  g1  0 pwl(0 {vddl} {tl+59*tc} {vddl} {tl+59*tc+1n} {vddl*(1-g8)} {tl+102*tc} {vddl*(1-g8)} {tl+102*tc+1n} {vddl})
VREF ref 0 pwl(0 0 {tl+50*tc} 0 {tl+50*tc+1n} {vddl} {tl+60*tc} {vddl} {tl+60*tc+1n} 0)
VLAT lat 0 pwl(0 0 {tl+55*tc} 0 {tl+55*tc+1n} {vddl} {tl+60*tc} {vddl} {tl+60*tc+1n} 0)
VSH  sh  0 pwl(0 0 {tl+61*tc} 0 {tl+61*tc+1n} {vddl} {tl+101*tc} {vddl} {tl+101*tc+1n} 0)
* PD high for the first microsecond, arming the bias start-up
VPD  pd  0 pwl(0 {vddl} 1u {vddl} 1.001u 0)

* TST open, VTST on VCM
XCOL vdda vddl 0 col vcm vth vcm out dec p1 p2 g1 az ref lat sh pd 0 column
CDEC dec 0 10f $ DEC: a flop input and wire

.options method=gear reltol=1e-4
.save v(out) v(xcol.out_a) v(col)
.tran 2n {tl+104*tc} uic

.control
let tc = 50e-9
let tl = 3e-6
let tamp = tl + 61 * tc
let thold = tl + 103 * tc
let tpre = tl + 100.9 * tc
let tvr = tl + 29.9 * tc
let tvs = tl + 60.9 * tc
* gain, then input: two inputs a gain, none at 50 mV
let gs = vector(4)
let gs[0] = 1
let gs[1] = 1
let gs[2] = 0
let gs[3] = 0
let xs = vector(4)
let xs[0] = 0.025
let xs[1] = 0.100
let xs[2] = 0.200
let xs[3] = 0.800
let k = 0
while k lt 4
  let gk = gs[k]
  let xk = xs[k]
  alterparam g8 = $&gk
  alterparam step = $&xk
  reset
  run
  let vo = -1
  let va = -1
  let vr = -1
  let vs = -1
  meas tran vo find v(out) at=$&thold
  meas tran va find v(xcol.out_a) at=$&tpre
  meas tran vr find v(col) at=$&tvr
  meas tran vs find v(col) at=$&tvs
  if (vo lt 0) | (va lt 0) | (vr lt 0) | (vs lt 0)
    echo "Error: case $&k held no sample"
    quit 1
  end
  * settling: the 10 % and 1 % error bands of the step, from the end
  let dv = abs(va - 0.9)
  let e10 = 0.1 * dv
  let e1 = 0.01 * dv
  let err = abs(v(xcol.out_a) - va)
  let t10 = -1
  let t1 = -1
  meas tran t10 when err=$&e10 fall=last from=$&tamp to=$&tpre
  meas tran t1 when err=$&e1 fall=last from=$&tamp to=$&tpre
  if (t10 lt 0) | (t1 le t10)
    echo "Error: case $&k: no settling bands"
    quit 1
  end
  let tau = (t1 - t10) / ln(10) * 1e9
  * print gain, drop and OUT from VCM in uV, tau in ns
  let dropu = (vr - vs) * 1e6
  let outu = (vo - 0.9) * 1e6
  echo "blk_row $&gk $&dropu $&outu $&tau"
  destroy all
  let k = k + 1
end
quit 0
.endc
.end
