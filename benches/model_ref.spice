* model_ref: whole column, five rows either side of the threshold
.include benches/macro.spice

* adaptive rows, no calibration: VTST idles at the reset level
VGM0 gmode0 0 0
VGM1 gmode1 0 0
VCALIN calin 0 0
VVTST vtst 0 1.6

.param tc=50n
* PD first sampled low at edge 26, ROW_START in that clock
VPDIN pdin 0 pwl(0 {vddl} {25.5*tc} {vddl} {25.5*tc+1n} 0)
* row k at edge 86 + 104 k, back to back
.param t0=86*tc
.param tr=104*tc
VRS rowstart 0 pwl(0 0
+ {25.5*tc} 0 {25.5*tc+1n} {vddl} {26.5*tc} {vddl} {26.5*tc+1n} 0
+ {t0+tr-0.5*tc} 0 {t0+tr-0.5*tc+1n} {vddl} {t0+tr+0.5*tc} {vddl} {t0+tr+0.5*tc+1n} 0
+ {t0+2*tr-0.5*tc} 0 {t0+2*tr-0.5*tc+1n} {vddl} {t0+2*tr+0.5*tc} {vddl} {t0+2*tr+0.5*tc+1n} 0
+ {t0+3*tr-0.5*tc} 0 {t0+3*tr-0.5*tc+1n} {vddl} {t0+3*tr+0.5*tc} {vddl} {t0+3*tr+0.5*tc+1n} 0
+ {t0+4*tr-0.5*tc} 0 {t0+4*tr-0.5*tc+1n} {vddl} {t0+4*tr+0.5*tc} {vddl} {t0+4*tr+0.5*tc+1n} 0)

* one bench pixel a row, selected for its row; the first carries the column
* load. Drops: dark, 50 mV, 90 mV (gain 8), 110 mV (gain 1), 400 mV
.param hi={3.6 + 0}
.param e1={t0+tr-0.5*tc}
.param e2={t0+2*tr-0.5*tc}
.param e3={t0+3*tr-0.5*tc}
.param e4={t0+4*tr-0.5*tc}
VS0 sel0 0 pwl(0 {hi} {e1} {hi} {e1+1n} 0)
VS1 sel1 0 pwl(0 0 {e1} 0 {e1+1n} {hi} {e2} {hi} {e2+1n} 0)
VS2 sel2 0 pwl(0 0 {e2} 0 {e2+1n} {hi} {e3} {hi} {e3+1n} 0)
VS3 sel3 0 pwl(0 0 {e3} 0 {e3+1n} {hi} {e4} {hi} {e4+1n} 0)
VS4 sel4 0 pwl(0 0 {e4} 0 {e4+1n} {hi})
XPIX0 vpix vrst 0 sel0 pix_rst pix_tx col pixel drop=0 load=1
XPIX1 vpix vrst 0 sel1 pix_rst pix_tx col pixel drop=0.050 load=0
XPIX2 vpix vrst 0 sel2 pix_rst pix_tx col pixel drop=0.090 load=0
XPIX3 vpix vrst 0 sel3 pix_rst pix_tx col pixel drop=0.110 load=0
XPIX4 vpix vrst 0 sel4 pix_rst pix_tx col pixel drop=0.400 load=0

.options method=gear reltol=1e-4
.save v(col) v(out) v(gain) v(valid) v(vdda) v(p2) v(xcol.out_a)
* steps of at most 10 ns: OUT within 40 uV, model_g8 within 10 uV of 1 ns steps
* (with the 1 ns-edged clock)
.tran 1n {t0+5*tr} 0 10n uic

.control
run
let tc = 50e-9
let t0 = 86 * tc
let tr = 104 * tc
let vh = -1
meas tran vh find v(vdda) at=1u
if vh lt 2.5
  echo "Error: VDDA not found"
  quit 1
end
* OUT_A read while it settles, 4 and 6 counts after P2 closes
let dts = vector(2)
let dts[0] = 200n
let dts[1] = 300n
let k = 0
while k lt 5
  let ts = t0 + k * tr
  let tvr = ts + 29.9 * tc
  let tvs = ts + 60.9 * tc
  let tp2a = ts + 60 * tc
  let tp2b = ts + 62 * tc
  let thold = ts + 103 * tc
  let vr = -1
  let vs = -1
  let vo = -1
  let gb = -1
  let vl = -1
  let tp2 = -1
  meas tran vr find v(col) at=$&tvr
  meas tran vs find v(col) at=$&tvs
  meas tran vo find v(out) at=$&thold
  meas tran gb find v(gain) at=$&thold
  meas tran vl find v(valid) at=$&thold
  meas tran tp2 when v(p2)=0.5 rise=1 from=$&tp2a to=$&tp2b
  if (vr lt 0) | (vs lt 0) | (vo lt 0) | (gb lt 0) | (vl lt 0.6) | (tp2 lt tp2a)
    echo "Error: row $&k held no sample"
    quit 1
  end
  let bk = gb gt 0.6
  * print a row for the model: VR, drop and OUT from VCM in uV, gain-8 bit
  let dropu = (vr - vs) * 1e6
  let outu = (vo - 0.9) * 1e6
  echo "ref_row $&k $&vr $&dropu $&outu $&bk"
  let j = 0
  while j lt 2
    let dj = dts[j]
    let tj = tp2 + dj
    let va = -1
    meas tran va find v(xcol.out_a) at=$&tj
    if va lt 0
      echo "Error: row $&k: no OUT_A read"
      quit 1
    end
    let dn = dj * 1e9
    let au = (va - 0.9) * 1e6
    echo "ref_settle $&k $&dn $&au"
    let j = j + 1
  end
  let k = k + 1
end
quit 0
.endc
.end
