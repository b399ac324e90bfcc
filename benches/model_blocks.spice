* model_blocks: column gain and offset at two inputs a gain, OUT_A's levels
.include cells/column.spice
.include cells/cds.spice
.include benches/pixel.spice

.param tc=50n
* row k's count 0 at tl + k tr, once bias and OTA have settled
.param tl=3u
.param tr={104*tc}
* row 4 (levels): the reset level steps down 0.8 V and FD is reset again
* at its count 81
.param tv={tl+4*tr+80*tc}

VDDA vdda 0 pwl(0 0 0.5u {vdd})
VDDL vddl 0 pwl(0 0 0.5u {vddl})
VCM vcm 0 0.9
VTH vth 0 0.1
* one bench pixel a row, its row driver at 3.6 V; the first carries the
* column load. Rows: gain 8 at 25 mV, gain 1 at 200 mV, gain 8 at 100 mV,
* gain 1 at 800 mV, then a rise of 150 mV (a drop of -150 mV) at gain 8
.param hi={3.6 + 0}
VPIX vpix 0 {3.3 + 0}
VRST vrst 0 pwl(0 {2.5 + 0} {tv} {2.5 + 0} {tv+2n} {1.7 + 0})
VS0 sel0 0 pwl(0 {hi} {tl+tr} {hi} {tl+tr+2n} 0)
VS1 sel1 0 pwl(0 0 {tl+tr} 0 {tl+tr+2n} {hi} {tl+2*tr} {hi} {tl+2*tr+2n} 0)
VS2 sel2 0 pwl(0 0 {tl+2*tr} 0 {tl+2*tr+2n} {hi} {tl+3*tr} {hi} {tl+3*tr+2n} 0)
VS3 sel3 0 pwl(0 0 {tl+3*tr} 0 {tl+3*tr+2n} {hi} {tl+4*tr} {hi} {tl+4*tr+2n} 0)
VS4 sel4 0 pwl(0 0 {tl+4*tr} 0 {tl+4*tr+2n} {hi})
* RST each row until count 10 (rising 2 ns before count 0), and row 4's
* second reset in series
VPRST prst prst4 pwl(0 {hi} {tl} {hi} {tl+10*tc} {hi} {tl+10*tc+2n} 0 {tl+tr-2n} 0 {tl+tr} {hi}) r={tl}
VPRS4 prst4 0 pwl(0 0 {tv+tc} 0 {tv+tc+2n} {hi} {tv+3*tc} {hi} {tv+3*tc+2n} 0)
VPTX ptx 0 pwl(0 0 {tl} 0 {tl+32*tc} 0 {tl+32*tc+2n} {hi} {tl+42*tc} {hi} {tl+42*tc+2n} 0 {tl+tr} 0) r={tl}
XPIX0 vpix vrst 0 sel0 prst ptx col pixel drop=0.025 load=1
XPIX1 vpix vrst 0 sel1 prst ptx col pixel drop=0.200 load=0
XPIX2 vpix vrst 0 sel2 prst ptx col pixel drop=0.100 load=0
XPIX3 vpix vrst 0 sel3 prst ptx col pixel drop=0.800 load=0
XPIX4 vpix vrst 0 sel4 prst ptx col pixel drop=-0.150 load=0

* 1.2 V phases on the plan's counts, 1 ns edges, through the column's
* shifters; each repeats from tl, row after row
VP1  p1  0 pwl(0 {vddl} {tl} {vddl} {tl+30*tc} {vddl} {tl+30*tc+1n} 0 {tl+102*tc} 0 {tl+102*tc+1n} {vddl} {tl+tr} {vddl}) r={tl}
VAZ  az  0 pwl(0 {vddl} {tl} {vddl} {tl+28*tc} {vddl} {tl+28*tc+1n} 0 {tl+102*tc} 0 {tl+102*tc+1n} {vddl} {tl+tr} {vddl}) r={tl}
VP2  p2  0 pwl(0 {vddl} {tl} {vddl} {tl+31*tc} {vddl} {tl+31*tc+1n} 0 {tl+61*tc} 0 {tl+61*tc+1n} {vddl} {tl+tr} {vddl}) r={tl}
VREF ref 0 pwl(0 0 {tl} 0 {tl+50*tc} 0 {tl+50*tc+1n} {vddl} {tl+60*tc} {vddl} {tl+60*tc+1n} 0 {tl+tr} 0) r={tl}
VLAT lat 0 pwl(0 0 {tl} 0 {tl+55*tc} 0 {tl+55*tc+1n} {vddl} {tl+60*tc} {vddl} {tl+60*tc+1n} 0 {tl+tr} 0) r={tl}
VSH  sh  0 pwl(0 0 {tl} 0 {tl+61*tc} 0 {tl+61*tc+1n} {vddl} {tl+101*tc} {vddl} {tl+101*tc+1n} 0 {tl+tr} 0) r={tl}
* G1 opens from count 59 to 102 in the gain-8 rows 0, 2 and 4
VG1  g1  0 pwl(0 {vddl}
+ {tl+59*tc} {vddl} {tl+59*tc+1n} 0 {tl+102*tc} 0 {tl+102*tc+1n} {vddl}
+ {tl+2*tr+59*tc} {vddl} {tl+2*tr+59*tc+1n} 0 {tl+2*tr+102*tc} 0 {tl+2*tr+102*tc+1n} {vddl}
+ {tl+4*tr+59*tc} {vddl} {tl+4*tr+59*tc+1n} 0 {tl+4*tr+102*tc} 0 {tl+4*tr+102*tc+1n} {vddl})
* PD high for the first microsecond, arming the bias start-up
VPD  pd  0 pwl(0 {vddl} 1u {vddl} 1.001u 0)

* TST open, VTST on VCM
XCOL vdda vddl 0 col vcm vth vcm out dec p1 p2 g1 az ref lat sh pd 0 column
CDEC dec 0 10f $ DEC: a flop input and wire

.options method=gear reltol=1e-4
.save v(out) v(xcol.out_a) v(col)
* steps of at most 10 ns, as model_ref: gain-8 OUT within 30 uV of 2 ns steps
.tran 2n {tl+5*tr-tc} 0 10n uic

.control
run
let tc = 50e-9
let tl = 3e-6
let tr = 104 * tc
let gs = vector(4)
let gs[0] = 1
let gs[1] = 0
let gs[2] = 1
let gs[3] = 0
let k = 0
while k lt 4
  let ts = tl + k * tr
  let tamp = ts + 61 * tc
  let thold = ts + 103 * tc
  let tpre = ts + 100.9 * tc
  let tvr = ts + 29.9 * tc
  let tvs = ts + 60.9 * tc
  let vo = -1
  let va = -1
  let vr = -1
  let vs = -1
  meas tran vo find v(out) at=$&thold
  meas tran va find v(xcol.out_a) at=$&tpre
  meas tran vr find v(col) at=$&tvr
  meas tran vs find v(col) at=$&tvs
  if (vo lt 0) | (va lt 0) | (vr lt 0) | (vs lt 0)
    echo "Error: row $&k held no sample"
    quit 1
  end
  * settling: the 10 % and 1 % error bands of the step, from the end
  let dv = abs(va - 0.9)
  let e10 = 0.1 * dv
  let e1 = 0.01 * dv
  let err = abs(v(xcol.out_a) - va)
  let t10 = -1
  let t1 = -1
  meas tran t10 when err=$&e10 fall=last from=$&tamp to=$&tpre
  meas tran t1 when err=$&e1 fall=last from=$&tamp to=$&tpre
  if (t10 lt 0) | (t1 le t10)
    echo "Error: row $&k: no settling bands"
    quit 1
  end
  let tau = (t1 - t10) / ln(10) * 1e9
  if k = 0
    * start of that exponential at P2's closing, on the side OUT_A starts,
    * as a share of the sample held before SH closed (1: all of it); row 0
    * holds the power-up level, far from VCM
    let vh = -1
    let vq = -1
    let tq = tamp + 10n
    meas tran vh find v(out) at=$&tvs
    meas tran vq find v(xcol.out_a) at=$&tq
    if (vh lt 0) | (vq lt 0) | (abs(vh - 0.9) lt 0.3)
      echo "Error: row 0: no held sample far from VCM"
      quit 1
    end
    let sd = 1
    if vq lt va
      let sd = -1
    end
    let v0 = va + sd * e10 * exp((t10 - tamp) / (tau * 1e-9))
    let kh = (v0 - 0.9) / (vh - 0.9)
    echo "kh = $&kh"
  end
  * print gain, drop and OUT from VCM in uV, tau in ns
  let gk = gs[k]
  let dropu = (vr - vs) * 1e6
  let outu = (vo - 0.9) * 1e6
  echo "blk_row $&gk $&dropu $&outu $&tau"
  let k = k + 1
end

* OUT_A's levels, row 4: its drop asks for 1.2 V below VCM; the second
* reset then puts COL about 0.5 V below VR, 4 V above VCM. Each level read
* twice, 2 counts apart
let ts = tl + 4 * tr
let tl1 = ts + 78.9 * tc
let tl2 = ts + 80.9 * tc
let th1 = ts + 98.9 * tc
let th2 = ts + 100.9 * tc
let vl1 = -1
let vl2 = -1
let vh1 = -1
let vh2 = -1
meas tran vl1 find v(xcol.out_a) at=$&tl1
meas tran vl2 find v(xcol.out_a) at=$&tl2
meas tran vh1 find v(xcol.out_a) at=$&th1
meas tran vh2 find v(xcol.out_a) at=$&th2
if (vl1 lt 0) | (vl2 lt 0) | (vh1 lt 0) | (vh2 lt 0)
  echo "Error: row 4 held no level"
  quit 1
end
if (abs(vl2 - vl1) gt 2m) | (abs(vh2 - vh1) gt 2m) | (vl2 gt 0.8) | (vh2 lt 1.9)
  echo "Error: OUT_A not at its levels: $&vl1 $&vl2 $&vh1 $&vh2 V"
  quit 1
end
echo "vol_v = $&vl2"
echo "voh_v = $&vh2"
quit 0
.endc
.end
