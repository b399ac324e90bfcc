* ota_gain: OTA DC gain
.include cells/bias.spice

* step 1: the bias cell, started by transient (no on-state .op), into a copy;
* back to 0 V at 21 to 22 us: step 2's .op fails from the powered copy
VDT  vddt 0 PWL(0 0 1u {vdd} 21u {vdd} 22u 0)
VPDT pdt  0 PWL(0 0 1u {vdd} 2u {vdd} 2.01u 0)
VPBT pdbt 0 PWL(0 0 2u 0 2.01u {vdd} 21u {vdd} 22u 0)
xbt  vddt 0 pdt pdbt ibo ibno ibpo ibc bias
XDC  ibc ibc vddt vddt sg13_hv_pmos w=4u l=2u   $ comparator's IB diode stand-in
* ammeters on the three sinks
Vmo  ibt  ibo  0
Vmn  ibnt ibno 0
Vmp  ibpt ibpo 0
VCMT vcmt 0 PWL(0 0 1u {0.9 + 0} 21u {0.9 + 0} 22u 0)
xt   vddt 0 vcmt int outt ibt ibnt ibpt pdt pdbt ota
CLT  outt 0 1.2p
ET   int 0 outt 0 1

* step 2: the measured copy on ideal sinks at step 1's currents, unity
* feedback by an ideal buffer: OUT = 0.9 V - VS, AC injected in VS
VDD  vdda 0 {vdd}
VCM  vcm  0 {0.9 + 0}
VPB  pdb  0 {vdd}
Iba  iba  0 2u
Ibn  ibn  0 2u
Ibp  ibp  0 2u
xa   vdda 0 vcm inn out iba ibn ibp 0 pdb ota
CL   out  0 1.2p
EB   eb   0 out 0 1
VS   inn  eb dc 0 ac 1

.option method=gear reltol=1e-4
.save i(vmo) i(vmn) i(vmp) v(outt) v(out) v(inn)

.control
set num_threads=1
set width=200
tran 20n 24u
let i_ota = -1
let i_bn = -1
let i_bp = -1
meas tran i_ota avg i(vmo) from=15u to=20u
meas tran i_bn  avg i(vmn) from=15u to=20u
meas tran i_bp  avg i(vmp) from=15u to=20u
if i_ota < 0.5e-6 | i_bn < 0.5e-6 | i_bp < 0.5e-6
  echo "ERROR: the bias cell did not start"
  quit 1
end
let ib_ota_ua = i_ota*1e6
let ib_bn_ua = i_bn*1e6
let ib_bp_ua = i_bp*1e6
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_bn_ua = $&ib_bn_ua"
echo "ib_bp_ua = $&ib_bp_ua"
alter iba dc = $&i_ota
alter ibn dc = $&i_bn
alter ibp dc = $&i_bp

* from 0.9 V outward, each from the last solution (a jump did not converge)
set gworst = 1000
foreach vo 0.9 0.8 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1
  let vs = 0.9 - $vo
  alter vs dc = $&vs
  op
  let vod = v(out)
  if abs(vod - $vo) > 0.02
    echo "ERROR: OUT not at its set level $vo V (reads $&vod V)"
    quit 1
  end
  * open-loop gain -v(out)/v(inn) at 1 mHz
  ac lin 1 1e-3 1e-3
  let g = db(mag(v(out))/mag(v(inn)))
  echo "out $vo V: gain $&g dB"
  if g < $gworst
    set gworst = "$&g"
  end
end
if $gworst > 999
  echo "ERROR: no gain measured"
  quit 1
end
echo "gain_db = $gworst"
.endc
.end
