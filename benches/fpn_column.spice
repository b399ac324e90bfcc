* fpn_column: one column's calibration and check rows
* eight rows in one transient: one mismatch draw serves them all
.include cells/cds.spice
.include benches/pixel.spice

* rows back to back on the plan's counts, after the power-up lead-in
.param tc=50n
.param tl=3u
.param tr={104*tc}
.param r0={tl}
.param r1={tl+tr}
.param r2={tl+2*tr}
.param r3={tl+3*tr}
.param r4={tl+4*tr}
.param r5={tl+5*tr}
.param r6={tl+6*tr}
.param r7={tl+7*tr}
.param tend={tl+8*tr}
* rows 0 to 3, calibration through TST from VTST, no pixel selected and
* the column load off (R30): 0 and xc8 at gain 8, 0 and xc1 at gain 1
.param xc8=0.080
.param xc1=0.800
* rows 4 to 7, checks through the pixels with the load on, at inputs the
* calibration never saw (R26): the dark level, mid-span and past xc8 at
* gain 8; past xc1 at gain 1
.param xe8a=0.0
.param xe8b=0.040
.param xe8c=0.090
.param xe1a=1.000

VDDA vdda 0 pwl(0 0 0.5u {vdd})
VCM vcm 0 0.9
* VTST, the bank's: a dark reference pixel's reset level (reset every row,
* never transferred, on its own load), less the known step from count 32 to
* 42, back over the next row's counts 0 to 2 (a fixed level moves the gain-8
* offset through VTST off the pixels', see column_job)
.param hi={3.6 + 0}
VRREF rref 0 pulse(0 {hi} {r0} 2n 2n {10*tc-2n} {tr} 8)
VSREF selref 0 {hi}
XPREF vpix vrst 0 selref rref 0 colref pixel drop=0 load=1
VSTEP vstep 0 pwl(0 0
+ {r1+32*tc} 0 {r1+42*tc} {-xc8} {r2} {-xc8} {r2+2*tc} 0
+ {r3+32*tc} 0 {r3+42*tc} {-xc1} {r4} {-xc1} {r4+2*tc} 0)
EVTST vtst vstep colref 0 1

* ideal 3.3 V phases (1 = closed), 2 ns edges, every row: P1 open counts
* 30 to 102, P2 open 31 to 61, SH tracks 61 to 101
VP1  p1  0 pulse({vdd} 0 {r0+30*tc} 2n 2n {72*tc-2n} {tr} 8)
VP1B p1b 0 pulse(0 {vdd} {r0+30*tc} 2n 2n {72*tc-2n} {tr} 8)
VP2  p2  0 pulse({vdd} 0 {r0+31*tc} 2n 2n {30*tc-2n} {tr} 8)
VP2B p2b 0 pulse(0 {vdd} {r0+31*tc} 2n 2n {30*tc-2n} {tr} 8)
VSH  sh  0 pulse(0 {vdd} {r0+61*tc} 2n 2n {40*tc-2n} {tr} 8)
VSHB shb 0 pulse({vdd} 0 {r0+61*tc} 2n 2n {40*tc-2n} {tr} 8)
* G1 open counts 59 to 102 in the gain-8 rows: 0, 1, 4, 5, 6
VG1 g1 0 pwl(0 {vdd}
+ {r0+59*tc} {vdd} {r0+59*tc+2n} 0 {r0+102*tc} 0 {r0+102*tc+2n} {vdd}
+ {r1+59*tc} {vdd} {r1+59*tc+2n} 0 {r1+102*tc} 0 {r1+102*tc+2n} {vdd}
+ {r4+59*tc} {vdd} {r4+59*tc+2n} 0 {r4+102*tc} 0 {r4+102*tc+2n} {vdd}
+ {r5+59*tc} {vdd} {r5+59*tc+2n} 0 {r5+102*tc} 0 {r5+102*tc+2n} {vdd}
+ {r6+59*tc} {vdd} {r6+59*tc+2n} 0 {r6+102*tc} 0 {r6+102*tc+2n} {vdd})
VG1B g1b 0 pwl(0 0
+ {r0+59*tc} 0 {r0+59*tc+2n} {vdd} {r0+102*tc} {vdd} {r0+102*tc+2n} 0
+ {r1+59*tc} 0 {r1+59*tc+2n} {vdd} {r1+102*tc} {vdd} {r1+102*tc+2n} 0
+ {r4+59*tc} 0 {r4+59*tc+2n} {vdd} {r4+102*tc} {vdd} {r4+102*tc+2n} 0
+ {r5+59*tc} 0 {r5+59*tc+2n} {vdd} {r5+102*tc} {vdd} {r5+102*tc+2n} 0
+ {r6+59*tc} 0 {r6+59*tc+2n} {vdd} {r6+102*tc} {vdd} {r6+102*tc+2n} 0)
* TST closed through the lead-in and the calibration rows, holding COL
VTST  tst  0 pwl(0 {vdd} {r4} {vdd} {r4+2n} 0)
VTSTB tstb 0 pwl(0 0 {r4} 0 {r4+2n} {vdd})
* PD high for the first microsecond, arming the bias start-up
VPD  pd  0 pwl(0 0 0.5u {vdd} 1u {vdd} 1.001u 0)
VPDB pdb 0 pwl(0 0 1u 0 1.001u {vdd})

* pixel rows: the row driver at 3.6 V, PIX_RST counts 0 to 10 and PIX_TX
* 32 to 42; one bench pixel, selected from half a clock before row 4,
* takes each row's charge (drop / CG, CG 0.1348 V/fC) before its reset
VPIX vpix 0 {3.3 + 0}
VRST vrst 0 {2.5 + 0}
VPRST pix_rst 0 pulse(0 {hi} {r4} 2n 2n {10*tc-2n} {tr} 4)
VPTX  pix_tx  0 pulse(0 {hi} {r4+32*tc} 2n 2n {10*tc-2n} {tr} 4)
VSEL sel 0 pwl(0 0 {r4-0.5*tc} 0 {r4-0.5*tc+1n} {hi})
.param cg=0.1348
VQ qref 0 pwl(0 {xe8a/cg}
+ {r5-0.5*tc} {xe8a/cg} {r5-0.5*tc+1n} {xe8b/cg}
+ {r6-0.5*tc} {xe8b/cg} {r6-0.5*tc+1n} {xe8c/cg}
+ {r7-0.5*tc} {xe8c/cg} {r7-0.5*tc+1n} {xe1a/cg})
XPIX vpix vrst 0 sel pix_rst pix_tx col qref pixelq
* the bank's column load, on with the pixel rows
VLDON ldon 0 pwl(0 0 {r4-0.5*tc} 0 {r4-0.5*tc+1n} 1)
XLOAD col ldon 0 colload

XBIAS vdda 0 pd pdb ib_ota ib_bn ib_bp ib_cmp bias
* the comparator's bias leg stands in as a PMOS diode, as in the column
XMCMP ib_cmp ib_cmp vdda vdda sg13_hv_pmos w=2u l=2u
XCDS vdda 0 col vcm out_a p1 p1b p2 p2b g1 g1b sh shb ib_ota ib_bn ib_bp pd pdb vtst tst tstb cds
XSH vdda 0 out_a out sh shb sh

.options method=gear reltol=1e-4
.save v(out) v(col)
* 5 ns steps: OUT within 30 uV of 1 ns steps, in half the time of 2 ns
.tran 5n {tend} uic

.control
run
let tc = 50e-9
let tr = 104 * tc
let k = 0
while k lt 8
  * OUT two counts after the hold; COL's drop from count 29.9, before P1
  * opens, to 100.9, before SH opens (P2 is closed from 61 on, so OUT_A
  * follows COL until then)
  let ts = 3e-6 + k * tr
  let th = ts + 103 * tc
  let tvr = ts + 29.9 * tc
  let tvs = ts + 100.9 * tc
  let vo = -1
  let vr = -1
  let vs = -1
  meas tran vo find v(out) at=$&th
  meas tran vr find v(col) at=$&tvr
  meas tran vs find v(col) at=$&tvs
  if (vo lt 0) | (vr lt 0) | (vs lt 0)
    echo "Error: row $&k held no sample"
    quit 1
  end
  let yu = (vo - 0.9) * 1e6
  let du = (vr - vs) * 1e6
  echo "fpn_row $&k $&yu $&du"
  let k = k + 1
end
quit 0
.endc
.end
