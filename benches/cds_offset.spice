* cds_offset: output offset of the CDS stage at gain 8, before digital correction
*
* cds + sh + bias, a zero column step at gain 8 on the plan's counts (50 ns):
* reset and auto-zero to count 30, P2 open 31 to 61, G1 open from 59, transfer
* from 61, hold at 101. The held output's departure from VCM is the offset:
* OTA offset (sampled once, through (Cin + Cp)/Cf), P1 and G1 injection and the
* S/H pedestal. signoff runs it over fixed-seed mismatch samples (the row takes
* the sigma); the typical corner's systematic part is printed beside it.
* Prints vos_mv = v(OUT) - VCM at count 103, two counts after the hold. The
* hold cap starts at VCM, as a previous dark row leaves it.
.include cells/cds.spice

.param tc=50n
* Power-up lead-in: the supply ramps from 0 V over 0.5 us with every node at
* 0 V (.tran uic), PD high for the first microsecond (arming the bias
* start-up, as the sequencer's reset does), and the row's counts start at
* tl = 3 us, when the bias and the OTA have settled. (From a solved operating
* point the gain-boosted OTA can sit in a wrong state: see the design notes.)
.param tl=3u

VDDA vdda 0 pwl(0 0 0.5u {vdd})
VCM vcm 0 0.9
VCOL col 0 1.6

VP1  p1  0 pwl(0 {vdd} {tl+30*tc} {vdd} {tl+30*tc+2n} 0)
VP1B p1b 0 pwl(0 0 {tl+30*tc} 0 {tl+30*tc+2n} {vdd})
VP2  p2  0 pwl(0 {vdd} {tl+31*tc} {vdd} {tl+31*tc+2n} 0 {tl+61*tc} 0 {tl+61*tc+2n} {vdd})
VP2B p2b 0 pwl(0 0 {tl+31*tc} 0 {tl+31*tc+2n} {vdd} {tl+61*tc} {vdd} {tl+61*tc+2n} 0)
VG1  g1  0 pwl(0 {vdd} {tl+59*tc} {vdd} {tl+59*tc+2n} 0)
VG1B g1b 0 pwl(0 0 {tl+59*tc} 0 {tl+59*tc+2n} {vdd})
VSH  sh  0 pwl(0 0 {tl+61*tc} 0 {tl+61*tc+2n} {vdd} {tl+101*tc} {vdd} {tl+101*tc+2n} 0)
VSHB shb 0 pwl(0 {vdd} {tl+61*tc} {vdd} {tl+61*tc+2n} 0 {tl+101*tc} 0 {tl+101*tc+2n} {vdd})
VPD  pd  0 pwl(0 0 0.5u {vdd} 1u {vdd} 1.001u 0)
VPDB pdb 0 pwl(0 0 1u 0 1.001u {vdd})

XBIAS vdda 0 pd pdb ib_ota ib_bn ib_bp ib_cmp bias
XMCMP ib_cmp ib_cmp vdda vdda sg13_hv_pmos w=2u l=2u
XCDS vdda 0 col vcm out_a p1 p1b p2 p2b g1 g1b sh shb ib_ota ib_bn ib_bp pd pdb cds
XSH vdda 0 out_a out sh shb sh

.options method=gear reltol=1e-4
.save v(out) v(out_a) v(vcm)
.tran 2n {tl+103*tc} uic
.ic v(out)=0.9
.control
run
let vout = -1
meas tran vout find v(out) at=8.15u
if vout lt 0
  echo "Error: no held output"
  quit 1
end
let vosm = (vout - 0.9) * 1000
echo "vos_mv = $&vosm"
.endc
.end
