* cmp_az: auto-zero loop margin
.include cells/cmp.spice

VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
VTH vth 0 0.1
IB1 ib1 0 2u
IB2 ib2 0 2u
VCOL col 0 1.6
* auto-zero state: AZ on, REF off (Cr on VTH), LAT off
VAZ az 0 {vdd}
VAZB azb 0 0
VREF ref 0 0
VREFB refb 0 {vdd}
VLAT lat 0 0
VLATB latb 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
Xdut vdda 0 vddl col vth az azb ref refb lat latb ib1 dec1 pd pdb cmp
CD1 dec1 0 10f
* differential test current into D1, D2
Idp 0 xdut.d1 dc 0 ac 0.5
Idn 0 xdut.d2 dc 0 ac -0.5

* open-loop copy: AZ open, DC path by inductors, AC drive through 1 F
VAZ0 az0 0 0
VAZB0 azb0 0 {vdd}
Xol vdda 0 vddl col vth az0 azb0 ref refb lat latb ib2 dec2 pd pdb cmp
CD2 dec2 0 10f
L1 xol.d1 xol.x 1G
L2 xol.d2 xol.xr 1G
VTP tp 0 dc 0 ac 0.5
VTN tn 0 dc 0 ac -0.5
CTP tp xol.x 1
CTN tn xol.xr 1

* third copy: COL's load in auto-zero
VCOLC colc 0 dc 1.6 ac 1
IB3 ib3 0 2u
Xcl vdda 0 vddl colc vth az azb ref refb lat latb ib3 dec3 pd pdb cmp
CD3 dec3 0 10f

.control
ac dec 50 1k 10g
* T = gm Zt, the return ratio of the pair's gm, the loop's only active
* element: G = Zt/(1 + gm Zt) with AZ closed, gm from the open copy's A0
let gz = v(xdut.x) - v(xdut.xr)
let a0v = -(v(xol.d1) - v(xol.d2))/(v(xol.x) - v(xol.xr))
let a0 = real(a0v[0])
let gmx = a0/((1 + a0)*real(gz[0]))
let gl = gmx*gz
let tl = gl/(1 - gl)
let tmag = mag(tl)
let tph = cph(tl)*180/pi
let ycol = -i(vcolc)
let ccol = imag(ycol)/(2*pi*frequency)
let fc = -1
let phc = -1000
let colff = -1
* COL's load at 100 kHz, where it is largest
meas ac colff find ccol at=100k
meas ac fc when tmag=1 fall=1
if fc gt 0
  meas ac phc find tph at=$&fc
end
if (a0 gt 1) and (fc gt 0) and (phc gt -999) and (colff gt 0)
  let pm_az_deg = 180 + phc
  let az_fc_mhz = fc/1e6
  let az_gain = a0
  let col_load_ff = colff*1e15
  print pm_az_deg az_fc_mhz az_gain col_load_ff
else
  echo "cmp_az: no loop-gain crossover found, no figure printed"
end
.endc
.end
