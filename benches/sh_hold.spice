* sh_hold: pedestal, droop and on-resistance
.include cells/sh.spice
.include cells/ls.spice

* five copies, each on its own shifter; hold at 1 us
VDD  vdda 0 {vdd}
VDDL vddl 0 {vddl}
VSHL shl 0 PWL(0 {vddl} 1u {vddl} 1.0005u 0)

VI1 in1 0 0.9
VI2 in2 0 1.95
VI3 in3 0 1.4
* X4, X5: IN moves 200 ns after hold, as the OTA's next reset
VI4 in4 0 PWL(0 0.9 1.2u 0.9 1.21u 1.95)
VI5 in5 0 PWL(0 1.95 1.2u 1.95 1.21u 0.9)
* SH, SHB loads: one S/H and the CL interlock's gates
XL1 vdda vddl 0 shl sh1 shb1 ls
CS1 sh1 0 9f
CSB1 shb1 0 2f
X1 vdda 0 in1 out1 sh1 shb1 sh
XL2 vdda vddl 0 shl sh2 shb2 ls
CS2 sh2 0 9f
CSB2 shb2 0 2f
X2 vdda 0 in2 out2 sh2 shb2 sh
XL3 vdda vddl 0 shl sh3 shb3 ls
CS3 sh3 0 9f
CSB3 shb3 0 2f
X3 vdda 0 in3 out3 sh3 shb3 sh
XL4 vdda vddl 0 shl sh4 shb4 ls
CS4 sh4 0 9f
CSB4 shb4 0 2f
X4 vdda 0 in4 out4 sh4 shb4 sh
XL5 vdda vddl 0 shl sh5 shb5 ls
CS5 sh5 0 9f
CSB5 shb5 0 2f
X5 vdda 0 in5 out5 sh5 shb5 sh

* on-resistance copy: 1 uA drawn from OUT in the DC run only
VRIN rin 0 1.4
XLR vdda vddl 0 shl shr shbr ls
XR vdda 0 rin rout shr shbr sh
IRL rout 0 1u

.option method=gear reltol=1e-4
.save v(out1) v(out2) v(out3) v(out4) v(out5) v(rin) v(rout)

.control
* on-resistance over IN = 0.9 to 1.95 V
dc VRIN 0.9 1.95 0.01
let ron = (v(rin) - v(rout))/1e-6
let ronk = vecmax(ron)/1e3
set ronk_txt = "$&ronk"
alter IRL dc=0
tran 0.2n 11.2u 0 5n
* pedestal: 100 ns after hold less 1 ns before; droop to 11.1 us
meas tran o1a find v(out1) at=0.999u
meas tran o1b find v(out1) at=1.1u
meas tran o1c find v(out1) at=11.1u
meas tran o2a find v(out2) at=0.999u
meas tran o2b find v(out2) at=1.1u
meas tran o2c find v(out2) at=11.1u
meas tran o3a find v(out3) at=0.999u
meas tran o3b find v(out3) at=1.1u
meas tran o4b find v(out4) at=1.1u
meas tran o4c find v(out4) at=11.1u
meas tran o5b find v(out5) at=1.1u
meas tran o5c find v(out5) at=11.1u
let p1 = abs(o1b - o1a)
let p2 = abs(o2b - o2a)
let p3 = abs(o3b - o3a)
let pv = vector(3)
let pv[0] = p1
let pv[1] = p2
let pv[2] = p3
let ped = 1e3*vecmax(pv)
let d1 = abs(o1c - o1b)
let d2 = abs(o2c - o2b)
let d4 = abs(o4c - o4b)
let d5 = abs(o5c - o5b)
let dv = vector(4)
let dv[0] = d1
let dv[1] = d2
let dv[2] = d4
let dv[3] = d5
let droop = 1e3*vecmax(dv)
echo "ped_mv = $&ped"
echo "droop_mv = $&droop"
echo "ron_kohm = $ronk_txt"
.endc
.end
