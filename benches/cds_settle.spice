* cds_settle: gain-8 settling of the CDS stage into the sample-and-hold
*
* cds + sh + bias. A 100 mV column step at gain 8 (0.8 V at the output); the
* hold cap starts at the far end of the output range (review findings R7 and
* R11): once at 0.8 V below the final value's range and once at 2.1 V above it,
* so the OTA slews either way. Phases are ideal 3.3 V pulses from {vdd} on the
* plan's counts (50 ns); SH tracks from count 61 for 6 us so the final value
* is taken long after the 2 us window.
* Prints settle_us: the latest time after P2 closes (count 61) at which the
* held output is still more than 0.8 mV from its final value, the worse start;
* and g8: the final output's rise over the reset level OUT_A had just before
* P1 opened, divided by the column step.
.include cells/cds.spice

.param vstart=0.8
.param tc=50n
* Power-up lead-in: the supply ramps from 0 V over 0.5 us with every node at
* 0 V (.tran uic), PD high for the first microsecond (arming the bias
* start-up, as the sequencer's reset does), and the row's counts start at
* tl = 3 us, when the bias and the OTA have settled. (From a solved operating
* point the gain-boosted OTA can sit in a wrong state: see the design notes.)
.param tl=3u
.param step=0.1

VDDA vdda 0 pwl(0 0 0.5u {vdd})
VCM vcm 0 0.9
* column: reset level 1.6 V, falls by step during counts 32 to 42
VCOL col 0 pwl(0 1.6 {tl+32*tc} 1.6 {tl+42*tc} {1.6-step})

* phases (1 = closed); edges 2 ns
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
* the comparator's bias leg stands in as a PMOS diode, as in the column
XMCMP ib_cmp ib_cmp vdda vdda sg13_hv_pmos w=2u l=2u
XCDS vdda 0 col vcm out_a p1 p1b p2 p2b g1 g1b sh shb ib_ota ib_bn ib_bp pd pdb cds
XSH vdda 0 out_a out sh shb sh

* the hold cap's start: a bench switch holds OUT at vstart until count 60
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
let worst = 0
foreach vs 0.8 2.1
  alterparam vstart = $vs
  reset
  run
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
