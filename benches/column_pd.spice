* column_pd: power-down current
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
.param tpd={t0+tr}
* wake-up, one row, then PD at the row's end
VPDIN pdin 0 pwl(0 {vddl} {te-0.5*tc} {vddl} {te-0.5*tc+1n} 0 {tpd-0.5*tc} 0 {tpd-0.5*tc+1n} {vddl})
VRS rowstart 0 pwl(0 0 {te-0.5*tc} 0 {te-0.5*tc+1n} {vddl} {te+0.5*tc} {vddl} {te+0.5*tc+1n} 0)

* one bench pixel, always selected, with the column load
VSEL sel 0 {3.6 + 0}
XPIX vpix vrst 0 sel pix_rst pix_tx col pixel drop=0.5 load=1

.options method=gear reltol=1e-4
.save i(vdda) v(out)
* steps of at most 10 ns: ipd within 0.3 % of 2 ns steps at fast_hot, 6 % of
* its 0.05 nA at slow_cold (with the 1 ns-edged clock)
.tran 2n {tpd+23u} 0 10n uic
.control
run
* PD at edge 190 (9.5 us): 5 to 8 us and 20 to 23 us after it (R15)
let iavg = 1
let ilate = 1
meas tran iavg avg i(vdda) from=14.5u to=17.5u
meas tran ilate avg i(vdda) from=29.5u to=32.5u
if (iavg gt 0) | (ilate gt 0)
  echo "Error: a power-down current window was not measured"
  quit 1
end
let ipd = -iavg * 1e9
let ipdl = -ilate * 1e9
let drift = 100 * abs(ipdl - ipd) / ipd
echo "ipd_na = $&ipd"
echo "ipd_late_na = $&ipdl"
echo "ipd_drift_pct = $&drift"
.endc
.end
