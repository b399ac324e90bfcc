* ota_wrong: recovery from wrong states
.include cells/cds.spice

.param tc=50n
.param t1=3u
.param t2={t1+1u}
.param c1=0 c2=0 c3=0 c4=0 c5=0

VDDA vdda 0 pwl(0 0 0.5u {vdd})
VCM vcm 0 0.9
VCOL col 0 1.6

* P1 open from t1 to t2 (R19): P2, G1 closed, SH open, CL on
VP1  p1  0 pwl(0 {vdd} {t1} {vdd} {t1+2n} 0 {t2} 0 {t2+2n} {vdd})
VP1B p1b 0 pwl(0 0 {t1} 0 {t1+2n} {vdd} {t2} {vdd} {t2+2n} 0)
VP2  p2  0 {vdd}
VP2B p2b 0 0
VG1  g1  0 {vdd}
VG1B g1b 0 0
VSH  sh  0 0
VSHB shb 0 {vdd}
VPD  pd  0 pwl(0 0 0.5u {vdd} 1u {vdd} 1.001u 0)
VPDB pdb 0 pwl(0 0 1u 0 1.001u {vdd})

XBIAS vdda 0 pd pdb ib_ota ib_bn ib_bp ib_cmp bias
XMCMP ib_cmp ib_cmp vdda vdda sg13_hv_pmos w=2u l=2u
* TST open, VTST on VCM
XCDS vdda 0 col vcm out_a p1 p1b p2 p2b g1 g1b sh shb ib_ota ib_bn ib_bp pd pdb vcm 0 vdda cds
XSH vdda 0 out_a out sh shb sh

* forcing switches, closed from t1 + 0.1 us to t2 in their own case:
* 1 GP at VDDA, 2 GB at VSS, 3 GB at VDDA, 4 OUT_A at VSS, 5 OUT_A at VDDA
VF1 f1 0 pwl(0 0 {t1+0.1u} 0 {t1+0.101u} {c1} {t2} {c1} {t2+1n} 0)
VF2 f2 0 pwl(0 0 {t1+0.1u} 0 {t1+0.101u} {c2} {t2} {c2} {t2+1n} 0)
VF3 f3 0 pwl(0 0 {t1+0.1u} 0 {t1+0.101u} {c3} {t2} {c3} {t2+1n} 0)
VF4 f4 0 pwl(0 0 {t1+0.1u} 0 {t1+0.101u} {c4} {t2} {c4} {t2+1n} 0)
VF5 f5 0 pwl(0 0 {t1+0.1u} 0 {t1+0.101u} {c5} {t2} {c5} {t2+1n} 0)
SF1 xcds.xota.gp vdda f1 0 swf
SF2 xcds.xota.gb 0 f2 0 swf
SF3 xcds.xota.gb vdda f3 0 swf
SF4 out_a 0 f4 0 swf
SF5 out_a vdda f5 0 swf
.model swf sw(vt=0.5 vh=0 ron=100 roff=1e15)

.options method=gear reltol=1e-4
.save v(out_a) v(xcds.xota.gp) v(xcds.xota.gb)
.tran 2n {t2+3u} uic

.control
let tr = 3e-6 + 1e-6
let tf = tr + 3e-6 - 2e-9
* rec_us: last exit from 1 mV (OUT_A) or 10 mV (forced node) of the level
* 3 us after t2, worst case
let worst = -1
let k = 1
while k le 5
  alterparam c1 = 0
  alterparam c2 = 0
  alterparam c3 = 0
  alterparam c4 = 0
  alterparam c5 = 0
  if k eq 1
    alterparam c1 = 1
  end
  if k eq 2
    alterparam c2 = 1
  end
  if k eq 3
    alterparam c3 = 1
  end
  if k eq 4
    alterparam c4 = 1
  end
  if k eq 5
    alterparam c5 = 1
  end
  reset
  run
  if k eq 1
    let vn = v(xcds.xota.gp)
  end
  if k eq 2 or k eq 3
    let vn = v(xcds.xota.gb)
  end
  if k ge 4
    let vn = v(out_a)
  end
  let nfor = -9
  let nfin = -9
  let vfin = -9
  meas tran nfor find vn at=3.9u
  meas tran nfin find vn at=$&tf
  meas tran vfin find v(out_a) at=$&tf
  if nfor lt -1 or nfin lt -1 or vfin lt -1
    echo "Error: a measure failed in case $&k"
    quit 1
  end
  * check the force took: over 0.3 V from the node's own level
  if abs(nfor - nfin) lt 0.3
    echo "Error: case $&k did not force its node: $&nfor V forced, $&nfin V after"
    quit 1
  end
  let erra = abs(v(out_a) - vfin)
  let errn = abs(vn - nfin)
  let ta = 0
  let tn = 0
  meas tran ta when erra=1m fall=last
  meas tran tn when errn=10m fall=last
  let tlast = ta
  if tn gt ta
    let tlast = tn
  end
  if tlast lt tr
    echo "Error: no recovery edge found in case $&k"
    quit 1
  end
  let rec = (tlast - tr) * 1e6
  echo "case $&k: node at $&nfor V forced, $&nfin V after; recovered in $&rec us"
  if rec gt worst
    let worst = rec
  end
  let k = k + 1
end
echo "rec_us = $&worst"
.endc
.end
