* column_job: the macro doing its job
.include benches/macro.spice

* adaptive rows, no calibration: VTST idles at the reset level
VGM0 gmode0 0 0
VGM1 gmode1 0 0
VCALIN calin 0 0
VVTST vtst 0 1.6

.param tc=50n
* PD first sampled low at edge 26, ROW_START in that clock
VPDIN pdin 0 pwl(0 {vddl} {25.5*tc} {vddl} {25.5*tc+1n} 0)
* row k starts at edge 86 + 104 k (wake-up: 60 counts after edge 26)
.param t0=86*tc
.param tr=104*tc
VRS rowstart 0 pwl(0 0
+ {25.5*tc} 0 {25.5*tc+1n} {vddl} {26.5*tc} {vddl} {26.5*tc+1n} 0
+ {t0+1*tr-0.5*tc} 0 {t0+1*tr-0.5*tc+1n} {vddl} {t0+1*tr+0.5*tc} {vddl} {t0+1*tr+0.5*tc+1n} 0
+ {t0+2*tr-0.5*tc} 0 {t0+2*tr-0.5*tc+1n} {vddl} {t0+2*tr+0.5*tc} {vddl} {t0+2*tr+0.5*tc+1n} 0
+ {t0+3*tr-0.5*tc} 0 {t0+3*tr-0.5*tc+1n} {vddl} {t0+3*tr+0.5*tc} {vddl} {t0+3*tr+0.5*tc+1n} 0
+ {t0+4*tr-0.5*tc} 0 {t0+4*tr-0.5*tc+1n} {vddl} {t0+4*tr+0.5*tc} {vddl} {t0+4*tr+0.5*tc+1n} 0
+ {t0+5*tr-0.5*tc} 0 {t0+5*tr-0.5*tc+1n} {vddl} {t0+5*tr+0.5*tc} {vddl} {t0+5*tr+0.5*tc+1n} 0
+ {t0+6*tr-0.5*tc} 0 {t0+6*tr-0.5*tc+1n} {vddl} {t0+6*tr+0.5*tc} {vddl} {t0+6*tr+0.5*tc+1n} 0
+ {t0+7*tr-0.5*tc} 0 {t0+7*tr-0.5*tc+1n} {vddl} {t0+7*tr+0.5*tc} {vddl} {t0+7*tr+0.5*tc+1n} 0)

* eight bench pixels, one a row, selected from half a clock before its
* count 0; the first carries the column load
.param hi={3.6 + 0}
VS0 sel0 0 pwl(0 {hi} {t0+1*tr-0.5*tc} {hi} {t0+1*tr-0.5*tc+1n} 0)
VS1 sel1 0 pwl(0 0 {t0+1*tr-0.5*tc} 0 {t0+1*tr-0.5*tc+1n} {hi} {t0+2*tr-0.5*tc} {hi} {t0+2*tr-0.5*tc+1n} 0)
VS2 sel2 0 pwl(0 0 {t0+2*tr-0.5*tc} 0 {t0+2*tr-0.5*tc+1n} {hi} {t0+3*tr-0.5*tc} {hi} {t0+3*tr-0.5*tc+1n} 0)
VS3 sel3 0 pwl(0 0 {t0+3*tr-0.5*tc} 0 {t0+3*tr-0.5*tc+1n} {hi} {t0+4*tr-0.5*tc} {hi} {t0+4*tr-0.5*tc+1n} 0)
VS4 sel4 0 pwl(0 0 {t0+4*tr-0.5*tc} 0 {t0+4*tr-0.5*tc+1n} {hi} {t0+5*tr-0.5*tc} {hi} {t0+5*tr-0.5*tc+1n} 0)
VS5 sel5 0 pwl(0 0 {t0+5*tr-0.5*tc} 0 {t0+5*tr-0.5*tc+1n} {hi} {t0+6*tr-0.5*tc} {hi} {t0+6*tr-0.5*tc+1n} 0)
VS6 sel6 0 pwl(0 0 {t0+6*tr-0.5*tc} 0 {t0+6*tr-0.5*tc+1n} {hi} {t0+7*tr-0.5*tc} {hi} {t0+7*tr-0.5*tc+1n} 0)
VS7 sel7 0 pwl(0 0 {t0+7*tr-0.5*tc} 0 {t0+7*tr-0.5*tc+1n} {hi})
* drops (R11): over-range, dark, either side of the threshold, 1.0 V after
* gain-8 rows (R5), then 20, 50 and 500 mV
XPIX0 vpix vrst 0 sel0 pix_rst pix_tx col pixel drop=1.3 load=1
XPIX1 vpix vrst 0 sel1 pix_rst pix_tx col pixel drop=0 load=0
XPIX2 vpix vrst 0 sel2 pix_rst pix_tx col pixel drop=0.095 load=0
XPIX3 vpix vrst 0 sel3 pix_rst pix_tx col pixel drop=0.110 load=0
XPIX4 vpix vrst 0 sel4 pix_rst pix_tx col pixel drop=1.0 load=0
XPIX5 vpix vrst 0 sel5 pix_rst pix_tx col pixel drop=0.020 load=0
XPIX6 vpix vrst 0 sel6 pix_rst pix_tx col pixel drop=0.050 load=0
XPIX7 vpix vrst 0 sel7 pix_rst pix_tx col pixel drop=0.500 load=0

.options method=gear reltol=1e-4
.save v(col) v(out) v(xcol.out_a) v(gain) v(valid) v(miss) v(sh) v(dec) v(vddl) v(vdda)
.save v(xcol.sh) v(xcol.shb) v(xcol.xcds.cln) v(xcol.xcds.clp)
* steps of at most 10 ns: gains within 0.01 %, row errors within 5 uV, DEC
* within 0.1 mV of 1 ns steps (typical, triangle clock, measured with trtol 7
* and KLU)
.tran 1n {t0+8*tr+2*tc} 0 10n uic

.control
run
let tc = 50e-9
let t0 = 86 * tc
let tr = 104 * tc
* expected gain bit: 1 = gain 8, 0 = gain 1, -1 = either
let expect = vector(8)
let expect[0] = 0
let expect[1] = 1
let expect[2] = -1
let expect[3] = -1
let expect[4] = 0
let expect[5] = 1
let expect[6] = 1
let expect[7] = 0
* per row: drop, held output, gain bit, hold step, CL break, G1 step
let drop = vector(8) * 0
let vout = vector(8) * 0
let bit = vector(8) * 0
let hold = vector(8) * 0
let brk = vector(8) * 0
let g1s = vector(8) * 0
let vh = -1
meas tran vh find v(vdda) at=1u
if vh lt 2.5
  echo "Error: VDDA not found"
  quit 1
end
let vlo = 0.05 * vh
let vhi = 0.95 * vh
let k = 0
while k lt 8
  let ts = t0 + k * tr
  * drop: VR at count 29.9 less VS at 60.9
  let tvr = ts + 29.9 * tc
  let tvs = ts + 60.9 * tc
  let tpre = ts + 100.9 * tc
  let thold = ts + 103 * tc
  let vr = -1
  let vs = -1
  let vo = -1
  let va = -1
  let gb = -1
  let vl = -1
  meas tran vr find v(col) at=$&tvr
  meas tran vs find v(col) at=$&tvs
  meas tran vo find v(out) at=$&thold
  meas tran va find v(xcol.out_a) at=$&tpre
  meas tran gb find v(gain) at=$&thold
  meas tran vl find v(valid) at=$&thold
  * CL break after SH's gates are off, count 101 (R17)
  let tw0 = ts + 100.5 * tc
  let tw1 = ts + 102 * tc
  let tsh = -1
  let tshb = -1
  let tcln = -1
  let tclp = -1
  meas tran tsh when v(xcol.sh)=$&vlo fall=1 from=$&tw0 to=$&tw1
  meas tran tshb when v(xcol.shb)=$&vhi rise=1 from=$&tw0 to=$&tw1
  meas tran tcln when v(xcol.xcds.cln)=$&vlo rise=1 from=$&tw0 to=$&tw1
  meas tran tclp when v(xcol.xcds.clp)=$&vhi fall=1 from=$&tw0 to=$&tw1
  * G1's release step, gain-8 rows
  let tg0 = ts + 58.9 * tc
  let tg1 = ts + 60.9 * tc
  let ga0 = -1
  let ga1 = -1
  meas tran ga0 find v(xcol.out_a) at=$&tg0
  meas tran ga1 find v(xcol.out_a) at=$&tg1
  if (tsh lt 0) | (tshb lt 0) | (tcln lt 0) | (tclp lt 0) | (ga0 lt 0) | (ga1 lt 0)
    echo "Error: an edge of SH or CL in row $&k was not found"
    quit 1
  end
  let toff = tsh
  if tshb gt toff
    let toff = tshb
  end
  let ton = tcln
  if tclp lt ton
    let ton = tclp
  end
  let brk[k] = (ton - toff) * 1e9
  if gb gt 0.6
    let g1s[k] = abs(ga1 - ga0) * 1000
  end
  if (vr lt 0) | (vs lt 0) | (vo lt 0) | (va lt 0) | (gb lt 0) | (vl lt 0)
    echo "Error: a measure of row $&k found nothing"
    quit 1
  end
  if vl lt 0.6
    echo "Error: row $&k gave no VALID"
    quit 1
  end
  let drop[k] = vr - vs
  let vout[k] = vo
  let bit[k] = gb gt 0.6
  let hold[k] = abs(vo - va) * 1000
  let k = k + 1
end
* g8 from the 50 mV and dark rows, g1 from the 1.0 V and 500 mV rows
let g8 = (vout[6] - vout[1]) / (drop[6] - drop[1])
let g1 = (vout[4] - vout[7]) / (drop[4] - drop[7])
let errors = 0
let errin = 0
let k = 0
while k lt 8
  if (expect[k] ge 0) & (bit[k] ne expect[k])
    let errors = errors + 1
  end
  * input-referred error: gain 8 from the dark row, gain 1 from VCM
  if bit[k] gt 0.5
    let e = ((vout[k] - vout[1]) - 8 * (drop[k] - drop[1])) / 8
  else
    let e = vout[k] - 0.9 - drop[k]
  end
  let em = e * 1000
  let dm = drop[k] * 1000
  let om = vout[k]
  let bk = bit[k]
  let hk = hold[k]
  let bkk = brk[k]
  let gkk = g1s[k]
  echo "row $&k: drop $&dm mV, out $&om V, gain8 bit $&bk, error $&em mV (input), hold $&hk mV, CL break $&bkk ns, G1 step $&gkk mV"
  if (k gt 0) & (abs(em) gt errin)
    let errin = abs(em)
  end
  let k = k + 1
end
let holdw = maximum(hold)
let brkw = minimum(brk)
let g1w = maximum(g1s)
* DEC past its rails after the ramp (R16)
let dmax = -10
let dmin = 10
let vll = -1
meas tran dmax max v(dec) from=1u
meas tran dmin min v(dec) from=1u
meas tran vll find v(vddl) at=1u
if (dmax lt -9) | (dmin gt 9) | (vll lt 0.5)
  echo "Error: DEC's extremes not measured"
  quit 1
end
let exhi = dmax - vll
let exlo = -dmin
let exc = exhi
if exlo gt exc
  let exc = exlo
end
echo "dec_above_vddl_v = $&exhi"
echo "dec_below_vss_v = $&exlo"
echo "g8 = $&g8"
echo "g1 = $&g1"
echo "bit_errors = $&errors"
echo "hold_mv = $&holdw"
echo "err_mv = $&errin"
echo "dec_exc_v = $&exc"
echo "cl_break_ns = $&brkw"
echo "g1_step_mv = $&g1w"
.endc
.end
