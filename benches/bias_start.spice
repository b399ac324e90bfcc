* bias_start: start-up and currents

.include cells/bias.spice

VDD  vdda 0 {vdd}
* PD released at 10 us
VPD  pd  0 PWL(0 {vdd} 10u {vdd} 10.002u 0)
VPDB pdb 0 PWL(0 0 10u 0 10.002u {vdd})

* ammeter on the VDDA pin
VSB  vdda vdda_b 0
XB vdda_b 0 pd pdb ib_ota ib_bn ib_bp ib_cmp bias

* consumers: PMOS diode and 1 pF of mirror gates a pin (the plan's most);
* ammeters on the pins and in the IB_OTA diode
VSO1 c1 ib_ota 0
VSO2 c2 ib_bn  0
VSO3 c3 ib_bp  0
VSO4 c4 ib_cmp 0
VSC1 vdda s1 0
XD1 c1 c1 s1 vdda sg13_hv_pmos w=4u l=4u
XD2 c2 c2 vdda vdda sg13_hv_pmos w=4u l=4u
XD3 c3 c3 vdda vdda sg13_hv_pmos w=4u l=4u
XD4 c4 c4 vdda vdda sg13_hv_pmos w=4u l=4u
CL1 c1 vdda 1p
CL2 c2 vdda 1p
CL3 c3 vdda 1p
CL4 c4 vdda 1p

.save i(VSB) i(VSO1) i(VSO2) i(VSO3) i(VSO4) i(VSC1) v(pd) v(c1) v(xb.vn) v(xb.vp) v(xb.su)
.option method=gear reltol=1e-4
.tran 2n 1010u 0 50n

.control
run
* power-down current, 8 to 10 us
meas tran ipd_vdd avg i(VSB)  from=8u to=10u
meas tran ipd_o1  avg i(VSO1) from=8u to=10u
meas tran ipd_o2  avg i(VSO2) from=8u to=10u
meas tran ipd_o3  avg i(VSO3) from=8u to=10u
meas tran ipd_o4  avg i(VSO4) from=8u to=10u
* settled currents, last 10 us
meas tran iota_fin  avg i(VSO1) from=1000u to=1010u
meas tran icons_fin avg i(VSC1) from=1000u to=1010u
meas tran ibn_fin   avg i(VSO2) from=1000u to=1010u
meas tran ibp_fin   avg i(VSO3) from=1000u to=1010u
meas tran icmp_fin  avg i(VSO4) from=1000u to=1010u
meas tran icore_fin avg i(VSB)  from=1000u to=1010u
* start: last exit from final +/- 10 %, from release;
* under 0.5 uA it never started: print 1000 us
let trel = 10e-6
if iota_fin < 0.5e-6
  echo "start_us = 1000"
  echo "start_cons_us = 1000"
else
  let lo_a = 0.9*iota_fin
  let hi_a = 1.1*iota_fin
  let lo_c = 0.9*icons_fin
  let hi_c = 1.1*icons_fin
  meas tran tlo_a when i(VSO1)=$&lo_a cross=last
  meas tran tlo_c when i(VSC1)=$&lo_c cross=last
  let ta = tlo_a
  let tc = tlo_c
  if vecmax(i(VSO1)) > hi_a
    meas tran thi_a when i(VSO1)=$&hi_a cross=last
    if thi_a > ta
      let ta = thi_a
    end
  end
  if vecmax(i(VSC1)) > hi_c
    meas tran thi_c when i(VSC1)=$&hi_c cross=last
    if thi_c > tc
      let tc = thi_c
    end
  end
  let sa = (ta - trel)*1e6
  let sc = (tc - trel)*1e6
  echo "start_us = $&sa"
  echo "start_cons_us = $&sc"
end
* a failed meas leaves its vector undefined: the run stops
let pdn = (ipd_vdd + ipd_o1 + ipd_o2 + ipd_o3 + ipd_o4)*1e9
let a1 = iota_fin*1e6
let a2 = ibn_fin*1e6
let a3 = ibp_fin*1e6
let a4 = icmp_fin*1e6
let ac = icore_fin*1e6
let at = (icore_fin + iota_fin + ibn_fin + ibp_fin + icmp_fin)*1e6
echo "ipd_na = $&pdn"
echo "ib_ota_ua = $&a1"
echo "ib_bn_ua = $&a2"
echo "ib_bp_ua = $&a3"
echo "ib_cmp_ua = $&a4"
echo "icore_ua = $&ac"
echo "itot_ua = $&at"
.endc
.end
