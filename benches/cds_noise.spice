* cds_noise: gain-8 noise, an estimate from .noise
.include cells/cds.spice

* 85 C row; ideal column, the pixel's noise excluded
VDDA vdda 0 {vdd}
VCM vcm 0 dc 0.9 ac 0
VCOL col 0 dc 1.5 ac 1

* phases as DC levels, altered from state to state
VP1  p1  0 {vdd}
VP1B p1b 0 0
VP2  p2  0 {vdd}
VP2B p2b 0 0
VG1  g1  0 {vdd}
VG1B g1b 0 0
VSH  sh  0 0
VSHB shb 0 {vdd}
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
op
let vdd_v = v(vdda)
set vddv = $&vdd_v
* amplify at gain 8: charge gains, then SH's event
alter vp1 dc = 0
alter vp1b dc = $vddv
alter vg1 dc = 0
alter vg1b dc = $vddv
alter vsh dc = $vddv
alter vshb dc = 0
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
noise v(q) vcol dec 40 100 10g
setplot previous
wrdata noise_reset.txt onoise_spectrum
* P2 event: P1 open, P2 and G1 closed
alter vp1 dc = 0
alter vp1b dc = $vddv
noise v(xp) vcol dec 40 100 10g
setplot previous
wrdata noise_p2.txt onoise_spectrum
* G1 event: P1 and P2 open, G1 closed
alter vp2 dc = 0
alter vp2b dc = $vddv
noise v(xg) vcol dec 40 100 10g
setplot previous
wrdata noise_g1.txt onoise_spectrum
.endc
.end
