* cds_noise: input-referred random noise at gain 8 (an estimate)
*
* cds + bias at the row's 85 C. An estimate from .noise: each sampling event
* freezes the white noise of the loop state it ends, counted once with its
* own weight (review finding R14; benches/cds_weights.spice measures the
* weights by transient); only flicker gets the CDS weighting 4 sin^2(pi f dt).
*   P1 (count 30)   reset state: the SUM island's charge Q/Cin,
*                   Q = Cin (v(SUM) - v(CIN)) + Cp v(SUM) + Cf (v(SUM) - v(OUT_A))
*                       + C7 (v(SUM) - v(C7B)),
*                   spread over Cf + C7 until G1 opens: weight Cf/(Cf + C7) = 1/8
*   P2 (count 31)   P1 open, P2 and G1 closed: the charge of Cin's far
*                   plate over Cin, v(CIN) - v(SUM) (its junctions, a few fF,
*                   left out); C7 keeps 7/8 of what it moves: weight 7/8.
*                   Not v(CIN) alone: above the loop's crossover SUM follows
*                   CIN, and v(CIN) reads the switch's noise on about 0.2 pF
*   G1 (count 59)   P1 and P2 open, G1 closed: C7's charge over Cin,
*                   7/8 (v(SUM) - v(C7B)): weight 1
*   SH (count 101)  amplify at gain 8: v(OUT) on the hold cap over the gain
*   flicker         the amplify phase's excess over its white level, CDS
*                   weighted, over the gain
* Cp comes from the .ac gains (1 + (Cin + Cp)/Cf from VCM, Cin/Cf from the
* column) at gain 8. The column is ideal: the pixel's noise is excluded, as
* the specification says. benches/cds_noise.py integrates the spectra and
* prints each term beside the total.
* Floating nodes of a state (SUM, CIN, C7's and CL's far plates, the hold
* cap) are tied for DC by 1e12 H bench inductors: each then sits where the
* running column leaves it, whatever the junction leakage (a resistive tie let
* a few pA at 85 C push OUT_A to 0.33 V at fast_hot). At the sweep's lowest
* frequency, 100 Hz, each is 6e14 ohm against Cf's 1.6e10: open for the noise.
.include cells/cds.spice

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
XCDS vdda 0 col vcm out_a p1 p1b p2 p2b g1 g1b sh shb ib_ota ib_bn ib_bp pd pdb cds
XSH vdda 0 out_a out sh shb sh

LDC1 xcds.sum xcds.out_a 1e12
LDC2 xcds.c7b xcds.out_a 1e12
LDC3 xcds.clt xcds.out_a 1e12
LDC4 out xcds.out_a 1e12
LDC5 xcds.cin col 1e12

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
* amplify at gain 8 first: the charge gains, then SH's event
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
* P1's event: Q / Cin of the SUM island in reset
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
* P2's event: P1 open, P2 and G1 closed
alter vp1 dc = 0
alter vp1b dc = $vddv
noise v(xp) vcol dec 40 100 10g
setplot previous
wrdata noise_p2.txt onoise_spectrum
* G1's event: P1 and P2 open, G1 closed
alter vp2 dc = 0
alter vp2b dc = $vddv
noise v(xg) vcol dec 40 100 10g
setplot previous
wrdata noise_g1.txt onoise_spectrum
.endc
.end
