* column_psrr: a VDDA step during the transfer
.include benches/macro.spice

* adaptive rows, no calibration: VTST idles at the reset level
VGM0 gmode0 0 0
VGM1 gmode1 0 0
VCALIN calin 0 0
VVTST vtst 0 1.6

.param tc=50n
.param t0=86*tc
.param tr=104*tc
* +100 mV on VDDA at row 1's count 36, in the transfer; it stays for row 2
.param vdda_step=0.1 t_step={t0+tr+36*tc}
* PD first sampled low at edge 26, ROW_START in that clock; rows back to back
VPDIN pdin 0 pwl(0 {vddl} {25.5*tc} {vddl} {25.5*tc+1n} 0)
VRS rowstart 0 pwl(0 0
+ {25.5*tc} 0 {25.5*tc+1n} {vddl} {26.5*tc} {vddl} {26.5*tc+1n} 0
+ {t0+1*tr-0.5*tc} 0 {t0+1*tr-0.5*tc+1n} {vddl} {t0+1*tr+0.5*tc} {vddl} {t0+1*tr+0.5*tc+1n} 0
+ {t0+2*tr-0.5*tc} 0 {t0+2*tr-0.5*tc+1n} {vddl} {t0+2*tr+0.5*tc} {vddl} {t0+2*tr+0.5*tc+1n} 0)

* one bench pixel, 50 mV every row (gain 8), with the column load
VSEL sel 0 {3.6 + 0}
XPIX vpix vrst 0 sel pix_rst pix_tx col pixel drop=0.050 load=1

.options method=gear reltol=1e-4
.save v(col) v(out) v(gain) v(valid) v(vdda)
.tran 1n {t0+3*tr+2*tc} 0 10n uic

.control
run
let tc = 50e-9
let t0 = 86 * tc
let tr = 104 * tc
let vo = vector(3)
let dr = vector(3)
let k = 0
while k lt 3
  let ts = t0 + k * tr
  let tvr = ts + 29.9 * tc
  let tvs = ts + 100.9 * tc
  let thold = ts + 103 * tc
  let vr = -1
  let vs = -1
  let v = -1
  let gb = -1
  meas tran vr find v(col) at=$&tvr
  meas tran vs find v(col) at=$&tvs
  meas tran v find v(out) at=$&thold
  meas tran gb find v(gain) at=$&thold
  if (vr lt 0) | (vs lt 0) | (v lt 0) | (gb lt 0.6)
    echo "Error: row $&k held no gain-8 sample"
    quit 1
  end
  let vo[k] = v
  let dr[k] = vr - vs
  let k = k + 1
end
* OUT's move over 8 x the drop's, input-referred, for 100 mV on VDDA
let step_uv = ((vo[1] - vo[0]) - 8 * (dr[1] - dr[0])) / 8 * 1e6
let dc_uv = ((vo[2] - vo[0]) - 8 * (dr[2] - dr[0])) / 8 * 1e6
let psrr_step_db = 20 * log10(0.1 / abs(step_uv * 1e-6))
let psrr_dc_db = 20 * log10(0.1 / abs(dc_uv * 1e-6))
echo "vdda_step_in_uv = $&step_uv"
echo "vdda_dc_in_uv = $&dc_uv"
echo "psrr_step_db = $&psrr_step_db"
echo "psrr_dc_db = $&psrr_dc_db"
quit 0
.endc
.end
