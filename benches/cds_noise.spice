* cds_noise: gain-8 noise, an estimate from .noise
.include cells/cds.spice

* the row's temperature (85 C; 27 C at typical); ideal column, the
* pixel's noise excluded
VDDA vdda 0 {vdd}
VCM vcm 0 dc 0.9 ac 0
VCOL col 0 dc 1.5 ac 1

* phases as DC levels, the amplify state first, altered from state to state
VP1  p1  0 0
VP1B p1b 0 {vdd}
VP2  p2  0 {vdd}
VP2B p2b 0 0
VG1  g1  0 0
VG1B g1b 0 {vdd}
VSH  sh  0 {vdd}
VSHB shb 0 0
VPD  pd  0 0
VPDB pdb 0 {vdd}

XBIAS vdda 0 pd pdb ib_ota ib_bn ib_bp ib_cmp bias
XMCMP ib_cmp ib_cmp vdda vdda sg13_hv_pmos w=2u l=2u
* TST open, VTST on VCM
XCDS vdda 0 col vcm out_a p1 p1b p2 p2b g1 g1b sh shb ib_ota ib_bn ib_bp pd pdb vcm 0 vdda cds
XSH vdda 0 out_a out sh shb sh

* DC ties of floating nodes: 1e12 H, open for noise (6e14 ohm at 100 Hz);
* a resistive tie let a few pA of leakage pull OUT_A to 0.33 V at fast_hot
LDC1 xcds.sum xcds.out_a 1e12
LDC2 xcds.c7b xcds.out_a 1e12
LDC3 xcds.clt xcds.out_a 1e12
LDC4 out xcds.out_a 1e12
LDC5 xcds.cin col 1e12

* nodesets: the amplify state's solution, written in before the events (R25);
* solved from scratch, the P2 and G1 events fell back to a transient at
* slow_cold and left the OTA off (tail at VDDA). These first values, typical,
* only start that solution
.param ns_out_a=0.9 ns_sum=0.9 ns_c7b=0.9 ns_out=0.9
.param ns_tl=1.47 ns_a=0.5 ns_b=0.5 ns_c={vdd-0.37} ns_cp={vdd-0.37} ns_d={vdd-0.82}
.param ns_gb=1.35 ns_gp={vdd-1.29} ns_vbn=0.8 ns_vbnc=1.33 ns_vbp2={vdd-1.29} ns_var=0.5
.param ns_vn=0.71 ns_vp={vdd-1.24} ns_nr=0.09 ns_su={vdd} ns_ns={vdd}
.nodeset v(xcds.out_a)={ns_out_a} v(xcds.sum)={ns_sum} v(xcds.c7b)={ns_c7b} v(out)={ns_out}
.nodeset v(xcds.xota.tl)={ns_tl} v(xcds.xota.a)={ns_a} v(xcds.xota.b)={ns_b}
.nodeset v(xcds.xota.c)={ns_c} v(xcds.xota.cp)={ns_cp} v(xcds.xota.d)={ns_d}
.nodeset v(xcds.xota.gb)={ns_gb} v(xcds.xota.gp)={ns_gp} v(xcds.xota.vbn)={ns_vbn}
.nodeset v(xcds.xota.vbnc)={ns_vbnc} v(xcds.xota.vbp2)={ns_vbp2} v(xcds.xota.var)={ns_var}
.nodeset v(xbias.vn)={ns_vn} v(xbias.vp)={ns_vp} v(xbias.nr)={ns_nr} v(xbias.su)={ns_su} v(xbias.ns)={ns_ns}
* the bias outputs (the mirrors' diodes) keep VDDA - 0.91 V: set to their
* own solution, Newton failed from it at low_bias
.nodeset v(ib_ota)={vdd-0.91} v(ib_bn)={vdd-0.91} v(ib_bp)={vdd-0.91}
* the boosters' inner nodes near VSS, fixed (within 0.2 V at every corner):
* the schematic's names, then the extraction's (layout/ota.tcl). ngspice
* ignores an absent node's nodeset, but stops on one written in braces:
* plain numbers. Without them Newton from the nodesets took 230 iterations
* at typical and failed at high_vdsat; with them, 45 to 110: the limit is 300
.option itl1=300
.nodeset v(xcds.xota.xbn.vnt)=0.69 v(xcds.xota.xbn.n1)=0.69 v(xcds.xota.xbp.vns)=0.69 v(xcds.xota.xbp.f1)=0.67
.nodeset v(xcds.xota.xbp.f2)=0.67 v(xcds.xota.xbp.t)=1.22 v(xcds.xota.xbp.vnc)=1.5
.nodeset v(xcds.xota.xbn_vnt)=0.69 v(xcds.xota.xbn_n1)=0.69 v(xcds.xota.xbp_vns)=0.69 v(xcds.xota.xbp_f1)=0.67
.nodeset v(xcds.xota.xbp_f2)=0.67 v(xcds.xota.xbp_t)=1.22 v(xcds.xota.xbp_vnc)=1.5

* each event's frozen quantity; cds_noise.py weights each (R14)
* Q / Cin of the reset phase, for .noise only (EQ1's gain is set below):
* ((Cin + Cp)/Cin + 1) v(SUM) - v(CIN) - v(OUT_A)/8 - 7 v(C7B)/8
EQ1 q qm xcds.sum 0 2.0
EQ2 qm qn xcds.cin 0 -1.0
EQ3 qn qo xcds.out_a 0 -0.125
EQ4 qo 0 xcds.c7b 0 -0.875
* P2's event: Cin's far-plate charge over Cin
EP2 xp 0 xcds.cin xcds.sum 1.0
* G1's event: C7's charge over Cin, 7/8 (v(SUM) - v(C7B))
EG1 xg 0 xcds.sum xcds.c7b 0.875

.control
* solve the amplify state at 27 C; its nodes become the nodesets (from
* slow_cold's -20 C this first solution fell back to a transient)
option temp = 27
op
let vdd_v = v(vdda)
set vddv = $&vdd_v
echo "vdda_v = $&v(vdda)"
echo "vcm_v = $&v(vcm)"
foreach nd out_a sum c7b
  let x = v(xcds.$nd)
  alterparam ns_$nd = $&x
end
foreach nd tl a b c cp d gb gp vbn vbnc vbp2 var
  let x = v(xcds.xota.$nd)
  alterparam ns_$nd = $&x
end
foreach nd vn vp nr su ns
  let x = v(xbias.$nd)
  alterparam ns_$nd = $&x
end
let x = v(out)
alterparam ns_out = $&x
* back to the row's temperature
reset
* each event's state (OUT_A, SUM, tail), for cds_noise.py to check
* amplify at gain 8 (the netlist's levels): charge gains, then SH's event
op
echo "amp_out_a = $&v(xcds.out_a)"
echo "amp_sum = $&v(xcds.sum)"
echo "amp_tl = $&v(xcds.xota.tl)"
* charge gains at 1 kHz: from COL Cin/Cf, from VCM 1 + (Cin + Cp)/Cf
ac lin 1 1k 1k
let acol = mag(v(out))
echo "acol = $&acol"
set acolv = $&acol
alter vcol ac = 0
alter vcm ac = 1
ac lin 1 1k 1k
let avcm = mag(v(out))
echo "avcm = $&avcm"
let ka = 1 + (avcm - 1) / $acolv
echo "q_gain = $&ka"
set kav = $&ka
noise v(out) vcol dec 40 100 10g
* each noise run makes two plots, the spectrum first
setplot previous
wrdata noise_amp.txt onoise_spectrum
* P1 event: Q/Cin of the SUM island in reset
alter vp1 dc = $vddv
alter vp1b dc = 0
alter vg1 dc = $vddv
alter vg1b dc = 0
alter vsh dc = 0
alter vshb dc = $vddv
alter eq1 gain = $kav
op
echo "p1_out_a = $&v(xcds.out_a)"
echo "p1_sum = $&v(xcds.sum)"
echo "p1_tl = $&v(xcds.xota.tl)"
noise v(q) vcol dec 40 100 10g
setplot previous
wrdata noise_reset.txt onoise_spectrum
* P2 event: P1 open, P2 and G1 closed
alter vp1 dc = 0
alter vp1b dc = $vddv
op
echo "p2_out_a = $&v(xcds.out_a)"
echo "p2_sum = $&v(xcds.sum)"
echo "p2_tl = $&v(xcds.xota.tl)"
noise v(xp) vcol dec 40 100 10g
setplot previous
wrdata noise_p2.txt onoise_spectrum
* G1 event: P1 and P2 open, G1 closed
alter vp2 dc = 0
alter vp2b dc = $vddv
op
echo "g1_out_a = $&v(xcds.out_a)"
echo "g1_sum = $&v(xcds.sum)"
echo "g1_tl = $&v(xcds.xota.tl)"
noise v(xg) vcol dec 40 100 10g
setplot previous
wrdata noise_g1.txt onoise_spectrum
.endc
.end
