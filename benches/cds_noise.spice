* cds_noise: input-referred random noise of the CDS stage at gain 8 (an estimate)
*
* cds + bias, at the row's 85 C. The estimate follows the plan's budget
* (architecture section 5, review finding R3): the white noise of each phase is
* counted once, as the variance frozen when its switch opens; only flicker gets
* the CDS weighting 4 sin^2(pi f dt), dt = 3.5 us.
*   reset:   P1, P2, G1 and CL closed, SH open. What P1 freezes is the charge
*            on the SUM island,
*              Q = Cin (v(SUM) - v(CIN)) + Cp v(SUM) + Cf (v(SUM) - v(OUT_A))
*                  + C7 (v(SUM) - v(C7B)),
*            so the noise of P1, P2 and G1 counts with the OTA's. The amplify
*            phase moves Q onto Cf, so at the input it is Q / Cin. A chain of
*            noiseless bench VCVSs forms Q / Cin, with Cf/Cin = 1/8 and
*            C7/Cin = 7/8 (unit counts) and (Cin + Cp)/Cin from the .ac below.
*   amplify: P2 and SH closed, P1, G1 and CL open (gain 8). The noise on the
*            hold cap is frozen when SH opens; divided by the gain Cin/Cf.
*   flicker: each phase's excess over its white level; the amplify phase's, CDS
*            weighted, divided by the gain (the reset phase's is the same
*            low-frequency noise, which CDS cancels).
* (Cin + Cp)/Cf = A_vcm - 1 and Cin/Cf = A_col are measured by .ac at gain 8,
* from VCM and from the column. The column is an ideal source: the pixel's own
* noise is excluded, as the specification says. benches/cds_noise.py
* integrates the spectra that this deck writes and prints each term beside the
* total.
* Floating nodes of a phase (SUM, C7's and CL's far plates, the hold cap) are
* tied to OUT_A for DC by 1e12 H bench inductors: OUT_A then sits at VCM, as
* after a dark row, whatever the junction leakage (a resistive tie let a few pA
* at 85 C push OUT_A to 0.33 V at fast_hot). At the sweep's lowest frequency,
* 100 Hz, each is 6e14 ohm against Cf's 1.6e10: open for the noise.
.include cells/cds.spice

VDDA vdda 0 {vdd}
VCM vcm 0 dc 0.9 ac 0
VCOL col 0 dc 1.5 ac 1

* phases as DC levels, altered between the two phases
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
XCDS vdda 0 col vcm out_a p1 p1b p2 p2b g1 g1b sh shb ib_ota ib_bn ib_bp pd pdb cds
XSH vdda 0 out_a out sh shb sh

LDC1 xcds.sum xcds.out_a 1e12
LDC2 xcds.c7b xcds.out_a 1e12
LDC3 xcds.clt xcds.out_a 1e12
LDC4 out xcds.out_a 1e12

* Q / Cin of the reset phase, for .noise only (EQ1's gain is set below):
* ((Cin + Cp)/Cin + 1) v(SUM) - v(CIN) - v(OUT_A)/8 - 7 v(C7B)/8
EQ1 q qm xcds.sum 0 2.0
EQ2 qm qn xcds.cin 0 -1.0
EQ3 qn qo xcds.out_a 0 -0.125
EQ4 qo 0 xcds.c7b 0 -0.875

.control
op
let vdd_v = v(vdda)
set vddv = $&vdd_v
* amplify phase at gain 8 first: the charge gains, then the noise on the hold cap
alter vp1 dc = 0
alter vp1b dc = $vddv
alter vg1 dc = 0
alter vg1b dc = $vddv
alter vsh dc = $vddv
alter vshb dc = 0
* the charge gains at 1 kHz: from the column (Cin/Cf), from VCM (1 + (Cin + Cp)/Cf)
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
* reset phase: Q / Cin of the SUM island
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
.endc
.end
