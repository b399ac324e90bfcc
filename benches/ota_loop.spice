* ota_loop: OTA loop margins, gain, GBW and current
.include cells/ota.spice
.include cells/boost_n.spice
.include cells/boost_p.spice

* OTA with nodesets at the typical .op: thirteen copies do not converge from
* zero at fast_hot; the solver releases them after its first guess
.subckt otan VDDA VSS INP INN OUT IB IB_BN IB_BP
x1 VDDA VSS INP INN OUT IB IB_BN IB_BP VSS VDDA ota
.nodeset v(x1.a)=0.45 v(x1.b)=0.45 v(x1.tl)=1.5 v(x1.gb)=1.27 v(x1.vbn)=0.8 v(x1.vbnc)=1.26 v(x1.var)=0.46
.nodeset v(x1.c)={vdd-0.3} v(x1.cp)={vdd-0.3} v(x1.d)={vdd-0.84} v(x1.gp)={vdd-1.21} v(x1.vbp2)={vdd-1.21}
.nodeset v(IB)={vdd-0.9} v(IB_BN)={vdd-0.9} v(IB_BP)={vdd-0.9}
.nodeset v(x1.xbp.f1)=0.7 v(x1.xbp.f2)=0.7 v(x1.xbp.t)=1.16 v(x1.xbp.vnc)=1.55 v(x1.xbp.vns)=0.72 v(x1.xbp.n1)={vdd-0.9}
.nodeset v(x1.xbn.f1)={vdd-0.34} v(x1.xbn.f2)={vdd-0.34} v(x1.xbn.t)={vdd-1.39} v(x1.xbn.vpc)={vdd-1.27} v(x1.xbn.vnt)=0.72 v(x1.xbn.n1)=0.7
* the same nets, as extraction names them
.nodeset v(x1.xbp_f1)=0.7 v(x1.xbp_f2)=0.7 v(x1.xbp_t)=1.16 v(x1.xbp_vnc)=1.55 v(x1.xbp_vns)=0.72 v(x1.xbp_n1)={vdd-0.9}
.nodeset v(x1.xbn_f1)={vdd-0.34} v(x1.xbn_f2)={vdd-0.34} v(x1.xbn_t)={vdd-1.39} v(x1.xbn_vpc)={vdd-1.27} v(x1.xbn_vnt)=0.72 v(x1.xbn_n1)=0.7
.ends otan

* Tie every node to ground by 1 Tohm (1000 x RD): without it the extracted OTA
* found no .op at low_bias and ss corners
.option rshunt=1e12
Vdd  vdda 0 {vdd}
Vddr vddr 0 {vdd}
Vcm  vcm  0 0.9

* bias cell (R18): its sink currents, started by transient, set ibo, ibn and
* ibp for every copy; its supply is 0 V in the .op
.param ibo=0 ibn=0 ibp=0
VDDB vddb 0 pwl(0 0 0.5u {vdd})
VPDX pdx 0 pwl(0 0 0.5u {vdd} 1u {vdd} 1.001u 0)
VPDBX pdbx 0 pwl(0 0 1u 0 1.001u {vdd})
XBIAS vddb 0 pdx pdbx ibx_o ibx_n ibx_p ibx_c bias
* ammeters on diodes of the consumers' sizes
VMO vddb mo 0
VMN vddb mn 0
VMP vddb mp 0
XDO ibx_o ibx_o mo mo sg13_hv_pmos w=2u l=2u ng=1 m=2
XDN ibx_n ibx_n mn mn sg13_hv_pmos w=4u l=2u ng=1
XDP ibx_p ibx_p mp mp sg13_hv_pmos w=4u l=2u ng=1
XDC ibx_c ibx_c vddb vddb sg13_hv_pmos w=1u l=4u ng=1 m=5

* each loop broken at the OTA pin: oa_* pin, ob_* network; switches 5 kohm
* reset (r): P1, G1 closed; Cf and C7 across P1
xr   vddr 0 vcm sum_r oa_r ib_r ibn_r ibp_r otan
Iba_r ib_r 0 {ibo}
Ibn_r ibn_r 0 {ibn}
Ibp_r ibp_r 0 {ibp}
Vi_r ob_r oa_r dc 0 ac 1
Ii_r 0 ob_r dc 0 ac 0
CL_r  ob_r 0 1.5p
CW_r  ob_r 0 20f
Rp1_r ob_r sum_r 5k
Cf_r  ob_r sum_r 100f
Rg1_r ob_r g7_r 5k
C7_r  g7_r sum_r 700f
Cin_r sum_r 0 800f
CS_r  sum_r 0 50f

* reset as the plan words it (r0): r without Cf and C7 across P1
xr0  vdda 0 vcm sum_r0 oa_r0 ib_r0 ibn_r0 ibp_r0 otan
Iba_r0 ib_r0 0 {ibo}
Ibn_r0 ibn_r0 0 {ibn}
Ibp_r0 ibp_r0 0 {ibp}
Vi_r0 ob_r0 oa_r0 dc 0 ac 1
Ii_r0 0 ob_r0 dc 0 ac 0
CL_r0  ob_r0 0 1.5p
CW_r0  ob_r0 0 20f
Rp1_r0 ob_r0 sum_r0 5k
Cin_r0 sum_r0 0 800f
CS_r0  sum_r0 0 50f

* hold (h): P1, P2, SH open; Cin's far plate floats on 40 fF;
* SUM's DC path 1 Gohm, as 1 Tohm fights gmin and halves the level
xh   vdda 0 vcm sum_h oa_h ib_h ibn_h ibp_h otan
Iba_h ib_h 0 {ibo}
Ibn_h ibn_h 0 {ibn}
Ibp_h ibp_h 0 {ibp}
Vi_h ob_h oa_h dc 0 ac 1
Ii_h 0 ob_h dc 0 ac 0
CL_h  ob_h 0 1.5p
CW_h  ob_h 0 20f
Cf_h  ob_h sum_h 100f
Rg1_h ob_h g7_h 5k
C7_h  g7_h sum_h 700f
Cin_h sum_h cf_h 800f
CP_h  cf_h 0 40f
RP_h  cf_h 0 1e12
CS_h  sum_h 0 50f
RD_h  ob_h sum_h 1e9

* amplify, gain 1, OUT 0.9 V (a1) and 2.1 V (a1h): 1 pF hold cap through SH
xa1  vdda 0 vcm sum_a1 oa_a1 ib_a1 ibn_a1 ibp_a1 otan
Iba_a1 ib_a1 0 {ibo}
Ibn_a1 ibn_a1 0 {ibn}
Ibp_a1 ibp_a1 0 {ibp}
Vi_a1 ob_a1 oa_a1 dc 0 ac 1
Ii_a1 0 ob_a1 dc 0 ac 0
CW_a1  ob_a1 0 20f
RSH_a1 ob_a1 hc_a1 5k
CH_a1  hc_a1 0 1p
Cf_a1  ob_a1 sum_a1 100f
Rg1_a1 ob_a1 g7_a1 5k
C7_a1  g7_a1 sum_a1 700f
Cin_a1 sum_a1 0 800f
CS_a1  sum_a1 0 50f
RD_a1  ob_a1 sum_a1 1e9

xa1h vdda 0 vcm sum_a1h oa_a1h ib_a1h ibn_a1h ibp_a1h otan
Iba_a1h ib_a1h 0 {ibo}
Ibn_a1h ibn_a1h 0 {ibn}
Ibp_a1h ibp_a1h 0 {ibp}
Vi_a1h ob_a1h oa_a1h dc 0 ac 1
Ii_a1h 0 ob_a1h dc 0 ac 0
CW_a1h  ob_a1h 0 20f
RSH_a1h ob_a1h hc_a1h 5k
CH_a1h  hc_a1h 0 1p
Cf_a1h  ob_a1h sum_a1h 100f
Rg1_a1h ob_a1h g7_a1h 5k
C7_a1h  g7_a1h sum_a1h 700f
Cin_a1h sum_a1h 0 800f
CS_a1h  sum_a1h 0 50f
VS_a1h  ob_a1h os_a1h 1.2
RD_a1h  os_a1h sum_a1h 1e9

* amplify, gain 8, OUT 0.9 V (a8) and 2.1 V (a8h): C7's far plate floats
xa8  vdda 0 vcm sum_a8 oa_a8 ib_a8 ibn_a8 ibp_a8 otan
Iba_a8 ib_a8 0 {ibo}
Ibn_a8 ibn_a8 0 {ibn}
Ibp_a8 ibp_a8 0 {ibp}
Vi_a8 ob_a8 oa_a8 dc 0 ac 1
Ii_a8 0 ob_a8 dc 0 ac 0
CW_a8  ob_a8 0 20f
RSH_a8 ob_a8 hc_a8 5k
CH_a8  hc_a8 0 1p
Cf_a8  ob_a8 sum_a8 100f
C7_a8  sum_a8 c7_a8 700f
CP_a8  c7_a8 0 40f
RP_a8  c7_a8 0 1e12
Cin_a8 sum_a8 0 800f
CS_a8  sum_a8 0 50f
RD_a8  ob_a8 sum_a8 1e9

xa8h vdda 0 vcm sum_a8h oa_a8h ib_a8h ibn_a8h ibp_a8h otan
Iba_a8h ib_a8h 0 {ibo}
Ibn_a8h ibn_a8h 0 {ibn}
Ibp_a8h ibp_a8h 0 {ibp}
Vi_a8h ob_a8h oa_a8h dc 0 ac 1
Ii_a8h 0 ob_a8h dc 0 ac 0
CW_a8h  ob_a8h 0 20f
RSH_a8h ob_a8h hc_a8h 5k
CH_a8h  hc_a8h 0 1p
Cf_a8h  ob_a8h sum_a8h 100f
C7_a8h  sum_a8h c7_a8h 700f
CP_a8h  c7_a8h 0 40f
RP_a8h  c7_a8h 0 1e12
Cin_a8h sum_a8h 0 800f
CS_a8h  sum_a8h 0 50f
VS_a8h  ob_a8h os_a8h 1.2
RD_a8h  os_a8h sum_a8h 1e9

* open loop: ideal unity feedback, 1.2 pF, OUT 0.8, 0.9, 1.5, 2.1 V
xg08 vdda 0 vcm in_g08 oa_g08 ib_g08 ibn_g08 ibp_g08 otan
Iba_g08 ib_g08 0 {ibo}
Ibn_g08 ibn_g08 0 {ibn}
Ibp_g08 ibp_g08 0 {ibp}
Vi_g08 ob_g08 oa_g08 dc 0 ac 1
Ii_g08 0 ob_g08 dc 0 ac 0
CL_g08 ob_g08 0 1.2p
VS_g08 ob_g08 os_g08 -0.1
E_g08  in_g08 0 os_g08 0 1

xg09 vdda 0 vcm in_g09 oa_g09 ib_g09 ibn_g09 ibp_g09 otan
Iba_g09 ib_g09 0 {ibo}
Ibn_g09 ibn_g09 0 {ibn}
Ibp_g09 ibp_g09 0 {ibp}
Vi_g09 ob_g09 oa_g09 dc 0 ac 1
Ii_g09 0 ob_g09 dc 0 ac 0
CL_g09 ob_g09 0 1.2p
E_g09  in_g09 0 ob_g09 0 1

xg15 vdda 0 vcm in_g15 oa_g15 ib_g15 ibn_g15 ibp_g15 otan
Iba_g15 ib_g15 0 {ibo}
Ibn_g15 ibn_g15 0 {ibn}
Ibp_g15 ibp_g15 0 {ibp}
Vi_g15 ob_g15 oa_g15 dc 0 ac 1
Ii_g15 0 ob_g15 dc 0 ac 0
CL_g15 ob_g15 0 1.2p
VS_g15 ob_g15 os_g15 0.6
E_g15  in_g15 0 os_g15 0 1

xg21 vdda 0 vcm in_g21 oa_g21 ib_g21 ibn_g21 ibp_g21 otan
Iba_g21 ib_g21 0 {ibo}
Ibn_g21 ibn_g21 0 {ibn}
Ibp_g21 ibp_g21 0 {ibp}
Vi_g21 ob_g21 oa_g21 dc 0 ac 1
Ii_g21 0 ob_g21 dc 0 ac 0
CL_g21 ob_g21 0 1.2p
VS_g21 ob_g21 os_g21 1.2
E_g21  in_g21 0 os_g21 0 1

* booster loops, rebuilt: KEEP THE SIZES EQUAL TO cells/ota.spice; a cell
* holds kit devices only, so its loops cannot be cut there
* quiet copies at OUT 0.8 and 2.1 V: DC of inner nets, by E buffers on flat names
xq08 vdda 0 vcm in_q08 ob_q08 ib_q08 ibn_q08 ibp_q08 otan
Iba_q08 ib_q08 0 {ibo}
Ibn_q08 ibn_q08 0 {ibn}
Ibp_q08 ibp_q08 0 {ibp}
CL_q08 ob_q08 0 1.2p
VS_q08 ob_q08 os_q08 -0.1
E_q08  in_q08 0 os_q08 0 1
xq21 vdda 0 vcm in_q21 ob_q21 ib_q21 ibn_q21 ibp_q21 otan
Iba_q21 ib_q21 0 {ibo}
Ibn_q21 ibn_q21 0 {ibn}
Ibp_q21 ibp_q21 0 {ibp}
CL_q21 ob_q21 0 1.2p
VS_q21 ob_q21 os_q21 1.2
E_q21  in_q21 0 os_q21 0 1
* cascode drains at AC ground: OUT's 1 pF is a few kohm at the crossover
E_a08  a_08   0 xq08.x1.a   0 1
E_bn08 vbn_08 0 xq08.x1.vbn 0 1
E_tl08 tl_08  0 xq08.x1.tl  0 1
E_in08 in_08  0 in_q08   0 1
E_o08  o_08   0 ob_q08   0 1
E_c08  c_08   0 xq08.x1.c   0 1
E_d08  d_08   0 xq08.x1.d   0 1
E_a21  a_21   0 xq21.x1.a   0 1
E_bn21 vbn_21 0 xq21.x1.vbn 0 1
E_tl21 tl_21  0 xq21.x1.tl  0 1
E_in21 in_21  0 in_q21   0 1
E_o21  o_21   0 ob_q21   0 1
E_c21  c_21   0 xq21.x1.c   0 1
E_d21  d_21   0 xq21.x1.d   0 1

* boost_p loop at OUT 0.8 V: out -> break -> MC2 gate; MC2 source B -> INN
xbp08  vdda 0 ibq_bp08 a_08 b_bp08 oa_bp08 0 vdda boost_p
Ibq_bp08 ibq_bp08 0 {ibp}
Vi_bp08 ob_bp08 oa_bp08 dc 0 ac 1
Ii_bp08 0 ob_bp08 dc 0 ac 0
XMC2_bp08 o_08 ob_bp08 b_bp08 0 sg13_hv_nmos w=7u l=1u ng=1
XMN2_bp08 b_bp08 vbn_08 0 0 sg13_hv_nmos w=23u l=4u ng=23
XMI2_bp08 b_bp08 in_08 tl_08 tl_08 sg13_hv_pmos w=90u l=0.5u ng=20
* boost_p loop at OUT 2.1 V
xbp21  vdda 0 ibq_bp21 a_21 b_bp21 oa_bp21 0 vdda boost_p
Ibq_bp21 ibq_bp21 0 {ibp}
Vi_bp21 ob_bp21 oa_bp21 dc 0 ac 1
Ii_bp21 0 ob_bp21 dc 0 ac 0
XMC2_bp21 o_21 ob_bp21 b_bp21 0 sg13_hv_nmos w=7u l=1u ng=1
XMN2_bp21 b_bp21 vbn_21 0 0 sg13_hv_nmos w=23u l=4u ng=23
XMI2_bp21 b_bp21 in_21 tl_21 tl_21 sg13_hv_pmos w=90u l=0.5u ng=20
* boost_n loop at OUT 0.8 V: out -> break -> MP6 gate; MP6 source CP -> INN
xbn08  vdda 0 ibq_bn08 c_08 cp_bn08 oa_bn08 0 vdda boost_n
Ibq_bn08 ibq_bn08 0 {ibn}
Vi_bn08 ob_bn08 oa_bn08 dc 0 ac 1
Ii_bn08 0 ob_bn08 dc 0 ac 0
XMP6_bn08 o_08 ob_bn08 cp_bn08 vdda sg13_hv_pmos w=9u l=0.8u ng=1
XMP4_bn08 cp_bn08 d_08 vdda vdda sg13_hv_pmos w=6u l=1u ng=1
* boost_n loop at OUT 2.1 V
xbn21  vdda 0 ibq_bn21 c_21 cp_bn21 oa_bn21 0 vdda boost_n
Ibq_bn21 ibq_bn21 0 {ibn}
Vi_bn21 ob_bn21 oa_bn21 dc 0 ac 1
Ii_bn21 0 ob_bn21 dc 0 ac 0
XMP6_bn21 o_21 ob_bn21 cp_bn21 vdda sg13_hv_pmos w=9u l=0.8u ng=1
XMP4_bn21 cp_bn21 d_21 vdda vdda sg13_hv_pmos w=6u l=1u ng=1

* nodesets on both sides of each break (inner ones misled the solver)
.nodeset v(ob_r)=0.9 v(oa_r)=0.9 v(ob_r0)=0.9 v(oa_r0)=0.9 v(ob_h)=0.9 v(oa_h)=0.9 v(ob_a1)=0.9 v(oa_a1)=0.9 v(ob_a1h)=2.1 v(oa_a1h)=2.1 v(ob_a8)=0.9 v(oa_a8)=0.9
.nodeset v(ob_a8h)=2.1 v(oa_a8h)=2.1 v(ob_g08)=0.8 v(oa_g08)=0.8 v(ob_g09)=0.9 v(oa_g09)=0.9 v(ob_g15)=1.5 v(oa_g15)=1.5 v(ob_g21)=2.1 v(oa_g21)=2.1
.nodeset v(ob_q08)=0.8 v(ob_q21)=2.1
.nodeset v(b_bp08)=0.43 v(b_bp21)=0.43 v(oa_bp08)=1.2 v(oa_bp21)=1.2 v(ob_bp08)=1.2 v(ob_bp21)=1.2
.nodeset v(cp_bn08)={vdd-0.35} v(cp_bn21)={vdd-0.35} v(oa_bn08)={vdd-1.2} v(oa_bn21)={vdd-1.2} v(ob_bn08)={vdd-1.2} v(ob_bn21)={vdd-1.2}

.control
set width=200
* start the bias cell, read its three sink currents, give them to every copy
tran 10n 3u uic
let io = -1
let in = -1
let ip = -1
meas tran io avg i(vmo) from=2.5u to=3u
meas tran in avg i(vmn) from=2.5u to=3u
meas tran ip avg i(vmp) from=2.5u to=3u
if io < 0.5e-6 or in < 0.5e-6 or ip < 0.5e-6
  echo "ERROR: the bias cell did not start"
  quit 1
end
let ib_ota_ua = io * 1e6
let ib_bn_ua = in * 1e6
let ib_bp_ua = ip * 1e6
print ib_ota_ua ib_bn_ua ib_bp_ua
set iov = $&io
set inv = $&in
set ipv = $&ip
alterparam ibo = $iov
alterparam ibn = $inv
alterparam ibp = $ipv
reset
* go from a failed first iteration straight to a transient from zero: at
* slow_cold gmin stepping took over 30 minutes an analysis; 20 ms settles
* the 1 Gohm paths, and each ac below solves its point the same way
optran 1 0 0 50u 20m 0
op
* check the copies sit where they were set
let vout_r = v(ob_r)
let vout_a1h = v(ob_a1h)
let vout_g08 = v(ob_g08)
let vout_g21 = v(ob_g21)
let iota = -i(vddr)*1e6
print vout_r vout_a1h vout_g08 vout_g21
if abs(vout_r - 0.9) > 0.05
  echo "ERROR: reset copy not at VCM"
  quit 1
end
if abs(vout_a1h - 2.1) > 0.05
  echo "ERROR: amplify copy not at 2.1 V"
  quit 1
end
* check the rebuilt loops: a wrong flat name leaves a node floating
let chk_a = v(a_08)
let chk_c = v(c_08)
let chk_b = v(b_bp08) - v(xq08.x1.b)
let chk_cp = v(cp_bn21) - v(xq21.x1.cp)
print chk_a chk_c chk_b chk_cp
if chk_a < 0.2
  echo "ERROR: rebuilt boost_p loop does not see the OTA's folding node"
  quit 1
end
if chk_c < 2
  echo "ERROR: rebuilt boost_n loop does not see the OTA's mirror node"
  quit 1
end
if abs(chk_b) > 0.02
  echo "ERROR: rebuilt boost_p loop not at the OTA's operating point"
  quit 1
end
if abs(chk_cp) > 0.02
  echo "ERROR: rebuilt boost_n loop not at the OTA's operating point"
  quit 1
end
* iota_ua at the reset copy's VDDA pin; the core figure less the IB
* currents, which the bias block's budget counts
echo "iota_ua = $&iota"
let iotac = iota - ($iov + $inv + $ipv) * 1e6
echo "iota_core_ua = $&iotac"

* run 1: voltage injection
ac dec 20 1e-3 1e9
* run 2: current injection
alter vi_r acmag=0
alter vi_r0 acmag=0
alter vi_h acmag=0
alter vi_a1 acmag=0
alter vi_a1h acmag=0
alter vi_a8 acmag=0
alter vi_a8h acmag=0
alter vi_g08 acmag=0
alter vi_g09 acmag=0
alter vi_g15 acmag=0
alter vi_g21 acmag=0
alter vi_bp08 acmag=0
alter vi_bp21 acmag=0
alter vi_bn08 acmag=0
alter vi_bn21 acmag=0
alter ii_r acmag=1
alter ii_r0 acmag=1
alter ii_h acmag=1
alter ii_a1 acmag=1
alter ii_a1h acmag=1
alter ii_a8 acmag=1
alter ii_a8h acmag=1
alter ii_g08 acmag=1
alter ii_g09 acmag=1
alter ii_g15 acmag=1
alter ii_g21 acmag=1
alter ii_bp08 acmag=1
alter ii_bp21 acmag=1
alter ii_bn08 acmag=1
alter ii_bn21 acmag=1
ac dec 20 1e-3 1e9
foreach st r r0 h a1 a1h a8 a8h g08 g09 g15 g21 bp08 bp21 bn08 bn21
  let tv = -ac1.v(oa_$st)/ac1.v(ob_$st)
  let iy = ac2.i(vi_$st)
  let ti = iy/(1 - iy)
  * Middlebrook's double injection, exact for a bilateral break
  let t_$st = (tv*ti - 1)/(tv + ti + 2)
  let tdb_$st = db(t_$st)
  let tph = cph(t_$st)*180/pi
  * T starts near 0 deg (or a multiple of 360): refer the phase to its DC value
  let tph_$st = tph - 360*floor((tph[0] + 180)/360)
  * sentinels: a failed meas keeps the old value, so -1 means no crossing
  let fc_$st = -1
  let ph_$st = -1000
  meas ac fc_$st when tdb_$st=0 fall=1
  meas ac ph_$st find tph_$st when tdb_$st=0 fall=1
  if fc_$st < 0
    echo "ERROR: no 0 dB crossing of the loop gain in state $st"
    quit 1
  end
  if ph_$st < -999
    echo "ERROR: no phase at the crossing in state $st"
    quit 1
  end
  let pm_$st = 180 + ph_$st
  let tdbx = tdb_$st
  let a0_$st = tdbx[0]
  let xfc = fc_$st
  let xpm = pm_$st
  let xa0 = a0_$st
  echo "state $st: crossover $&xfc Hz, PM $&xpm deg, |T(1 mHz)| $&xa0 dB"
end
* worst PM over reset, hold, gain 1; gain 8 apart; gain_db least over OUT
let pmr = min(pm_r, pm_r0)
let pm = min(pmr, pm_h)
let pm = min(pm, pm_a1)
let pm = min(pm, pm_a1h)
let pm8 = min(pm_a8, pm_a8h)
let pmbp = min(pm_bp08, pm_bp21)
let pmbn = min(pm_bn08, pm_bn21)
let gbw = fc_g09/1e6
let fc8 = min(fc_a8, fc_a8h)/1e6
let gmin = min(a0_g08, a0_g09)
let gmin = min(gmin, a0_g15)
let gmin = min(gmin, a0_g21)
echo "pm_reset_deg = $&pmr"
echo "pm_hold_deg = $&pm_h"
echo "pm_g1_deg = $&pm_a1"
echo "pm_g1_hi_deg = $&pm_a1h"
echo "pm_deg = $&pm"
echo "pm_g8_deg = $&pm8"
echo "fc_g8_mhz = $&fc8"
echo "gbw_mhz = $&gbw"
echo "gain_db = $&gmin"
echo "gain_08_db = $&a0_g08"
echo "gain_21_db = $&a0_g21"
echo "pm_bp_deg = $&pmbp"
echo "pm_bn_deg = $&pmbn"

.endc
.end
