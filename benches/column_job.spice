* column_job: the macro doing its job
.include benches/macro.spice

.param tc=50n
* PD first sampled low at edge 26, ROW_START in that clock
VPDIN pdin 0 pwl(0 {vddl} {25.5*tc} {vddl} {25.5*tc+1n} 0)
* row k starts at edge 86 + 104 k (wake-up: 60 counts after edge 26); the
* bench changes its requests at ek, half a clock before
.param t0=86*tc
.param tr=104*tc
.param e1={t0+1*tr-0.5*tc}
.param e2={t0+2*tr-0.5*tc}
.param e3={t0+3*tr-0.5*tc}
.param e4={t0+4*tr-0.5*tc}
.param e5={t0+5*tr-0.5*tc}
.param e6={t0+6*tr-0.5*tc}
.param e7={t0+7*tr-0.5*tc}
.param e8={t0+8*tr-0.5*tc}
.param e9={t0+9*tr-0.5*tc}
.param e10={t0+10*tr-0.5*tc}
.param e11={t0+11*tr-0.5*tc}
.param e12={t0+12*tr-0.5*tc}
.param e13={t0+13*tr-0.5*tc}
.param e14={t0+14*tr-0.5*tc}
VRS rowstart 0 pwl(0 0
+ {25.5*tc} 0 {25.5*tc+1n} {vddl} {26.5*tc} {vddl} {26.5*tc+1n} 0
+ {e1} 0 {e1+1n} {vddl} {e1+tc} {vddl} {e1+tc+1n} 0
+ {e2} 0 {e2+1n} {vddl} {e2+tc} {vddl} {e2+tc+1n} 0
+ {e3} 0 {e3+1n} {vddl} {e3+tc} {vddl} {e3+tc+1n} 0
+ {e4} 0 {e4+1n} {vddl} {e4+tc} {vddl} {e4+tc+1n} 0
+ {e5} 0 {e5+1n} {vddl} {e5+tc} {vddl} {e5+tc+1n} 0
+ {e6} 0 {e6+1n} {vddl} {e6+tc} {vddl} {e6+tc+1n} 0
+ {e7} 0 {e7+1n} {vddl} {e7+tc} {vddl} {e7+tc+1n} 0
+ {e8} 0 {e8+1n} {vddl} {e8+tc} {vddl} {e8+tc+1n} 0
+ {e9} 0 {e9+1n} {vddl} {e9+tc} {vddl} {e9+tc+1n} 0
+ {e10} 0 {e10+1n} {vddl} {e10+tc} {vddl} {e10+tc+1n} 0
+ {e11} 0 {e11+1n} {vddl} {e11+tc} {vddl} {e11+tc+1n} 0
+ {e12} 0 {e12+1n} {vddl} {e12+tc} {vddl} {e12+tc+1n} 0
+ {e13} 0 {e13+1n} {vddl} {e13+tc} {vddl} {e13+tc+1n} 0
+ {e14} 0 {e14+1n} {vddl} {e14+tc} {vddl} {e14+tc+1n} 0)

* rows 0 to 7 adaptive through the pixels; 8 to 11 calibration rows from
* VTST (GMODE 10 at 0 and 50 mV, GMODE 01 at 0 and 500 mV); 12 gain 1
* forced on a dark pixel; 13 gain 8 forced on a 1.0 V drop (OVR, the
* sample clipped); 14 gain 8 forced on a dark pixel, recovering from 13
VGM1 gmode1 0 pwl(0 0 {e8} 0 {e8+1n} {vddl} {e10} {vddl} {e10+1n} 0
+ {e13} 0 {e13+1n} {vddl})
VGM0 gmode0 0 pwl(0 0 {e10} 0 {e10+1n} {vddl} {e13} {vddl} {e13+1n} 0)
VCALIN calin 0 pwl(0 0 {e8} 0 {e8+1n} {vddl} {e12} {vddl} {e12+1n} 0)
* VTST, the bank's: a dark reference pixel's reset level (reset every row,
* never transferred, on its own load), less the known step from count 32 to
* 42, back over the next row's counts 0 to 2. At a fixed 1.6 V the gain-8
* offset through VTST was -273 to +292 uV off the pixels' over the corners:
* P2's charge at count 31 follows the reset level
.param x8c=0.050
.param x1c=0.500
.csparam x8c={x8c}
.csparam x1c={x1c}
.param hi={3.6 + 0}
VRREF rref 0 pulse(0 {hi} {t0} 2n 2n {10*tc-2n} {tr} 15)
VSREF selref 0 {hi}
XPREF vpix vrst 0 selref rref 0 colref pixel drop=0 load=1
VSTEP vstep 0 pwl(0 0
+ {t0+9*tr+32*tc} 0 {t0+9*tr+42*tc} {-x8c} {t0+10*tr} {-x8c} {t0+10*tr+2*tc} 0
+ {t0+11*tr+32*tc} 0 {t0+11*tr+42*tc} {-x1c} {t0+12*tr} {-x1c} {t0+12*tr+2*tc} 0)
EVTST vtst vstep colref 0 1

* bench pixels, selected from ek; none in a calibration row
VS0 sel0 0 pwl(0 {hi} {e1} {hi} {e1+1n} 0)
VS1 sel1 0 pwl(0 0 {e1} 0 {e1+1n} {hi} {e2} {hi} {e2+1n} 0
+ {e12} 0 {e12+1n} {hi} {e13} {hi} {e13+1n} 0 {e14} 0 {e14+1n} {hi})
VS2 sel2 0 pwl(0 0 {e2} 0 {e2+1n} {hi} {e3} {hi} {e3+1n} 0)
VS3 sel3 0 pwl(0 0 {e3} 0 {e3+1n} {hi} {e4} {hi} {e4+1n} 0)
VS4 sel4 0 pwl(0 0 {e4} 0 {e4+1n} {hi} {e5} {hi} {e5+1n} 0
+ {e13} 0 {e13+1n} {hi} {e14} {hi} {e14+1n} 0)
VS5 sel5 0 pwl(0 0 {e5} 0 {e5+1n} {hi} {e6} {hi} {e6+1n} 0)
VS6 sel6 0 pwl(0 0 {e6} 0 {e6+1n} {hi} {e7} {hi} {e7+1n} 0)
VS7 sel7 0 pwl(0 0 {e7} 0 {e7+1n} {hi} {e8} {hi} {e8+1n} 0)
* drops (R11): over-range, dark, either side of the threshold, 1.0 V after
* gain-8 rows (R5), then 20, 50 and 500 mV
XPIX0 vpix vrst 0 sel0 pix_rst pix_tx col pixel drop=1.3 load=0
XPIX1 vpix vrst 0 sel1 pix_rst pix_tx col pixel drop=0 load=0
XPIX2 vpix vrst 0 sel2 pix_rst pix_tx col pixel drop=0.095 load=0
XPIX3 vpix vrst 0 sel3 pix_rst pix_tx col pixel drop=0.110 load=0
XPIX4 vpix vrst 0 sel4 pix_rst pix_tx col pixel drop=1.0 load=0
XPIX5 vpix vrst 0 sel5 pix_rst pix_tx col pixel drop=0.020 load=0
XPIX6 vpix vrst 0 sel6 pix_rst pix_tx col pixel drop=0.050 load=0
XPIX7 vpix vrst 0 sel7 pix_rst pix_tx col pixel drop=0.500 load=0
* the bank's column load, off through the calibration rows
VLDON ldon 0 pwl(0 1 {e8} 1 {e8+1n} 0 {e12} 0 {e12+1n} 1)
XLOAD col ldon 0 colload

.options method=gear reltol=1e-4
.save v(col) v(out) v(xcol.out_a) v(gain) v(valid) v(ovr) v(miss) v(sh) v(dec) v(vddl) v(vdda)
.save v(xcol.sh) v(xcol.shb) v(xcol.xcds.cln) v(xcol.xcds.clp)
* steps of at most 10 ns: gains within 0.01 %, row errors within 5 uV, DEC
* within 0.1 mV of 1 ns steps (typical, triangle clock, measured with trtol 7
* and KLU)
.tran 1n {t0+15*tr+2*tc} 0 10n uic

.control
run
let tc = 50e-9
let t0 = 86 * tc
let tr = 104 * tc
let nr = 15
* expected flags: gain bit 1 = gain 8, 0 = gain 1, -1 = either; OVR
let expect = vector(nr) * 0
let expect[1] = 1
let expect[2] = -1
let expect[3] = -1
let expect[5] = 1
let expect[6] = 1
let expect[8] = 1
let expect[9] = 1
let expect[13] = 1
let expect[14] = 1
let eovr = vector(nr) * 0
let eovr[13] = 1
* the calibration rows' known inputs, as the VTST source
let xcal = vector(nr) * 0
let xcal[9] = x8c
let xcal[11] = x1c
* per row: drop, held output, gain bit, OVR, hold step, CL break, G1 step
let drop = vector(nr) * 0
let vrs = vector(nr) * 0
let vout = vector(nr) * 0
let bit = vector(nr) * 0
let ovf = vector(nr) * 0
let hold = vector(nr) * 0
let brk = vector(nr) * 0
let g1s = vector(nr) * 0
let flags = 0
let vh = -1
meas tran vh find v(vdda) at=1u
if vh lt 2.5
  echo "Error: VDDA not found"
  quit 1
end
let vlo = 0.05 * vh
let vhi = 0.95 * vh
let k = 0
while k lt nr
  let ts = t0 + k * tr
  let tvr = ts + 29.9 * tc
  let tpre = ts + 100.9 * tc
  let thold = ts + 103 * tc
  let vr = -1
  let vs = -1
  let vo = -1
  let va = -1
  let gb = -1
  let vl = -1
  let ov = -1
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
  * drop: VR at count 29.9, before P1 opens at 30 and freezes SUM's charge;
  * VS at 100.9. P2 closes again at 61 and stays closed, so OUT_A follows
  * COL until SH opens at 101: the sample is COL there, not at 61, where
  * COL is still settling from Cin's kick (0.14 mV at 90 mV). SH's gate
  * falls a few ns after the edge at 101 and kicks COL by 0.1 mV through
  * the loop, so COL is read before it
  meas tran vr find v(col) at=$&tvr
  meas tran vs find v(col) at=$&tpre
  meas tran vo find v(out) at=$&thold
  meas tran va find v(xcol.out_a) at=$&tpre
  meas tran gb find v(gain) at=$&thold
  meas tran vl find v(valid) at=$&thold
  meas tran ov find v(ovr) at=$&thold
  if (vr lt 0) | (vs lt 0) | (vo lt 0) | (va lt 0) | (gb lt 0) | (vl lt 0) | (ov lt 0)
    echo "Error: a measure of row $&k found nothing"
    quit 1
  end
  if vl lt 0.6
    echo "Error: row $&k gave no VALID"
    quit 1
  end
  let drop[k] = vr - vs
  let vrs[k] = vr
  let vout[k] = vo
  let bit[k] = gb gt 0.6
  let ovf[k] = ov gt 0.6
  let hold[k] = abs(vo - va) * 1000
  if gb gt 0.6
    let g1s[k] = abs(ga1 - ga0) * 1000
  end
  * flags: GAIN and OVR at count 103; the last row's held to count 61,
  * OVR low after it
  if (expect[k] ge 0) & (bit[k] ne expect[k])
    let flags = flags + 1
  end
  if ovf[k] ne eovr[k]
    let flags = flags + 1
  end
  if k gt 0
    let th0 = ts + 60.5 * tc
    let th1 = ts + 61.5 * tc
    let gp = -1
    let op = -1
    let oq = -1
    meas tran gp find v(gain) at=$&th0
    meas tran op find v(ovr) at=$&th0
    meas tran oq find v(ovr) at=$&th1
    if (gp lt 0) | (op lt 0) | (oq lt 0)
      echo "Error: the held flags of row $&k were not found"
      quit 1
    end
    let kp = k - 1
    if (gp gt 0.6) ne bit[kp]
      let flags = flags + 1
    end
    if (op gt 0.6) ne ovf[kp]
      let flags = flags + 1
    end
    if oq gt 0.6
      let flags = flags + 1
    end
  end
  let k = k + 1
end
* g8 from the 50 mV and dark rows, g1 from the 1.0 V and 500 mV rows
let g8 = (vout[6] - vout[1]) / (drop[6] - drop[1])
let g1 = (vout[4] - vout[7]) / (drop[4] - drop[7])
let errors = 0
let errin = 0
let k = 0
while k lt nr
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
  let ok = ovf[k]
  let hk = hold[k]
  let bkk = brk[k]
  let gkk = g1s[k]
  echo "row $&k: drop $&dm mV, out $&om V, gain8 bit $&bk, OVR $&ok, error $&em mV (input), hold $&hk mV, CL break $&bkk ns, G1 step $&gkk mV"
  * the over-range rows (0, and 13 clipped at gain 8) aside
  if (k gt 0) & (k ne 13) & (abs(em) gt errin)
    let errin = abs(em)
  end
  let k = k + 1
end
let holdw = maximum(hold)
let brkw = minimum(brk)
let g1w = maximum(g1s)
* calibration rows against pixel rows, each gain's line through its zero
* and its step; VTST's known input against the pixels' measured drops
let g8t = (vout[9] - vout[8]) / (xcal[9] - xcal[8])
let g1t = (vout[11] - vout[10]) / (xcal[11] - xcal[10])
let g1p = (vout[7] - vout[12]) / (drop[7] - drop[12])
* input-referred offsets: OUT = VCM + G (x + vos)
let vos8t = (vout[8] - 0.9) / g8t - xcal[8]
let vos8p = (vout[1] - 0.9) / g8 - drop[1]
let vos1t = (vout[10] - 0.9) / g1t - xcal[10]
let vos1p = (vout[12] - 0.9) / g1p - drop[12]
let cal_g8_pct = 100 * (g8t / g8 - 1)
let cal_g1_pct = 100 * (g1t / g1p - 1)
let cal_vos8_uv = 1e6 * (vos8t - vos8p)
let cal_vos1_uv = 1e6 * (vos1t - vos1p)
let k = 8
while k lt 12
  let ck = (drop[k] - xcal[k]) * 1e6
  let rk = vrs[k]
  echo "row $&k: reset level $&rk V, COL's drop less VTST's step $&ck uV"
  let k = k + 1
end
echo "through VTST: g8 $&g8t, vos8 $&vos8t V; g1 $&g1t, vos1 $&vos1t V"
echo "through the pixel: g8 $&g8, vos8 $&vos8p V; g1 $&g1p, vos1 $&vos1p V"
* recovery: row 14 after the clip against the dark row 1, input-referred
let rec_uv = 1e6 * ((vout[14] - vout[1]) - g8 * (drop[14] - drop[1])) / g8
let rec_step_v = vout[13] - vout[14]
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
echo "flag_errors = $&flags"
echo "hold_mv = $&holdw"
echo "err_mv = $&errin"
echo "dec_exc_v = $&exc"
echo "cl_break_ns = $&brkw"
echo "g1_step_mv = $&g1w"
echo "cal_g8_pct = $&cal_g8_pct"
echo "cal_g1_pct = $&cal_g1_pct"
echo "cal_vos8_uv = $&cal_vos8_uv"
echo "cal_vos1_uv = $&cal_vos1_uv"
echo "rec_uv = $&rec_uv"
echo "rec_step_v = $&rec_step_v"
.endc
.end
