* column_wake: wake-up time
.include benches/macro.spice

* adaptive rows, no calibration: VTST idles at the reset level
VGM0 gmode0 0 0
VGM1 gmode1 0 0
VCALIN calin 0 0
VVTST vtst 0 1.6

.param tc=50n
* 24.5 us powered down first (R15); PD first sampled low at edge 500,
* ROW_START in the same clock (R9)
.param te=500*tc
.param tr=104*tc
.param t0={te+60*tc}
VPDIN pdin 0 pwl(0 {vddl} {te-0.5*tc} {vddl} {te-0.5*tc+1n} 0)
VRS rowstart 0 pwl(0 0
+ {te-0.5*tc} 0 {te-0.5*tc+1n} {vddl} {te+0.5*tc} {vddl} {te+0.5*tc+1n} 0
+ {t0+1*tr-0.5*tc} 0 {t0+1*tr-0.5*tc+1n} {vddl} {t0+1*tr+0.5*tc} {vddl} {t0+1*tr+0.5*tc+1n} 0
+ {t0+2*tr-0.5*tc} 0 {t0+2*tr-0.5*tc+1n} {vddl} {t0+2*tr+0.5*tc} {vddl} {t0+2*tr+0.5*tc+1n} 0)

* one bench pixel, always selected, with the column load
VSEL sel 0 {3.6 + 0}
XPIX vpix vrst 0 sel pix_rst pix_tx col pixel drop=0.050 load=1

* hold cap at 0 V
.ic v(out)=0
.options method=gear reltol=1e-4
.save v(out) v(gain) v(valid) v(col)
* steps of at most 10 ns: wake as with 1 ns steps, first row within 7 uV
* (with the 1 ns-edged clock)
.tran 1n {t0+3*tr} 0 10n uic

.control
run
let tc = 50e-9
let te = 500 * tc
let tr = 104 * tc
let t0 = te + 60 * tc
* three 50 mV rows, the third the reference
let v = vector(3) * 0
let k = 0
while k lt 3
  let th = t0 + k * tr + 103 * tc
  let vo = -1
  let vl = -1
  meas tran vo find v(out) at=$&th
  meas tran vl find v(valid) at=$&th
  if (vo lt 0) | (vl lt 0.6)
    echo "Error: row $&k held no valid sample"
    quit 1
  end
  let v[k] = vo
  let k = k + 1
end
* wake_us: PD edge to the hold of the first row within 0.8 mV
let e0 = abs(v[0] - v[2]) * 1000
let e1 = abs(v[1] - v[2]) * 1000
echo "first row off the reference by $&e0 mV, second by $&e1 mV"
if e0 le 0.8
  let wake = (t0 + 101 * tc - te) * 1e6
else
  if e1 le 0.8
    let wake = (t0 + tr + 101 * tc - te) * 1e6
  else
    echo "Error: no settled sample before the reference row"
    quit 1
  end
end
echo "wake_us = $&wake"
.endc
.end
