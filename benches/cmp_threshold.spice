* cmp_threshold: threshold and DEC delay
.include cells/cmp.spice

VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
VTH vth 0 0.1
IB ib 0 2u
* column: VR, then a 500 ns ramp down by the drop (counts 32 to 42)
VR colr 0 1.6
VSTEP col colr pulse(0 -0.1 0.4u 500n 500n 10u 20u)
* phases: AZ off at count 28, REF on at 50, LAT on at 55; 1 ns edges.
* t = 0 is count 24: the run starts from its operating point with AZ closed,
* where more counts of auto-zero change no threshold (with AZ off at count
* 30: 150 samples at five corners, CI run of 8244d4c)
VAZ az 0 pulse({vdd} 0 0.2u 1n 1n 10u 20u)
VAZB azb 0 pulse(0 {vdd} 0.2u 1n 1n 10u 20u)
VREF ref 0 pulse(0 {vdd} 1.3u 1n 1n 0.5u 20u)
VREFB refb 0 pulse({vdd} 0 1.3u 1n 1n 0.5u 20u)
VLAT lat 0 pulse(0 {vdd} 1.55u 1n 1n 0.25u 20u)
VLATB latb 0 pulse({vdd} 0 1.55u 1n 1n 0.25u 20u)
VPD pd 0 0
VPDB pdb 0 {vdd}
Xdut vdda 0 vddl col vth az azb ref refb lat latb ib dec pd pdb cmp
* a flop input and a short wire
CDEC dec 0 10f

* reltol 1e-5 at tstep 10 ns: offset within 3 uV of a 0.2 ns step
.options method=gear reltol=1e-5
.save v(dec) v(lat) v(vdda) v(vddl) v(xdut.x) v(xdut.xr)

.control
* steps 0, 1 check the bracket, 40 to 160 mV; 11 halvings, 59 uV; then
* dec_ns 5 mV below the threshold. Change the drop by alter only: no reset or
* alterparam, so the mismatch sample stays (redraw_uv checks it)
let nsteps = 11
let lo = 0.04
let hi = 0.16
let fails = 0
let vosfirst = 0
let voslast = 0
let dect = 0
let j = 0
while j lt nsteps + 3
  if j = 0
    let drop = lo
  end
  if j = 1
    let drop = hi
  end
  if j gt 1
    let drop = (lo + hi)/2
  end
  if j = nsteps + 2
    let drop = (lo + hi)/2 - 0.005
  end
  let negd = -drop
  alter @vstep[pulse] = [ 0 $&negd 0.4u 500n 500n 10u 20u ]
  tran 10n 1.7u
  let decv = -1
  let vos = -1e9
  let tlat = -1
  let tdec = -1
  let vlh = v(vddl)[0]/2
  let vah = v(vdda)[0]/2
  let dxuv = (v(xdut.x) - v(xdut.xr))*1e6
  * DEC at count 57, stored offset at count 31
  meas tran decv find v(dec) at=1.65u
  meas tran vos find dxuv at=0.35u
  let ok = (decv ge 0) and (vos gt -1e8)
  let dec1 = decv gt vlh
  if j = nsteps + 2
    meas tran tlat when v(lat)=$&vah rise=1
    meas tran tdec when v(dec)=$&vlh rise=1
    let ok = ok and (tlat gt 0) and (tdec gt 0)
    let dect = (tdec - tlat)*1e9
  end
  * carry values past destroy by set; uV and ns, as values keep 6 or 7 digits
  set s_ok = "$&ok"
  set s_dec1 = "$&dec1"
  set s_vos = "$&vos"
  set s_dect = "$&dect"
  destroy all
  let fails = fails + 1 - $s_ok
  let dec1 = $s_dec1
  if j = 0
    let vosfirst = $s_vos
    let fails = fails + 1 - dec1
  end
  if j = 1
    let fails = fails + dec1
  end
  if (j gt 1) and (j lt nsteps + 2)
    let voslast = $s_vos
    if dec1
      let lo = drop
    else
      let hi = drop
    end
  end
  if j = nsteps + 2
    let dect = $s_dect
    let fails = fails + 1 - dec1
  end
  let j = j + 1
end

if fails = 0
  let thr_mv = (lo + hi)/2*1e3
  let dec_ns = dect
  let vos_first_mv = vosfirst*1e-3
  let vos_last_mv = voslast*1e-3
  let redraw_uv = voslast - vosfirst
  print thr_mv dec_ns vos_first_mv vos_last_mv redraw_uv
else
  echo "cmp_threshold: $&fails failed checks (bracket, DEC edge or a measure), no figure printed"
end
.endc
.end
