# Sakavel design notes

Each design failure met, with its cause and fix, and each attempt at a missed
limit (what was tried, the figure). Figures name the run that made them;
`signoff sim CONFIG BENCH --corner C` runs are on the schematic (no layout
yet). Newest last within each block.

## CDS stage (cells/cds.spice, cells/caparray.spice)

**CL shared the held charge when SH opened** (second review of the plan,
case 1). CL was closed by SHB, the S/H shifter's complement output; with the
two outputs 5 ns apart, both gates conducted and the 1 pF hold cap shared its
charge with CL, still near VCM. benches/cds_hold.spice with CL on SHB (a copy
of cds.spice) lost 149.8 mV of a 1.31 V sample at typical. Fix: a local
3.3 V interlock closes CL only when SH is low and SHB is high
(CLN = NOR(SH, not SHB)). Same bench, the product cds.spice: 0.43 mV (the
S/H pedestal). Guarded by the rows hold_skew and job_hold.

**The OTA seemed to find a stuck state when the hold cap started at 0 V.**
The first cds_offset and cds_inl runs had no initial condition on the hold
cap; the held output read 0.12 V and the reset phase showed OUT_A at 0.75 V
with boost_n's output at 3.14 V. This note first called it a second
operating point of the gain-boosted OTA. The review of the first landing
traced it instead to the bias cell's zero-current state (the OTA unbiased),
which ngspice's DC solution lands in (not rerun here). Bench fix, kept: the
block benches power up from 0 V with PD high for 1 us, as the macro does.
That the OTA leaves a wrong state by itself is now shown: benches/ota_wrong.spice
forces boost_n's output to VDDA, boost_p's to either rail and OUT_A to
either rail with P1 open, and releases each into a reset (row ota_recover,
see the OTA section).

## Benches

**The block benches' solved operating point left the final OTA in a wrong
state at some corners.** With the helper's final OTA, the second whole run
had g8_block at 11.78 (slow_cold), settle_g8 at 2.26 us (high_vdsat) and
hold_skew at 2.04 mV (low_bias), with signoff's note that the operating
point converged only by ngspice's transient fallback; the planted fault
cap_c7_on_cf then caught nothing, its row failing without it. Fix:
cds_settle, cds_offset, cds_inl and cds_hold power up as the macro does
(supply ramp from 0 V, .tran uic, PD high for 1 us to arm the bias start-up)
and start the row's counts 3 us later. Then, five corners: settle_g8 0.42 to
0.58 us, g8_block 8.10 to 8.13, hold_skew 0.32 to 0.74 mV. cds_settle's
final value was also read at the very end of the run, which ngspice may call
out of interval: it is read 2 ns before.

**The first noise estimate froze only v(SUM).** The reset term took
v(SUM) (Cin + Cp)/Cin, which misses the far plates of Cin, Cf and C7: in reset
they sit on CIN and OUT_A through the P1, P2 and G1 switches, whose own noise
the SUM island's charge freezes too. With Q = (Cf + C7)(v(SUM) - v(OUT_A)) the
reset term read 349 uV, which is wrong the other way (C7's far plate is C7B
behind G1, not OUT_A). Fix: the charge of the island exactly,
Q = Cin (v(SUM) - v(CIN)) + Cp v(SUM) + Cf (v(SUM) - v(OUT_A))
+ C7 (v(SUM) - v(C7B)), formed by noiseless bench VCVSs. Typical at 85 C:
reset term 134.5 uV, total 144.5 uV (`signoff sim build/work/lead/lead.toml
cds_noise --corner typical`).

**.noise found no operating point** with floating nodes tied by 1e15 ohm:
gmin and source stepping failed and the spectra were garbage (gain from the
column 0.0033). Fix: noiseless 1e11 ohm ties and the sweep from 100 Hz.

**The noise bench's DC ties let leakage move the amplify phase's operating
point.** With SUM tied to OUT_A by 100 Gohm, a few pA of junction leakage at
85 C put OUT_A at 0.33 V at fast_hot, where the OTA has little gain: the gain
from the column read 6.01 instead of 8 and the total 151.55 uV was not a
figure of the circuit (first whole `signoff run signoff/sakavel.toml`). Fix:
1e12 H bench inductors as the DC ties (OUT_A at VCM as after a dark row; open
at 100 Hz and above), and benches/cds_noise.py refuses a run whose gain from
the column lies outside 7 to 9. Then (`signoff sim build/work/lead/lead.toml
cds_noise --corner C`, the OTA of 00:29): 140.3 uV typical, 132.3 slow_cold,
149.2 fast_hot, 133.9 low_bias, 129.5 high_vdsat; the reset phase's frozen
charge is the largest term everywhere (119 to 139 uV), over the plan's 90 uV:
it carries the kT/C of sampling VR onto Cin through P2 as well as the OTA's
noise.

**Noise at fast_hot over the limit with the final OTA, and CL.** With the
helper's final OTA (tail 16 uA) the whole run (`signoff run
signoff/sakavel.toml`, second) gave noise_g8 150.55 uV at fast_hot (limit
150; 130.5 to 141.5 uV at the other corners), the reset term 139.7 uV.
Attempts on CL, the reset phase's load (`signoff sim build/work/lead/lead.toml
cds_noise* --corner fast_hot`, copies of cds.spice differing in CL alone):

| CL | reset term (uV) | total (uV) |
|---|---|---|
| 1 pF | 139.7 | 150.55 |
| 2 pF | 133.8 | 145.11 |
| 4 pF | 128.8 | 140.49 |

Taken: 2 pF (the plan asks at least 1 pF). The rest of the reset term is
mostly Cin's own kT/C through P2, which no load changes. With it:
noise_g8 127.4 to 145.1 uV over the five corners, and ota_pm rose to 71.8 to
75.5 deg (ota_loop's reset and hold states carry CL at 2 pF too).
(An earlier CL try, before the inductor ties, gave 129.9 against 135.3 uV on
the wrong operating point; it is superseded by the table.)

**The whole macro found no operating point** (column_power: "Transient op
failed, timestep too small"): latches, boosters and the shifters together.
Fix: benches/macro.spice ramps VDDA and VDDL from 0 V over 0.5 us with RST_N
low (so PD high at the bias, which arms its start-up), then releases reset;
the column decks run .tran with uic, every node starting at 0 V with the
supplies (signoff had noted that the operating point converged only by
ngspice's transient fallback). It is also the power-up a user sees.

**`>` in a .control `let` is output redirection in ngspice**: column_job's
gain bit became the raw voltage (1.2) and three bits counted as errors. Fix:
lt, gt, le, ge and ne in every .control comparison.

**ngspice control-mode details met**: `.meas` results in the netlist are not
vectors in .control (measure in .control); vectors made after a run live in
that run's plot (carry values across runs with `set`); each .noise run makes
two plots, the spectrum being the one before the current (`setplot previous`);
there is no sum() (mean times n).

**The noise estimate weighted the sampled charges wrongly** (review finding
R14). It froze the reset level once, when P1 opens, with weight 1; at gain 8
P1's frozen island charge spreads over Cf + C7 and G1's opening leaves 7/8 of
it on C7, so it counts 1/8; P2's opening freezes Cin's far plate (7/8), and
G1's opening is an event of its own. Fix: cds_noise counts four events with
their own weights (P1 1/8, P2 7/8, G1 1, SH 1 over the gain) and flicker
CDS-weighted; benches/cds_weights.spice measures the weights by transient
with the openings 1 us apart (typical: 0.1245, 0.8786, 1.031, 1.0008;
largest difference 0.031; row noise_weights, at most 0.05).
A first cut of P2's term took the variance of v(CIN) and read 196.8 uV at
fast_hot: above the hold loop's crossover SUM follows CIN, so v(CIN) carries
P2's channel noise on about 0.2 pF, while the charge that Cin's floating plate
keeps is Cin (v(CIN) - v(SUM)). Fix: the frozen quantity is v(CIN) - v(SUM)
(its junctions, a few fF, left out). With the array drawn, a VCM bump as
G1's probe read a weight of 1.39 at fast_hot: it moves SUM between G1's
opening and the end, and C7B's 70 fF of extracted capacitance to ground then
changes C7's charge. The probe is now 5 fC into SUM (SUM at the same level
at both times): 0.997. (The same capacitance scales the noise of SUM's own
level frozen at G1 by about 0.1; left out of the estimate.) Then at fast_hot: P1 16.8, P2 72.9,
G1 48.6, SH 54.9, flicker 12.1, total 105.4 uV (`signoff sim
signoff/sakavel.toml cds_noise --corner fast_hot`, schematic), against
145.1 uV from the single-event estimate.

## Blocks built by helpers (their notes)

**Bench pixel: VR too low (1.48 V).** RST falling coupled about 113 mV off
FD. Fix: the smallest reset switch (0.3u/0.45u), a wider follower at minimum
length (8u/0.45u) and a 1 fF bench FD cap: FD drops 63 mV, VR 1.545 V at
typical (1.47 to 1.63 V over the corners). The plan's "about 1.6 V" and
"about 5 fF" are targets for the bench pixel, not limits; attempts:

| reset switch | follower | bench FD cap | VR (V) | FD (fF) |
|---|---|---|---|---|
| 0.5u | 4u | 3f | 1.481 | 5.9 |
| 0.3u | 4u | 2f | 1.507 | 4.8 |
| 0.3u | 6u | 2f | 1.533 | 6.1 |
| 0.3u | 8u | 2f | 1.552 | 7.4 |
| 0.3u | 8u | 1f | 1.545 | 6.4 (chosen) |
| 0.3u | 10u | 1f | 1.561 | 7.7 |

Conversion at typical with drop = 50 mV: 0.1348 V per fC at COL (C_FD
6.36 fF, follower and select gain 0.858; 0.851 to 0.864 over the corners),
the factor the pixel turns its `drop` parameter into charge with. Over the five corners a 50 mV
drop comes out within 1 %, 1.0 V as 0.970 to 0.987 V and 1.3 V as 1.244 to
1.267 V (the follower's gain falls with its body effect); the benches use
the column's real drop.

**bias_start deck**: `.meas` results cannot be read in .control and `par()`
over saved currents failed (all measures moved into .control); the start time
taken as the sample after the last out-of-band one depended on the time step
(now the interpolated last crossing of the final value less 10 %).

**Bias start-up needs PD high once.** Its start-up is armed only while PD is
high; the sequencer holds PD high through reset, and the macro benches power
up that way. A supply brought up with PD low and no reset is not covered.

**Comparator: latch offset toward gain 1.** The first NAND SR latch loaded the
StrongARM outputs unequally, by state; at a 100 mV drop the preamp said gain 8
by 2.2 mV and DEC still came out 0. Fix: an equal inverter on each latch
output, then a NOR SR latch with the AZ clear; threshold 100.2 mV at typical.

**cmp_az takes the auto-zero loop as a return ratio**: the loop cannot be cut
outside the cell, so the bench takes the input pair's gm as the controlled
source. Checked once against a scratch copy of the cell with the gates cut
from X and X' and a series voltage injected there: 94.7 deg, 28.7 MHz,
T(0) 16.56, against 93.0 deg, 27.8 MHz, 16.56 from the bench (typical).

**cmp_threshold bisection**: values set with `let` after `tran` went into
that step's plot, which `destroy all` removed (carried in `set` variables);
a 0.5 ns source step capped the time step at 7.5 s a step (10 ns step with
reltol 1e-5, stored offset within 3 uV of a 0.2 ns run); control-mode `meas`
keeps 6 to 7 digits, so the offset is measured as one difference in uV.

**Second review, case 2 (bisection redraws mismatch)** did not reproduce on
ngspice 45 under signoff: `reset` and `alterparam` plus `reset` kept the same
draw (stored offset 1473.3247 uV in one sample both ways). The bench uses
`alter` on the column source with no reset anyway and prints redraw_uv
(0 in every sample run).

**Level shifter**: its lv input inverter leaks about 4.25 nA from VDDL at
fast_hot (about 34 nA for eight); i_pd counts VDDA only, where a shifter
draws 0.27 nA. An hv input inverter would cut the VDDL share if wanted.

## OTA and boosters (cells/ota.spice, boost_n.spice, boost_p.spice)

Figures from `signoff sim build/work/ota.toml ota_loop --corner ...` on the
final cells (the helper's configuration: the same cells and deck as
signoff/sakavel.toml).

**Stability bench, operating point.** A 1 Tohm DC path at SUM fought the
solver's gmin (the amplify copy sat at 1.80 V instead of 2.1 V): 1 Gohm,
pole near 100 Hz. The whole deck's operating point then failed and the
transient fallback left copies unsettled: the all-off power-down copy was
dropped, nodesets given through a wrapper on every OTA copy and both sides of
each booster break, and guards stop the deck when a level is wrong; a
1 Tohm / 1 F low-pass used to copy inner voltages never settled through the
fallback and became plain VCVS buffers on quiet copies. ngspice: a `.param ln`
clashes with ln(); `$&vec[k]` does not substitute.

**Booster loops are rebuilt in the bench.** A cell cannot be cut, so
ota_loop wraps each booster leaf with the same cascode device and the same
devices on its source node, reads their DC levels from quiet OTA copies
through flattened net names, and checks that each rebuilt loop sits within
20 mV of the real OTA's operating point. Those sizes must follow
cells/ota.spice by hand; the deck says so.

**GBW missed at the hot corners** with a 14 uA tail (15.7 MHz at high_vdsat,
16.3 at fast_hot): weak-inversion gm falls with temperature at fixed bias.
Fix: tail 16 uA (18.0 and 18.7 MHz), paid for by smaller bias legs.

**PM 63.6 deg at low_bias**, limited by the mirror gate node (MP3/MP4
12u/1.5u, 104 fF). Fix: MP3/MP4 6u/1u and cascode branches 3 to 3.5 uA
(+1.7 to 2.4 deg); the boosters' compensation barely mattered (+-1 deg).

**Vos sigma 1.80 mV** with 49.5 um2 sinks: larger sinks (1.48 mV at
198 um2), cut back to 92 um2 by the next item (1.65 mV over 30 samples at
typical).

**Slow bias-up, 1.4 to 1.5 us**: a 1 uA leg charged about 1.2 pF of sink
gates, and a settling test with 1 us of reset released P1 before the OTA was
ready (OUT ended at 2.9 to 3.0 V; it recovered by 1.45 us: slow bias-up, not
a latch). Fix: sinks 23u/4u and the VBNC leg back to 0.5 uA: settled 0.95 us
after the IB currents start.

**Branch currents 4.1 uA instead of 3.5**: a half-width leg PMOS gave
0.53 uA, and the branch current is the difference of two larger ones. Fix:
the sink leg a full unit, the sink replica two fingers of the sink.

**Missed budget: current** (a design target inside the 80 uA limit, not a
limit): main about 24.9 uA against 24, boosters 5.1 uA each. Attempt:
4 uA branches at 26 uA gave 66.4 / 70.3 deg at low_bias, rejected.

**Noise excess.** Input-referred white noise gives gamma n about 3.2 at
27 C and 3.3 at 85 C, not the plan's 2.3 (pair 56 % of the noise power,
sinks 32 %, mirror 12 %). Attempt: sinks lengthened to 9 um lowered the input
noise by 2.6 % only; reverted.

**The loop benches ran every corner at 2 uA of bias** (review finding R18):
ota_loop fed each copy an ideal 2 uA, so low_bias (1.53 uA from the bias
cell) and high_vdsat were judged at typical bias. Fix: the deck starts the
bias cell in a short transient, reads its three sink currents through PMOS
diodes of the consumers' sizes and sets every copy's sources to them before
the loops are solved. low_bias then: ota_pm 74.3 deg, pm_g8 91.5, boosters
76.4 and 79.6, DC gain 114.9 dB.

**Recovery from forced wrong states** (review finding R19, ota_wrong):
boost_n's output at VDDA, boost_p's at VSS or VDDA, OUT_A at VSS or VDDA,
each forced for 0.9 us in the hold loop and released as P1 closes. Worst
recovery to 1 mV on OUT_A and 10 mV on the forced node, schematic: 0.97 us
typical, 1.14 slow_cold, 0.79 fast_hot, 1.17 low_bias, 0.72 high_vdsat, each
from OUT_A at VDDA, which must slew 2.4 V on CL (booster outputs 0.13 to
0.30 us). Row ota_recover holds it within P1's 30 counts (1.5 us).

**Slew is asymmetric by architecture**: the 16 uA tail exceeds the 11.5 uA
sinks, so the positive slew is about 2 Isink - Itail = 7 uA, 6.4 V/us into
1.1 pF; it still meets the 5 V/us settling budget.

**Power-down current drifts between its windows** (review finding R15, row
ipd_drift, at most 20 %; column_pd, one-bench runs
`signoff sim signoff/sakavel.toml column_pd --corner C` with the drawn core).
With every bias gate pulled, the boosters' load-mirror gates N1 still
floated. Attempt 1: N1 pulled (boost_n to VSS on PD, boost_p to VDDA on
PDB, both in layout/ota.tcl). The early current fell to 0.06 to 3.1 nA, but
the drift stayed: 39.0 % typical, 71.2 slow_cold, 4.2 fast_hot, 41.6
low_bias, 40.7 high_vdsat. A transient that saved every node showed the
nodes still moving between the windows. They are signal nodes that float
between off devices: the OTA's folding node A (+71 mV), its tail TL
(-28 mV, the input pair's n-well), boost_n's tail, the comparator's tail T
(+31 mV) and the bias cell's start-up node NS. Attempt 2: the OTA's tail
pulled to VDDA. Typical got worse, 53.9 % (0.085 nA to 0.039 nA; slow_cold
69.9 %), so it was reverted. Attempt 3: the comparator's tail T pulled
to VDDA (XMQT in cells/cmp.spice), kept: typical 24.9 % (0.059 to 0.044
nA), slow_cold 71.7 % (0.038 nA early). The CI run of 77594bd gave 24.9 %
typical, 71.7 slow_cold, 3.5 fast_hot, 32.1 low_bias and 36.8 high_vdsat. The drift is tens of picoamperes against an early current
of 0.06 to 0.09 nA, 2000 times under the 200 nA limit of i_pd. A
relative-drift row at that level measures how fast the floating nodes leak
to balance, not a mirror that stays on. The row stays unmet on
signoff/pending with its best figure.

**The OTA loop bench had no operating point with the extracted OTA** at
low_bias and at the crossings ss_cold_hi and ss_rc_fast. Gmin and source
stepping failed, and the transient fallback left the 2.1 V amplify copy at
1.81 V, with SUM not yet at its DC level through the 1 Gohm path. Neither
itl1 = 1000 with 100 gmin and source steps, nor gmin = 1e-10, nor a longer
transient fallback (optran) changed it. Fix: `.option rshunt=1e12` in the
deck, 1 Tohm from every node to ground, 1000 times the DC path and far
above every output resistance. At low_bias, on a copy of the deck:
a1h at 2.119 V, ota_pm 69.1 deg, pm_g8 90.6, gain 112.8 dB.

## Crossings (review finding R20)

`make crossings` ran each block's shortest bench once at the four
crossings of tests/cases/crossings.toml, with the drawn core extracted:
ss_cold_hi (ss, 3.6 V, -20 C), ff_hot_lo (ff, 3.0 V, 85 C), ss_rc_fast (ss
MOS, fast R and C), ff_rc_slow. The run was made on 2026-12-22, before the
rshunt fix of ota_loop. 43 rows were met; build/crossings/summary.txt lists
them. These were not:
- ota_loop at ss_cold_hi and ss_rc_fast: no operating point, the failure
  described above. It was mended by the rshunt fix. Rerun with
  `signoff sim tests/cases/crossings.toml ota_loop --corner C --samples 0`:
  ss_cold_hi gives ota_pm 68.8 deg and gain 114.1 dB, and ss_rc_fast gives
  66.3 deg and 119.9 dB.
- ota_recover at ss_cold_hi: 1.60 us against 1.5 us. This is the slowest
  release, OUT_A from VDDA slewing onto CL at the slow, cold, high-supply
  crossing. It stood on signoff/pending (crossings:spec:ota_recover)
  until attempt 1 below met it.

**Why ota_recover misses at ss_cold_hi** (analysis, 2026-12-22,
`signoff sim tests/cases/crossings.toml ota_wrong --corner ss_cold_hi
--samples 0`: 1.605 us, and the same deck rerun for OUT_A's waveform). With
OUT_A forced to VDDA, P1 closing puts SUM on OUT_A, so the input pair's
output side is off and the sinks alone pull OUT_A down, through MC2 (its
gate GB stays at VDDA, boost_p saturated) into CL (2 pF) and Cin (0.8 pF,
its far plate on the column). OUT_A falls 3.6 to 0.95 V in 1.2 us, about
2.2 V/us, so the sinks deliver about 6.5 uA at this crossing (11.5 uA
typical), and the last 0.4 us is the boosters leaving their rails. The
cures are more sink current or less capacitance on OUT_A in reset; both
move the stability, noise and current rows at every corner.

Attempt 1 (landed): CL from 2 pF to 1.5 pF (cells/cds.spice, and the loads
of ota_loop's reset and hold states). On a copy: ota_recover 1.392 us at
ss_cold_hi (`signoff sim tests/cases/crossings.toml ota_wrong --corner
ss_cold_hi --samples 0`), ota_pm 63.3 deg at high_vdsat, the locked
corners' worst (67.3 deg with 2 pF). The plan asks at least 1 pF; the reset
noise rises a little (section CDS stage: 2 pF took the gain-8 noise at
fast_hot from 150.6 to 145.1 uV against the first 1 pF). The figures of the
next CI run are in the README. With 7714917's tree, `signoff sim
tests/cases/crossings.toml ota_wrong --corner
ss_cold_hi,ff_hot_lo,ss_rc_fast,ff_rc_slow --samples 0` met ota_recover at
all four crossings: 1.392, 0.636, 0.726 and 1.218 us. ota_loop at the
crossings after the change: ss_rc_fast 61.9 deg and 119.9 dB on a copy;
ss_cold_hi did not finish in 30 minutes; the other two were not run.

`make crossings` with the tree of 83cf362 (ota_loop's transient start, CL
1.5 pF), 2026-12-23: all 48 rows met at the four crossings, exit 0. The
worst of each changed row: ota_pm 61.9 deg (ss_rc_fast; 64.9 ss_cold_hi,
63.6 ff_hot_lo, 66.5 ff_rc_slow), ota_gain 114.1 dB (ss_cold_hi),
ota_recover 1.392 us (ss_cold_hi), settle_g8 0.710 us (ff_rc_slow),
sh_pedestal 0.759 mV (ss_rc_fast). build/crossings/summary.txt holds the
48 rows.

## Whole macro

**Power-down current over the plan's budget.** column_pd at fast_hot read
59.0 nA with the first OTA and 102.6 nA in the third whole run (final OTA,
CL 2 pF): inside the 200 nA limit, over the plan's 50 nA budget. Where the
extra 44 nA flows is not yet broken down (a per-device leakage run is for
the OTA's next issue).

**Bias start-up after power-down release** is 0.29 to 0.45 us (bias_start);
the OTA then needs about 1 us to bias up, inside the 60-count wake-up:
column_wake holds a settled first sample 8.05 us after PD at every corner,
the hold cap starting from 0 V.

## Met in the second issue's work (helpers' notes, schematic or first extraction)

**DEC undershot 0.136 V with a first two-stage output**: QL's 0.15 ns edge
coupled through the pin driver's Cgd. Fix: 80 fF on QL and a minimum pin
driver; DEC within 27 mV of its rails at five corners (column_job).

**G1's dummies on G1B barely helped** (16.1 to 12.9 mV at OUT_A): the
shifter's rising output leads its falling one. Fix: the NMOS dummy gated by
a local inverter of G1; 0.25 to 0.68 mV with the drawn array.

**Floating C7 in the array**: a bench holding C7 hid C7-CF and C7-CIN
coupling (cds_settle g8 7.63). Fix: VSS fences, plane and shields, CF and C7
on opposite sides; g8 error +0.05 %.

**The first OTA layout lost 17 deg of PM** (56.5 deg, 3.27 pF of wiring).
Fix: metal5 spines over each net's pins, sensitive nets on the lowest
tracks; 965 fF, ota_pm 68.6 deg at typical on the extraction (not yet in
the column benches: ota_loop found no operating point at slow_cold and
low_bias with the extracted OTA).

## Model (model/column.sv, model/check.py)

**The fitted settling time constant read 730 to 775 ns.** model_blocks took
tau from the last crossings of the 10 % and 1 % error bands after P2 closes,
with no end to the window: after count 102 P1 returns OUT_A to VCM and the
error crosses the bands again, so the measure found those. The model then
settled only to 92 % by count 101 and model_g8 read 31.2 mV at typical
(`signoff sim signoff/sakavel.toml model_check --corner typical`, first cut).
Fix: the window ends at count 100.9, and tau comes from the smaller input of
each gain, whose settling is least slewed (about 85 to 110 ns at gain 8,
12 to 20 ns at gain 1). Same run after the fix: 0.97 mV.

**model_check's first run lost the kit's models.** It wrote its own
.spiceinit (num_threads only) into its run folder, which took the place of
the one signoff provides through SPICE_USERINIT_DIR, so the PSP models were
not loaded ("Unknown model type psp103va") and every deck failed. Fix: the
script writes no start-up file and fails if SPICE_USERINIT_DIR is unset.
Listing boost_n and boost_p among its cells also put their schematics beside
the extracted OTA; the bench lists ota and caparray only, as the probe of
signoff's command environment showed.

**ota_loop has no schematic run.** Its nodesets name the extracted OTA's nets
(x1.xbp_f1 and so on), and `signoff sim ... ota_loop --schematic` stops on a
.nodeset syntax error at every corner. The datasheet's schematic column
therefore has no phase margin; open.

**Block runs from an ideal column source missed the whole column by up to
2.2 mV.** With COL stepped by an ideal source from 1.6 V, the fitted gain-8
offset differed from the whole column's dark row by 0.9 mV at typical,
1.3 mV at slow_cold and 1.8 mV at low_bias, and model_g8 read 2.19 mV at
low_bias (limit 2). The column's real source is a follower on 2 pF, which
gives way when P2 puts Cin's charge on it and when the comparator's latch
kicks it; the column's reset level also moves with the corner (1.47 to
1.63 V). Fix: the block runs read the bench pixel's column, still with
ideal 1.2 V phases through the real shifters and no sequencer, and take the
drop as the whole column does (VR at count 29.9, VS at 60.9). low_bias:
0.28 mV (`signoff sim signoff/sakavel.toml model_check --corner low_bias`).

**The model started every amplify phase from VCM; the transistors start
near the previous row's sample (R27).** The first settling reads of
model_ref (typical, before the fix) put the model 33 mV below the
transistors 200 ns into the 90 mV row (1.5168 against 1.5495 V) and 70 mV
off 50 ns into the 400 mV row. SH closes with P2 at count 61, and the
1 pF hold capacitor, still at the row before's sample, shares its charge
with OUT_A: the 90 mV row, after the 50 mV row's 1.298 V, starts about
280 mV above VCM, and the first row after power-up starts from the hold
capacitor's 0 V (OUT_A 560 mV below VCM 20 ns in). Fix: OUT_A starts at
VCM + KH (OUT - VCM), OUT the held sample, KH fitted on model_blocks' first
row (held at its power-up level) by taking the 10 % and 1 % settling bands
back to P2's closing: KH 0.59 to 0.77 over the corners. The same read:
6.0 mV at typical, 0.9 to 12.6 mV over the five corners.

**Gain-1 settling follows the column line first.** In the 400 mV row OUT_A
stays 24 to 25 mV short from 100 to 150 ns after P2 closes, then settles;
no single pole follows it. When P2 closes, Cin (0.8 pF, at VR) shares
charge with the 2 pF column (at VS) and, by charge balance, lifts COL about
0.1 V above the follower's level, which only the 5 uA column load brings
back down. The gain-1 tau from the bands also depends on the row before
(28 ns after the power-up level, 59 ns after a +0.2 V sample, typical), and the same
extrapolation at gain 1 gave KH of 5 to 47. So the gain-1 read is at
300 ns, after the column's recovery (0.08 to 0.42 mV over the corners), and
KH comes from gain 8 alone.

**OUT_A reaches both rails.** model_blocks' fifth row drives OUT_A past each
end at gain 8 (the column 150 mV above VR, then a second pixel reset 0.8 V
lower): OUT_A sits at VDDA to the last digit (3.0 to 3.6 V) and 53 to
104 mV above VSS, flat within 2 mV over 2 counts. The boosters take the
output cascodes out of the way, so no cascode headroom is left;
architecture section 8 expects the hold capacitor near VDDA - 0.3 V after
a forced gain 8. The model clips at the fitted VOH and VOL.

**The model's decision delay was a constant 20 ns.** It is now
cmp_threshold's dec_ns (LAT to DEC, 5 mV inside the threshold): 2.0 to
4.3 ns over the corners. LAT's shifter is not in it (ls_delay bounds it at
15 ns). The default, for benches with no fit, is the dec_time row's 50 ns.

**model_check's CPU (R27's rows).** Five rows in model_ref instead of two:
108 to 125 CPU-s a corner against about 51 at typical. Attempts, each at
equal load, typical: model_blocks' steps at most 10 ns, as model_ref's
(154 to 102 CPU-s for its five transients; gain-8 OUT within 30 uV, tau
within 1.6 ns at gain 1 and 0.4 ns at gain 8); then its five transients in
one, rows back to back with the phases repeating every 104 counts and one
3 us start instead of five (95 to 73 CPU-s). model_check at typical before
and after, side by side on a machine with other runs: 246 and 271 CPU-s
(a58c1f5 against this work), 174 and 188 CPU-s (8e638c0 against this work
merged with it). The planted fault model_tau_swapped reruns model_check at the five
corners, as wire_load_on_sum did before it moved to g8_block.

## Sequencer (rtl/seq.sv) and its flow

**A second request during wake-up was lost (review finding R24).** The
pending request was one bit, and a new ROW_START was OR-ed into it and into
MISS: a second ROW_START during wake-up left one request pending and gave no
MISS, and PD rising with a pending and a new request gave one MISS for two.
The sequencer before the fix failed 136 checks of seq_bench in Icarus (an
earlier, shorter request stream). Fix: the sequencer counts the requests it
drops on each clock; MISS is high one clock for each, and a second one waits
a clock in an `owe` flag. seq_bench's R24 cases and its scoreboard
(requests = rows served + MISS pulses over 12,000 seeded clocks) show it:
0 failures in Icarus and in Verilator (`make seq-bench`).

**seq_bench's random stream first missed a rule.** Its cover counts were
global, so the three hits of "PD rising with two requests" came from the
directed cases. Fix: stream-only cover counts, a zero count is a failed
check, half the PD-low spans short, 12,000 clocks. A race between the
stimulus and the checker on the same falling edge ordered differently in
Icarus and Verilator; inputs now change 1 ns after the falling edge.

**What seq_bench cannot see.** Taking DEC from the first synchroniser flop
instead of the second passes, because the model's DEC settles 20 ns after
LAT; G1 opening at count 58 and GAIN taken from the old flag behave as the
design does.

**Reset against the MISS rule.** A request pending, or a second MISS owed,
when RST_N falls is cleared with no row and no MISS: "no MISS during reset"
wins over "every ROW_START outside reset is answered". The datasheet says
so.

**The flow's violations count leaves out the density rules.** The kit's
minimal KLayout deck reports 15 density and fill items on a block of
17,230 um2 (13 with the flow's metal fill); density is judged where the
macro is placed on a chip. flow/run.sh counts detailed routing's DRC errors
plus the minimal deck's items with density off.

**seq_bench could not see the decision synchroniser (review, minor item).**
The model's DEC came 20 ns after LAT, so taking the gain from the raw DEC,
or one flop later, passed. Fix (07e5b6a): the bench delays DEC on its way to
the sequencer by 1, 70, 90 or 140 ns a row (DEC at 21, 90, 110 and 160 ns
after LAT, whose edge is 100 ns before count 57's), in directed cases and
in the random stream, and the reference takes the decision as DEC stands at
count 57's edge. Tried by hand on copies of rtl/seq.sv, Icarus: gain from
the raw DEC, 717 failed checks; a third flop, 248; a waiting request served
with the pins' GMODE instead of its own, 919; OVR held past count 61, 524.

**Requests in the release edges were dropped with no MISS (review, minor
item).** The sequencer ignored ROW_START while its reset synchroniser
released, one edge later than the datasheet said. Fix: each request in those
two edges gets a MISS; seq_bench's reset cases expect two, and the datasheet
names the third edge as the first that serves.

**Rows served are counted inside the sequencer.** A calibration row raises
no PIX_RST, and back to back calibration rows toggle no output at count 0,
so seq_bench counts a row served where the sequencer's count is 0 in a row,
and checks PIX_RST's rises plus the calibration rows against that count.

**flow/run.sh passed a report it could not read (review, minor item).** A
non-numeric routing count or an empty KLayout report gave no error, and the
last run's report stayed in place. Fix: the script removes its reports
first, and fails on a missing report or a count that is not a whole number.

**ngspice lower-cases the co-simulation path (review, minor item).** In a
checkout under /tmp/CapT the sequencer's .vvp was opened as /tmp/capt/...;
ngspice only warned (mismatched input counts) and the bench failed later on
its measures. Fix: `make build` refuses a project path with capitals and
says why.

## Monte Carlo (make mc, outside CI)

`make mc` of 2026-12-23, run on the tree of 43a7b7a with CL at 1.5 pF
(25 minutes on 3 processes): 100 fixed-seed samples at typical, 0 failed,
seed 1 run twice and identical. Gain and offset from two inputs a gain
(benches/fpn_column.spice, cds + sh + bias with the drawn core extracted);
threshold from benches/cmp_threshold.spice.

| Figure | Mean | Sigma | Min | Max |
|---|---|---|---|---|
| Gain 8, V/V | 8.01036 | 0.01091 | 7.98725 | 8.03877 |
| Gain-8 offset, mV | -1.290 | 1.499 | -4.980 | 2.103 |
| Gain 1, V/V | 1.00053 | 0.00058 | 0.99912 | 1.00282 |
| Gain-1 offset, mV | -0.340 | 1.432 | -4.041 | 2.973 |
| Threshold, mV | 100.18 | 0.95 | 96.98 | 103.25 |

The histograms are in the datasheet (doc/spread.png, doc/threshold.png).
The gain-8 offset's sigma, 1.50 mV, agrees with cds_offset's 30 samples
(1.40 mV in the CI run of 43a7b7a); the threshold's mean +/- 3 sigma is 97.3
to 103.0 mV, inside 80 to 120. The run of 2026-12-22, with CL at 2 pF, gave
the same figures within 0.0001 in gain and 0.01 mV in offset: CL loads
OUT_A, the output of a closed loop, so it moves the settling and not the
settled sample.

## Fixed-pattern noise (model/fpn.py, model_fpn)

**The noise estimate finds no operating point at 27 C.** `signoff sim
signoff/sakavel.toml cds_noise --corner typical --at temp=27` fails: gmin
and source stepping fail, ngspice's transient fallback leaves the amplify
phase in a wrong state, and benches/cds_noise.py refuses it (gain from the
column 0.0726). The noise row runs only at 85 C, so CI does not meet it; the
cause is not found. model_fpn runs the estimate at 85 C at each corner's
process and supply, the worse temperature for noise. Cause and fix: see the next note; the
deck now solves at 27 C (noise_27c, 90.73 uV at typical).

**The noise row passed at slow_cold on a dead OTA (review finding R25).**
Each event's operating point was solved from scratch. At slow_cold, 85 C,
the P2 and G1 events failed gmin and source stepping, and ngspice's
transient fallback left the OTA off (tail at VDDA, OUT_A 0.525 and
0.331 V): the P2 term read 42 uV and the total 77.4 uV, against 96.5 on the
schematic; the bench's only guard was the amplify gain. The same fallback
is why the deck had no operating point at 27 C. Fix (68fe87e): the amplify
state is solved once at 27 C and 21 of its node voltages become nodesets
for every event, with the boosters' inner nodes near VSS at fixed values
(without them Newton took 230 iterations at typical and failed at
high_vdsat). Each event prints OUT_A, SUM and the OTA's tail, and
benches/cds_noise.py refuses an event whose OUT_A or SUM is more than 5 mV
from VCM, a tail within 0.5 V of VDDA, a transient fallback in the log, or
a missing or repeated value. One-bench runs (`signoff sim -j 1`, extracted
core): slow_cold 94.98 uV (schematic 96.51), typical 99.82, fast_hot
105.78, low_bias 94.67, high_vdsat 94.70, all at 85 C; typical at 27 C
90.73 uV. Every op now solves directly; the bench's CPU fell from 127 to
35 CPU-seconds over its six runs. Refused by hand on copies: the OTA
powered down in the P2 event, a log with a transient fallback, a tail
edited to 3.25 V, a log with one value removed. A nodeset that pushes the
OTA off did not make a dead state: Newton left it and found the live one.
The booster nodesets name the extraction's nets as layout/ota.tcl labels
them; if a label changes, ngspice ignores that nodeset with a warning.

**The first column deck took 90 s a column** (about 9.5 minutes a corner):
`.tran 2n` also caps the internal step. Fix: 5 ns steps, within 30 uV of a
1 ns run at OUT, 44 s a column.

**The first gain-1 noise bound counted P2's event at 8/7.** At gain 1 the
feedback that took P2's charge gives it back, so its weight is 0. Fixed
before the recorded runs (445 instead of 451 uV at typical).

**The calibration had no test with a known answer.** model_fpn's figure is
the calibration's noise residue, so a wrong correction formula would hide
in it. `make fpn-known` (2026-12-23) runs model/fpn_tb.sv with no noise on
a column with gain 8 at +1 % and 5 mV of offset, gain 1 at -1 % and -4 mV:
the raw input-referred error is 0.63 to 1.53 mV at gain 8 and -5.2 to
-12.0 mV at gain 1, and the corrected one is below 1 nV at all ten inputs.
The model takes EG = (G_meas - G) / G_meas, which makes the correction
exact; the datasheet said EG = G_meas / G - 1, which leaves G EG^2 x, and
now gives the model's form.

**Gain 1's residue is over 50 uV with 32 frames.** model_fpn's row judges
gain 8 (18.9 to 24.9 uV over the five corners, helper runs of 9f9e264's
files). At gain 1 the same 32 frames leave 67 to 74 uV, on a noise figure
that overstates gain 1 (the amplify terms keep their gain-8 output level);
about 64 frames bring it to 50 uV. The datasheet tells you to average more
frames at gain 1. The model column is linear, so column-to-column bow (INL)
is not in the figure.

## Calibration rows and FPN at unseen inputs (issue 12: R26, R30, R31)

**column_job took VS at count 60.9.** P2 closes again at 61 and stays
closed, so OUT_A follows COL until SH opens at 101, and COL, kicked by
Cin's charge at 61, was still moving after 60.9 (0.38 mV on the 1.0 V
row at typical). Fix: VS at count 100.9. Tried and not kept: VS where SH's
gate crosses 5 % of its swing; SH's own kick reaches COL through the loop
from 1.5 ns after the edge at 101 (about 0.1 mV), and a calibration row
with VTST held constant read a drop of -27 to -61 uV. At typical, g8
8.01015 to 8.00519, g1 1.00042 unchanged, err_mv 0.5464 to 0.5428, the
dark row's drop -0.047 to +0.001 mV.

**The calibration rows' load sink cost a quarter of a row's CPU.** The
bank's switched sink first had 50 mV of compliance (a tanh in a B source):
a bench column of four calibration rows ran 24.8 to 26.0 CPU-s, against
19.5 to 21.4 with an ideal switched sink (runs on a shared machine). Fix: an ideal sink switched by a controlled
source (colload in benches/pixel.spice), as the pixel's own ICOL; the
selects and the sink switch at the same instant.

**VTST at a fixed 1.6 V moved the gain-8 offset.** column_job's offset
through VTST against through the pixel, gain 8, input-referred: +36 uV at
typical (reset level 1.545 V), +292 at slow_cold (1.467 V), -273 at
fast_hot (1.629 V). Cause: P2's channel charge at its opening (count 31)
follows COL's level, and at gain 8 C7 keeps 7/8 of it from count 59; at
gain 1 its weight is 0. In fpn_column (ideal phases) 55 mV of reset level
moved a column's gain-8 output by 1.22 mV; with VTST's reset level set to
the pixel's (1.545 V) the two rows agreed within 4 uV of output. Fix: the
bank's VTST is a dark reference pixel's reset level (reset every row,
never transferred, its own load) plus the known step, in column_job and
fpn_column.

**The offset through VTST was 43 to 180 uV off the pixels' at gain 8
(cal_offset8, limit 50 uV; fixed below).** With the reset levels matched,
cal_offset8 is -121.8 uV at typical, -70.9 slow_cold, -180.2 fast_hot,
-112.9 low_bias, -43.5 high_vdsat; gain 1 agrees within 3.5 uV and both
gains' gains within 0.003 %. Cause: the comparator's auto-zero release at
count 30 kicks COL up by about 0.5 mV; P2 opens at 31, when a pixel's
follower, which pulls down only through its 5 uA load, is still 130 uV
high, while COL on TST (4 kohm to a stiff VTST) is back within 2 uV
(typical, column_job rows 1 and 8). The stage keeps COL's level at
count 31 with weight 7/8 at gain 8 and 0 at gain 1, hence the gain-8
offset alone. Tried on scratch copies of rtl/seq.sv (not kept; the
sequencer is not this part's): AZ released at count 28 with P1 at 30, the
difference 35.6 uV; P1 and AZ both at 29, 62.5 uV (typical, rows 1 and
8). The difference is the same in every column, so it shifts the
corrected black level and adds no pattern; model_fpn's dark check row
carries its column-to-column part. The fix lies in the sequencer's count
30 to 31 spacing or the comparator's kick.

Fix: the sequencer releases AZ at count 28, two counts before P1 (P1 and P2
unchanged), so the comparator's kick on COL has settled through the pixel's
follower when P2 opens. cmp_threshold and model_blocks open AZ at count 28
too. column_job, one run a corner: cal_offset8 26.4 uV typical, 14.4
slow_cold, 42.7 fast_hot, 22.2 low_bias, 15.4 high_vdsat; every other row
of column_job met; cmp_threshold at typical, 30 samples, 97.405 to
103.079 mV, the same to the last digit as with AZ at count 30.

**model_fpn's first deck with check rows took 503 CPU-s at typical against
326.** Sixteen columns of four rows (381 us of transient) became eight of
ten rows (440 us) with six bench pixels. Fix: eight rows (four calibration
rows, checks at 0, 40 and 90 mV at gain 8 and 1000 mV at gain 1) and one
bench pixel taking each row's charge from a node (pixelq): 357 us. The
same machine load, run side by side: 291 CPU-s against main's 297.
Tried: three gain-1 checks (150, 400, 1000 mV): the gain-1 noise-free
residue was 4.0, 6.9 and 5.8 uV, the calibration's noise term largest at
1000 mV (107.6 uV), which the one kept row shows.

**model_fpn's figure now moves with the columns.** Each column's
coefficients come from the model's calibration (F = 32 noisy frames of
its transistor rows at zero and 80 mV, zero and 800 mV, through TST) and
correct its transistor rows at inputs the calibration never saw. At
typical: 23.03 uV at gain 8 (16.05 uV with a noise-free calibration, 17.17
uV from the calibration's noise), 309 uV before correction; gain 1 107.9
uV (4.6 noise-free, 107.9 noise), 2,060 uV before. Five corners, gain 8:
21.1 to 27.7 uV. Held-out test (a patch not kept): one column given a
level-dependent offset of 400 uV x (x - 80 mV) / (80 mV)^2, zero at both
calibration inputs, moved fpn_uvrms from 23.03 to 34.72 uV and the
noise-free term from 16.05 to 35.61 uV; the dark row, where the offset is
zero, stayed at 21.56 uV.

## CI

**ota_loop times out at slow_cold.** In the CI run of 9f9e264 its operating
point after the bias transient failed dynamic gmin stepping and was still
in true gmin stepping when signoff's 30-minute time-out ended the run (at
fast_hot true gmin stepping completed, the run taking 18 minutes). The CI
run of 77594bd had met it with the same deck; 9f9e264 adds model_check,
model_fpn and the faults on them, the whole run took 67.5 minutes on 8
cores, and the deck got less of a core. Attempt: the bench may take 60
minutes (`minutes = 60`, in sakavel.toml and the crossings). In the CI run
of 1e250fc the first operating point took about 35 minutes, and each of the
two AC analyses solves it again from the same nodesets, so the run passed
60 minutes too. Tried on that deck at slow_cold, by hand: gmin stepping
skipped (source stepping failed), more source steps (failed), no nodesets
at all (gmin and source stepping failed), KLU (stopped unfinished). The rows
of ota_loop have no slow_cold figure and are on signoff/pending. The deck
wants a start that does not depend on typical nodesets, for example one
AC run with both injections on twin copies, or nodesets taken from the
bias transient.

Fix: the deck runs `optran 1 0 0 50u 20m 0` before its `op`. A first
Newton iteration from the nodesets that fails now goes straight to a
transient from zero with the supplies on, and 20 ms settles the 1 Gohm
paths (about 1.6 ms each); the two ac analyses solve their point the same
way. `signoff sim ... ota_loop --corner slow_cold` took 7.5 minutes: pm_deg
65.2, pm_g8 90.6, boost_p 79.8, boost_n 77.5 deg, gain 115.8 dB, and the
operating point agrees with the one true gmin stepping found in the CI run
of 1e250fc (2.1 V copy 2.118899 V against 2.118913 V, the same OTA
current). At typical the first iteration converges and nothing changes
(3.6 minutes, the CI run's figures to the last digit). In the CI run of
43a7b7a fast_hot took the transient start too: pm_deg 63.2693, gain
120.197 dB and the 2.1 V copy within 0.4 uV of the gmin-stepped point of
the CI run of 1e250fc.

**CI takes 84 minutes, not 30.** The CI run of 1e250fc took 84 minutes on 8
cores (the run of 9f9e264, 67.5). Single runs under that load: column_job
15 to 17.5 minutes a corner, column_wake 8.5, model_fpn about 8 (three
simulators each), cds_inl 5.5 to 8, model_check about 5 (two simulators),
ota_loop 5 to 18 and over 60 at slow_cold, then 11.5 minutes of faults.
Open: the CPU the column benches and the two model benches ask for has to
come down (fewer rows in one transient, model_check's block runs sharing
one transient) before CI can meet its aim.

Attempts on CI's time, each a one-bench run (CPU minutes of that run;
other runs shared the machine), 2026-12-23:
- ota_loop's transient start (above): slow_cold 7.5 minutes, typical 3.6.
- Macro benches (column_job, column_wake, column_pd, column_power,
  model_ref) step at most 10 ns; they stepped at most 1 or 2 ns, as ngspice
  caps the step at the print step. column_job at typical: 13.3 to 9.6
  minutes, g8 8.01027 to 8.00995, g1_step 0.5444 to 0.5453 mV, DEC's
  excursion above VDDL 9.914 to 10.002 mV, the other figures within a
  microvolt. At 50 ns the run still took 8.1 minutes
  (37,386 accepted points, one every 1.2 ns: the clock edges and the
  settling set the step, not the cap), so 10 ns stays. column_wake 4.6
  minutes, wake 8.05 us as before; column_pd at fast_hot 3.2 minutes, ipd
  2.997 nA (2.990 before); model_check at typical 6.3, g8_err 0.0006 mV
  (0.0074 before). Over the five corners, the CI runs of 1e250fc and
  43a7b7a: model_g8 within 9 uV, ipd within 1.5 % but at slow_cold, where
  its 0.05 nA moved 6 % (0.0506 to 0.0475 nA).
- cds_inl runs its nine rows back to back in one transient after one
  power-up, not nine transients with nine power-ups: 2.3 minutes at
  typical, INL 0.0508 mV (0.0509 before), gain 8.00931 (8.00928).
- Tried and not kept: model_fpn's column runs at 20 ns steps. 5.5 CPU
  minutes a corner against 8.1, fpn_uvrms 24.16 uV both, but each column's
  gain-8 output moved by 0.37 mV (0.23 %), the same in every column; the
  calibration hides it, the raw figures would carry it.

The CI run of 43a7b7a, with these changes: 55.5 minutes on 8 cores, exit
0, sakavel OPEN on ipd_drift alone. 41 minutes of rows, 10.5 of faults,
about 4 for the three small configurations. The rows' stage is bound by
CPU: the jobs' wall times add up to 315 minutes, and model_fpn and
model_check run three and two simulators each, so about 11 ran on the 8
cores at once. Largest single jobs: ota_loop 11.7 minutes (fast_hot and
slow_cold, three transient starts each), column_job 8.2 to 10.0,
model_fpn 9.4 to 9.8, cds_inl up to 6.1, model_check 4.8 to 5.4. signoff
runs each fault with two cores, and wire_load_on_sum runs model_check at
the five corners, two at a time: three rounds of 3.3 to 4 minutes. Still
open against the aim of 30: about half the CPU has to go. What is left is
the benches' content (eight rows in column_job, sixteen columns a corner
in model_fpn, thirty samples a corner in cmp_threshold), which the rows
and the issue ask for; model_blocks' four transients in one would save
about a minute a corner, in the rows and in the faults. The CI run of
28260f0 (documents only changed) gave the same 234 figures in 52.4 minutes:
40 of rows, 9 of faults.

**CI uses about 165 CPU-minutes, against 120.** The project's budget is
120 CPU-minutes for the whole run (a later machine may have two cores).
`signoff run signoff/sakavel.toml` alone, on a clean clone of d121251 at
the start of 2026-12-23's second session, used 9,841 CPU-seconds
(164 CPU-minutes; 20 minutes of rows and 5 of faults on 8 cores, other
runs sharing the machine). Cause: the macro benches' bench clock. In
model_ref at typical, 11,519 time points for 15 us; a count in which only
the clock toggles took 18 to 26 points. Each 1 ns clock edge is two
breakpoints 1 ns apart, and after a breakpoint ngspice cuts the step to a
tenth of the gap and then only doubles it, so about half of a row's points
were the clock's. The co-simulation also makes ngspice lower trtol from 7
to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices").

Attempt 1 (6cc22f0 and its follow-up): the clock is a triangle read at its
peaks (benches/macro.spice). Its breakpoints are 25 ns apart and CLK rises
on the peak's own breakpoint, at k x 50 ns as before; it is high for about
1 ns, which the sequencer does not see (rising edges only). model_ref at
typical: 7,563 points and 51 CPU-seconds against 11,519 and 70.
- Tried and not kept: clocks from the event side (d_osc, d_source), whose
  edges fall between analog time points. With d_cosim's default 1 ns
  output delay the transient stopped at the first PD edge (timestep too
  small, 1.25e-20 s); with 1 ps, model_ref ran (3,877 points) but
  column_pd at typical printed "time reversal" errors from the Icarus shim
  at 9.4 and 9.5 us (a step rejected after the co-simulation had run past
  it), which void a run; irreversible=1 did not help.
- Tried and not kept: trtol back at 7 (`set xtrtol=7`), 5,318 points and
  35 CPU-seconds. With the sparse solver column_job stopped at 0.17 us at
  typical (timestep too small), with KLU the schematic model_ref stopped at
  14.56 us at low_bias; trtol 3, 5 and 6 passed those two cases. A setting
  that fails by netlist is not kept: trtol stays at ngspice's 1.
- With trtol 7 and KLU, the macro benches at five corners (20 runs) took
  22.5 CPU-minutes and every figure moved little from the CI run of
  43a7b7a: gains within 0.005 %, row errors within 3.2 uV, the held step
  within 2 uV, DEC's excursion 0.6 to 1.2 mV lower, CL's break 0.04 to
  0.06 ns shorter (CLK now rises at the peak, not 0.5 ns into an edge),
  ipd_drift within 1 percentage point (slow_cold 68.7 to 69.7 %). With 1 ns
  steps at typical column_job gave g8 8.01007 against 8.01025 at 10 ns,
  row error 0.5508 against 0.5464 mV, DEC 22.40 against 22.33 mV.
- Kept: the triangle clock with trtol 1 and the sparse solver, the
  numerics of the CI run of 43a7b7a but for the clock. column_job,
  column_wake and column_pd at five corners (15 runs): 26.4 CPU-minutes,
  every run finished. In the CI run of 8244d4c the figures are within
  0.004 % (gains), 4 uV (row errors), 0.001 ns (CL break), 0.04 mV (DEC's
  excursion) and 0.6 percentage points (ipd_drift) of the run of d121251;
  the held step is unchanged. The schematic model_check, which
  had stopped at low_bias with trtol 7, passes at low_bias and slow_cold.

Attempt 2: model_check and model_fpn run their simulations one at a time
(no CPU saved; no more simulators than cores). cmp_threshold starts at
count 24 from its operating point with AZ closed: four samples at typical
gave the same thr_mv and dec_ns to the last digit, in 12 % less CPU.
Tried and not kept: cmp_threshold at reltol 1e-4, 34 % less CPU, but one
of four samples' thresholds moved by one bisection step (59 uV).

`make cpu` (each bench alone at its own corners and samples, one job at a
time) on 6cc22f0 with trtol 7 and KLU in the macro benches and
cmp_threshold's old start, 2026-12-23, CPU-minutes: model_fpn 23.7,
cmp_threshold 18.1, model_check 11.4, column_job 8.9, ota_loop 8.9,
cds_weights 6.5, cds_offset 5.5, column_wake 5.4, cds_inl 5.0, ota_wrong
4.0, column_pd 3.6, cds_settle 2.4, cds_noise 1.9, seq_flow 1.7, cds_hold
1.6, column_power 0.6, the other seven 1.0: 110.3 in all. The faults rerun
model_check, cds_settle, bias_start and seq_bench at their corners.

The CI run of 8244d4c (`.ci/run` on a clean clone, empty HOME,
2026-12-23): 26.3 minutes on 8 cores and 143.2 CPU-minutes, exit 0;
sakavel OPEN on ipd_drift alone, ls, ota and caparray PASS, 4 of 4
faults and the layout fault caught. Rows took 16.7 minutes, faults 7.8
(wire_load_on_sum runs model_check at five corners), the three small
configurations about 1.5; a schematic simulation for the datasheet shared
the machine for the rows' first quarter of an hour. Against the run of d121251
at the session's start (whose figures the CI run of 43a7b7a gave too), 199
of the 233 figures are the same to the last digit, the 150 threshold
samples among them, so cmp_threshold's later start changes nothing; the 34
others are the macro benches', moved as attempt 1 says, and model_g8 by at
most 0.03 mV (0.0006 to 0.0305 mV at typical, 0.2976 to 0.2706 at
low_bias), as model_ref's clock edge moved. The CPU, 143.2 minutes, is over
the budget of 120 and on `signoff/pending`; what is left to try:
model_blocks' four transients in one (about half a CPU-minute a corner, in
the rows and in the fault), and a shorter run for the model fault.

Attempt 3 (this issue's work, 2026-12-23): the wire-load fault aims at the
CDS stage's own gain row (g8_block, cds_settle, half a CPU-minute a corner)
instead of model_check (about 2.5 CPU-minutes a corner); it still fails
there, 6.68 against at least 7.6 at typical. cds_noise's events solve
directly from the amplify state's nodesets (127 to 35 CPU-seconds over
its runs). model_blocks runs its rows in one transient. model_fpn trades
sixteen columns of four rows for eight of eight (291 against 297
CPU-seconds at typical, side by side). Tried and not kept: cmp_threshold
with every event 0.25 us earlier (a shorter auto-zero before AZ opens),
30 samples at typical: the same thresholds to the last digit, 3.5 % less
CPU. What this issue adds: seven calibration rows in column_job (about
1.8 times its CPU), three more rows in model_ref, the 27 C noise run and
the model fault, which reruns model_check at five corners.
The CI run of 87e5216 (`.ci/run` on a clean clone, empty HOME, before
AZ's release moved to count 28): 56.7 minutes on 8 cores and 242.2
CPU-minutes, with the helpers' one-bench runs sharing the machine; rows
32 minutes (column_job 12 to 13.5 minutes a corner, model_fpn and
model_check 6 to 8), faults 22 (model_tau_swapped's five model_check
runs). The CPU is over both 120 and 150 after three recorded attempts and
stays on signoff/pending. What is left to try: a cheaper home for the
model fault (a row on the model alone, with the transistor rows of
model_ref at one corner), and column_job's calibration rows in a bench of
their own with one wake-up and no adaptive rows.
