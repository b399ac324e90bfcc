* column_power: active current
.include benches/macro.spice

* adaptive rows, no calibration: VTST idles at the reset level
VGM0 gmode0 0 0
VGM1 gmode1 0 0
VCALIN calin 0 0
VVTST vtst 0 1.6

.param tc=50n
.param te=26*tc
.param tr=104*tc
.param t0={te+60*tc}
* wake-up, then two rows
VPDIN pdin 0 pwl(0 {vddl} {te-0.5*tc} {vddl} {te-0.5*tc+1n} 0)
VRS rowstart 0 pwl(0 0
+ {te-0.5*tc} 0 {te-0.5*tc+1n} {vddl} {te+0.5*tc} {vddl} {te+0.5*tc+1n} 0
+ {t0+1*tr-0.5*tc} 0 {t0+1*tr-0.5*tc+1n} {vddl} {t0+1*tr+0.5*tc} {vddl} {t0+1*tr+0.5*tc+1n} 0)

* one bench pixel, always selected, with the column load
VSEL sel 0 {3.6 + 0}
XPIX vpix vrst 0 sel pix_rst pix_tx col pixel drop=0.5 load=1

.options method=gear reltol=1e-4
.save i(vdda) i(vddl) i(vcm) i(vth) v(out)
* steps of at most 10 ns: iact as with 1 ns steps (51.88 uA, typical,
* with the 1 ns-edged clock)
.tran 1n {t0+2*tr} 0 10n uic
.control
run
* the second row, 500 mV: edges 86 + 104 to 86 + 208
meas tran iavg avg i(vdda) from=9.5u to=14.7u
let iact = -iavg * 1e6
echo "iact_ua = $&iact"
* VDDL: the nine shifters' input stages (the sequencer's cells are not in the deck)
meas tran ilavg avg i(vddl) from=9.5u to=14.7u
let iddl = -ilavg * 1e6
echo "iddl_shifters_ua = $&iddl"
* the bank's lines: mean current and the largest pull over the row
meas tran icm avg i(vcm) from=9.5u to=14.7u
meas tran icmx max i(vcm) from=9.5u to=14.7u
meas tran icmn min i(vcm) from=9.5u to=14.7u
meas tran ith avg i(vth) from=9.5u to=14.7u
meas tran ithx max i(vth) from=9.5u to=14.7u
meas tran ithn min i(vth) from=9.5u to=14.7u
let vcm_avg_na = icm * 1e9
let vcm_peak_ua = max(abs(icmx), abs(icmn)) * 1e6
let vth_avg_na = ith * 1e9
let vth_peak_ua = max(abs(ithx), abs(ithn)) * 1e6
echo "vcm_avg_na = $&vcm_avg_na"
echo "vcm_peak_ua = $&vcm_peak_ua"
echo "vth_avg_na = $&vth_avg_na"
echo "vth_peak_ua = $&vth_peak_ua"
.endc
.end
