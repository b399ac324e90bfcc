* model_ref: whole column, a dark row and a 50 mV row
.include benches/macro.spice

* adaptive rows, no calibration: VTST idles at the reset level
VGM0 gmode0 0 0
VGM1 gmode1 0 0
VCALIN calin 0 0
VVTST vtst 0 1.6

.param tc=50n
* PD first sampled low at edge 26, ROW_START in that clock
VPDIN pdin 0 pwl(0 {vddl} {25.5*tc} {vddl} {25.5*tc+1n} 0)
* row 0 (dark) at edge 86, row 1 (50 mV) at 86 + 104
.param t0=86*tc
.param tr=104*tc
VRS rowstart 0 pwl(0 0
+ {25.5*tc} 0 {25.5*tc+1n} {vddl} {26.5*tc} {vddl} {26.5*tc+1n} 0
+ {t0+tr-0.5*tc} 0 {t0+tr-0.5*tc+1n} {vddl} {t0+tr+0.5*tc} {vddl} {t0+tr+0.5*tc+1n} 0)

* one bench pixel a row; the first carries the column load
.param hi={3.6 + 0}
VS0 sel0 0 pwl(0 {hi} {t0+tr-0.5*tc} {hi} {t0+tr-0.5*tc+1n} 0)
VS1 sel1 0 pwl(0 0 {t0+tr-0.5*tc} 0 {t0+tr-0.5*tc+1n} {hi})
XPIX0 vpix vrst 0 sel0 pix_rst pix_tx col pixel drop=0 load=1
XPIX1 vpix vrst 0 sel1 pix_rst pix_tx col pixel drop=0.050 load=0

.options method=gear reltol=1e-4
.save v(col) v(out) v(gain) v(valid) v(vdda)
* steps of at most 10 ns: OUT within 40 uV, model_g8 within 10 uV of 1 ns steps
* (with the 1 ns-edged clock)
.tran 1n {t0+2*tr+2*tc} 0 10n uic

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
let k = 0
while k lt 2
  let ts = t0 + k * tr
  let tvr = ts + 29.9 * tc
  let tvs = ts + 60.9 * tc
  let thold = ts + 103 * tc
  let vr = -1
  let vs = -1
  let vo = -1
  let gb = -1
  let vl = -1
  meas tran vr find v(col) at=$&tvr
  meas tran vs find v(col) at=$&tvs
  meas tran vo find v(out) at=$&thold
  meas tran gb find v(gain) at=$&thold
  meas tran vl find v(valid) at=$&thold
  if (vr lt 0) | (vs lt 0) | (vo lt 0) | (gb lt 0) | (vl lt 0.6)
    echo "Error: row $&k held no sample"
    quit 1
  end
  let bk = gb gt 0.6
  * print a row for the model: VR, drop and OUT from VCM in uV, gain-8 bit
  let dropu = (vr - vs) * 1e6
  let outu = (vo - 0.9) * 1e6
  echo "ref_row $&k $&vr $&dropu $&outu $&bk"
  let k = k + 1
end
quit 0
.endc
.end
