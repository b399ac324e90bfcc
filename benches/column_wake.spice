* column_wake: power-down release to a settled first sample, whole macro
*
* The macro powers up and sits powered down for 24.5 us with the hold cap at
* 0 V, longer than the power-down current takes to settle (column_pd reads it
* 5 to 8 and 20 to 23 us after PD; review finding R15), so the wake-up starts
* from the settled power-down state. PD is then first sampled low at edge 500
* with a ROW_START in the same clock (review finding R9), so the request is
* held through the 60 counts of wake-up and served at their end. Three rows
* follow with the same 50 mV drop (gain 8); the third is the settled
* reference.
* Prints wake_us: from the PD edge (edge 500) to the hold (count 101) of the
* first row whose held output lies within 0.8 mV of the reference; a run in
* which neither the first nor the second row does is an error, not a figure.
.include benches/macro.spice

.param tc=50n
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

.ic v(out)=0
.options method=gear reltol=1e-4
.save v(out) v(gain) v(valid) v(col)
.tran 1n {t0+3*tr} uic

.control
run
let tc = 50e-9
let te = 500 * tc
let tr = 104 * tc
let t0 = te + 60 * tc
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
