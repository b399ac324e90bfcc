* cds_settle: gain-8 settling
.include cells/cds.spice

.param vstart=0.8
.param tc=50n
* power-up from 0 V by uic, not an .op, where the gain-boosted OTA can sit
* in a wrong state (design notes); PD high to 1 us, counts from tl = 3 us
.param tl=3u
.param step=0.1

VDDA vdda 0 pwl(0 0 0.5u {vdd})
VCM vcm 0 0.9
* column: 1.6 V, falls by step over counts 32 to 42
VCOL col 0 pwl(0 1.6 {tl+32*tc} 1.6 {tl+42*tc} {1.6-step})

* phases, 1 = closed; SH tracks from count 61
VP1  p1  0 pwl(0 {vdd} {tl+30*tc} {vdd} {tl+30*tc+2n} 0)
VP1B p1b 0 pwl(0 0 {tl+30*tc} 0 {tl+30*tc+2n} {vdd})
VP2  p2  0 pwl(0 {vdd} {tl+31*tc} {vdd} {tl+31*tc+2n} 0 {tl+61*tc} 0 {tl+61*tc+2n} {vdd})
VP2B p2b 0 pwl(0 0 {tl+31*tc} 0 {tl+31*tc+2n} {vdd} {tl+61*tc} {vdd} {tl+61*tc+2n} 0)
VG1  g1  0 pwl(0 {vdd} {tl+59*tc} {vdd} {tl+59*tc+2n} 0)
VG1B g1b 0 pwl(0 0 {tl+59*tc} 0 {tl+59*tc+2n} {vdd})
VSH  sh  0 pwl(0 0 {tl+61*tc} 0 {tl+61*tc+2n} {vdd})
VSHB shb 0 pwl(0 {vdd} {tl+61*tc} {vdd} {tl+61*tc+2n} 0)
VPD  pd  0 pwl(0 0 0.5u {vdd} 1u {vdd} 1.001u 0)
VPDB pdb 0 pwl(0 0 1u 0 1.001u {vdd})

XBIAS vdda 0 pd pdb ib_ota ib_bn ib_bp ib_cmp bias
* comparator's IB diode stand-in
XMCMP ib_cmp ib_cmp vdda vdda sg13_hv_pmos w=2u l=2u
* TST open, VTST on VCM
XCDS vdda 0 col vcm out_a p1 p1b p2 p2b g1 g1b sh shb ib_ota ib_bn ib_bp pd pdb vcm 0 vdda cds
XSH vdda 0 out_a out sh shb sh

* hold cap start: OUT held at vstart to count 60, either end (R7, R11)
VPRE pre 0 {vstart}
SPRE out pre swc 0 sw_pre
VSWC swc 0 pwl(0 1 {tl+60*tc} 1 {tl+60*tc+1n} 0)
.model sw_pre sw(vt=0.5 vh=0 ron=100 roff=1e15)

.options method=gear reltol=1e-4
.save v(out) v(out_a)
.tran 2n {tl+61*tc+6u} uic

.control
let tstart = 3e-6 + 61*50e-9
let tend = tstart + 6e-6 - 2e-9
* settle_us: last exit from 0.8 mV of final after count 61, worse start
let worst = 0
foreach vs 0.8 2.1
  alterparam vstart = $vs
  reset
  run
  * keep the waveform for the datasheet's settling plot
  wrdata settle_$vs v(out)
  meas tran vfin find v(out) at=$&tend
  let err = abs(v(out) - vfin)
  * a failed meas keeps the old value: start from -1 and refuse it
  let tlast = -1
  meas tran tlast when err=0.8m fall=last
  if tlast lt 0
    echo "Error: the 0.8 mV band was never left or never entered from $vs V"
    quit 1
  end
  let ts = (tlast - tstart) * 1e6
  echo "settle from $vs V: $&ts us, final $&vfin V"
  * g8: final output less the reset level before P1 opens, over the step
  let vrst = -1
  meas tran vrst find v(out_a) at=4.49u
  if vrst lt 0
    echo "Error: no reset level"
    quit 1
  end
  let g8 = (vfin - vrst) / 0.1
  if ts gt worst
    let worst = ts
  end
end
echo "settle_us = $&worst"
echo "g8 = $&g8"
.endc
.end
