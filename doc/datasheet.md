# Sakavel datasheet

Sakavel is one column of a CMOS image sensor readout, delivered as a hard
macro on IHP SG13G2. It is a correlated-double-sampling (CDS) amplifier
whose gain adapts to the signal. Before the signal enters the amplifier, a
comparator reads it on the column line. Below about a tenth of full scale,
the column uses gain 8; above that, gain 1. The held output is

    OUT = VCM + Vos_G + G (VR - VS)

where VR is the pixel's reset level, VS its signal level and G the gain (8 or
1). The gain that was used leaves the macro as one bit, GAIN. You tile
columns into a bank and correct each column's gain and offset digitally
(section 7). For that calibration you can force either gain and feed a known
input through the macro's test gate instead of a pixel. The main figure is
input-referred random noise at gain 8.

This page tells you what the macro does, how to drive it, and what it
achieves at each of the five sign-off corners. Every figure names the run
that produced it.

## 1. How it works

```
 VTST --TST--+
             |
 COL --------+--P2--||Cin 8C||--+ SUM
       |                        +--||Cf 1C||--------------+
       |                        +--||C7 7C||--G1----------+
       |                        +----P1-------------------+
       |            VCM --[+ OTA -]-----------------------+-- OUT_A --SH--||1 pF||-- OUT
       |                                                  +--CL--||1.5 pF||
       +--||Cs||-- X  --+
 VTH/VSS-REF-||Cr||-- X'+--[preamp]--[latch]--[SR]-- DEC --> sequencer --> GAIN, OVR
```

- **Reset (counts 0 to 30).** P1 closes the OTA in unity feedback and shorts
  Cf and C7. Cin samples the column's reset level VR. At the same time the
  comparator auto-zeroes with Cs on the column and Cr on VTH.
- **Reset sampled (counts 28 to 31).** AZ opens at count 28, and the
  comparator holds the reset level on Cs. Its switches kick the column by
  about 0.5 mV, which the pixel's follower pulls back before P2 opens. P1
  opens at count 30, then P2 at 31. The charge on the summing node SUM is
  now fixed, and Cin's far plate floats.
- **Transfer and decision (counts 32 to 60).** The row driver pulses PIX_TX
  and the column falls by the signal. REF moves Cr's far plate from VTH to
  VSS, and LAT fires the latch. The comparator thus asks whether the drop is
  below VTH (100 mV). The decision passes through two flops. If the row
  takes gain 8, G1 opens at count 59, leaving only Cf (1C) as feedback. C7's
  far plate floats and keeps its charge.
- **Amplify (counts 61 to 101).** P2 closes, and the charge 8C (VR - VS)
  moves onto the feedback capacitance: Cf at gain 8, Cf + C7 = 8C at gain 1.
  SH tracks OUT_A for 2 us. During this phase CL (1.5 pF) is open, so that
  OUT_A carries the hold capacitor alone.
- **Hold (count 101).** SH opens and the sample is held on 1 pF. CL then
  closes, at least 2 ns later at every corner, so every loop that the OTA
  closes stays loaded. VALID and GAIN rise, and OVR with them.

The gain mode comes with each ROW_START on GMODE[1:0]. In adaptive mode
(00 or 11) the comparator's decision picks the gain. GMODE 01 forces gain 1
and 10 forces gain 8. The comparator runs in every mode, so at forced gain 8
OVR tells you that the drop was above VTH and the sample may be clipped: at
gain 8 a drop above about 0.15 V takes OUT_A past the OTA's linear range
(2.1 V), and about 0.3 V drives it to VDDA.
CAL = 1 with a ROW_START makes a calibration row. No pixel is reset or
transferred (PIX_RST and PIX_TX stay low), and the test gate TST connects
the bank's test line VTST to COL for the whole row.

The OTA is a gain-boosted folded cascode with a PMOS input pair and two
folded-cascode boosters, one with NMOS input and one with PMOS input. Its
DC gain is 114.8 dB at worst over OUT 0.8 to 2.1 V (ota_loop, CI run of
43a7b7a). The capacitor array is 16 units of 100 fF MIM in a
common-centroid grid with a dummy ring. The OTA and the array are drawn and
simulated from their extracted layouts. The bias is a beta multiplier with
an rppd resistor, a start-up circuit and a power-down input. The sequencer
is synthesisable SystemVerilog on the 1.2 V supply. Nine level shifters
carry its phases and TST up to 3.3 V.

## 2. Outline and pins

**Outline.** As drawn today the macro is not yet one cell and does not yet
tile. Two blocks are drawn: the OTA with both boosters (243.9 x 157.2 um)
and the capacitor array (72.1 x 72.6 um). The comparator, S/H, bias, switches
and level shifters are simulated from their schematics, and the sequencer
has been placed and routed on its own (about 300 cells, 4,200 um2). The OTA
alone spans 49 pixel pitches of a 5 um sensor, so do not floorplan a bank
from these cells. The next release draws every block at the width of a
21 um column slice (two 10.5 um pixels, banks above and below the array):
COL enters at the top edge, OUT, DEC and the digital pins leave at the
bottom edge, and VDDA, VSS, VDDL, VCM, VTH and VTST run across the slice at
fixed heights, so that slices join by abutment.

| Pin | Direction | Level | What it does | Load on the bank |
|---|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply | see section 8 |
| VDDL | supply | 1.08 to 1.32 V | logic supply; keep it on in power-down | see below |
| VSS | supply | 0 V | the one ground and substrate tie | |
| COL | in | 0.3 to 1.7 V | column line: VR about 1.5 to 1.6 V, full-scale drop 1.0 V, over-range to 1.3 V | Cin 0.8 pF through P2 and Cs 0.1 pF, about 0.9 pF while P2 is closed; 0.1 pF while it is open |
| VCM | in | 0.9 V | OTA reference from the bank, shared by all columns | the OTA's input gate: 0.03 nA mean, 8.6 uA peak a column |
| VTH | in | 100 mV | gain-decision reference from the bank | Cr (0.1 pF) switched each row: 0.44 nA mean, 47 uA peak a column |
| VTST | in | 0.3 to 1.7 V | the bank's test line for calibration rows | COL's own load plus the column line's, only in a calibration row (TST closed); none otherwise |
| OUT | out | see section 6 | held sample on 1 pF | |
| CLK | in | 1.2 V | 20 MHz clock (one count = 50 ns) | |
| RST_N | in | 1.2 V | reset: asserts asynchronously, releases on the second CLK edge after it rises | |
| PD | in | 1.2 V, synchronous | 1 = power down | |
| ROW_START | in | 1.2 V, synchronous | a one-clock pulse asks for a row | |
| GMODE[1:0] | in | 1.2 V, sampled with ROW_START | 00 or 11 adaptive; 01 gain 1; 10 gain 8 | |
| CAL | in | 1.2 V, sampled with ROW_START | 1 = a calibration row from VTST | |
| GAIN | out | 1.2 V | 1 = the held sample was taken at gain 8 | |
| OVR | out | 1.2 V | with VALID: a row at forced gain 8 whose decision was not gain 8; the sample may be clipped | |
| VALID | out | 1.2 V | a sample is held | |
| READY | out | 1.2 V | powered, woken and idle | |
| MISS | out | 1.2 V | one-clock pulse: a ROW_START was dropped | |
| PIX_RST, PIX_TX | out | 1.2 V | reset and transfer requests to the row driver | |
| DEC | out | 1.2 V | the comparator's raw decision, for test | a flop input |

The loads on VCM and VTH are from column_power at typical (the CI run of
da8cc3e): the mean current over a row and the largest instantaneous
current, drawn as charge at the switching edges. Size the bank's VCM and VTH
buffers for N columns switching together. COL's capacitance is that of the
schematic's capacitors; the switches' junctions add a few fF.

**VDDL current.** The nine level shifters draw 0.02 uA from VDDL at typical
(column_power). The sequencer's cells draw 53.3 uW at the slow library
corner and 81.3 uW at the fast one at 20 MHz: OpenROAD's power report after
routing, with the flow's default switching activity, so an estimate
(seq_flow). Both from the CI run of da8cc3e.

## 3. Operating conditions

| Quantity | Range |
|---|---|
| VDDA | 3.0 to 3.6 V |
| VDDL | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Column source | a source follower with a 5 uA load on about 2 pF |
| Output load | the 1 pF hold capacitor is inside; see section 6 for what OUT may drive |

Sign-off runs at five corners. They were chosen for the beta-multiplier
bias, whose current follows 1 / (mu Cox R^2) and so moves opposite to the
transistors' speed:

| Corner | Process | VDDA | VDDL | Temperature | Resistors and MIM | Stresses |
|---|---|---|---|---|---|---|
| typical | tt | 3.3 V | 1.2 V | 27 C | typical | |
| slow_cold | ss | 3.0 V | 1.08 V | -20 C | high | lowest gm, highest thresholds |
| fast_hot | ff | 3.6 V | 1.32 V | 85 C | low | leakage, power-down, noise |
| low_bias | ff | 3.0 V | 1.08 V | -20 C | R high | least bias current |
| high_vdsat | ss | 3.0 V | 1.08 V | 85 C | R low | least output headroom |

**Power-on.** The bias starts only when PD is released: its start-up
device is armed by PD alone. Bring VDDA up while RST_N is low or PD is high.
If VDDA falls while PD is low, raise PD and release it again; otherwise the
column stays unbiased. Every bench powers the macro up this way, so it is
the sequence that sign-off covers:
1. Hold RST_N low and PD high, and run CLK. In reset the sequencer holds the
   analog side powered down (its reset state).
2. Bring VDDL and VDDA up. The benches ramp both from 0 V in 0.5 us, VDDL
   no later than VDDA, so that the level shifters' inputs are defined
   before their outputs can switch.
3. Release RST_N. The sequencer leaves reset on the second CLK edge after
   RST_N rises; a ROW_START in those two edges gets a MISS. The third edge
   is the first that can serve a request.
4. Drop PD: wake-up follows (section 5).

The supply rejection of a held sample: a 100 mV step on VDDA during the
transfer (at count 36 of a gain-8 row) moves the sample by 73 uV
input-referred (63 dB), and the next row, at the new VDDA, by -117 uV (59 dB)
(`make psrr`, typical, on the tree of edebc50).

## 4. Row timing

Counts are CLK periods (50 ns) from the edge that accepts ROW_START. A row
takes 104 counts (5.2 us). A ROW_START sampled at count 104 starts the next
row with no gap.

| Count | Edge |
|---|---|
| 0 | P1, P2, G1, AZ on; REF off; PIX_RST on (not in a calibration row); TST on in a calibration row; SH off, CL on |
| 10 | PIX_RST off; the column settles to VR |
| 28 | AZ off: VR held on Cs |
| 30 | P1 off: VR held on Cin |
| 31 | P2 off: Cin's far plate floats |
| 32 to 42 | PIX_TX on (not in a calibration row): the column falls to VS |
| 50 | REF on |
| 55 | LAT on |
| 57, 58 | DEC through two flops: the decision is DEC as it stands at count 57's edge |
| 59 | G1 off if gain 8 |
| 60 | LAT off, REF off |
| 61 | P2 on, SH on, CL off: transfer and settling, 2 us; VALID and OVR fall |
| 101 | SH off, then CL on: sample held; VALID, GAIN and OVR |
| 102 | P1, G1, AZ on (idle auto-zero) |
| 104 | row over; a ROW_START here starts the next row; TST off unless that row is a calibration row |

<!-- timing: made by doc/timing.py; do not edit by hand -->

Drawn by `doc/timing.py` from `rtl/seq.sv` in Icarus: one character a count (50 ns),
from two counts before the row's count 0; each character is the level through the
period after that count's rising edge. ROW_START is shown in the period that the
edge of count 0 samples it in.

An adaptive row that takes gain 8 (DEC 20 ns after LAT):

```
count        0         10        20        30        40        50        60        70        80        90        100    
ROW_START  __~_______________________________________________________________________________________________________~__
PIX_RST    __~~~~~~~~~~_________________________________________________________________________________________________
AZ         ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~__________________________________________________________________________~~~~~
P1         ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~________________________________________________________________________~~~~~
P2         ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~______________________________~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
PIX_TX     __________________________________~~~~~~~~~~_________________________________________________________________
REF        ____________________________________________________~~~~~~~~~~_______________________________________________
LAT        _________________________________________________________~~~~~_______________________________________________
G1         ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~___________________________________________~~~~~
SH         _______________________________________________________________~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~______
VALID      _______________________________________________________________________________________________________~~~~~~
GAIN       _______________________________________________________________________________________________________~~~~~~
READY      ~~___________________________________________________________________________________________________________
```

The next row, a calibration row at GMODE 10 on a drop above VTH (DEC low):

```
count        0         10        20        30        40        50        60        70        80        90        100    
ROW_START  __~__________________________________________________________________________________________________________
PIX_RST    _____________________________________________________________________________________________________________
PIX_TX     _____________________________________________________________________________________________________________
TST        __~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~___
G1         ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~___________________________________________~~~~~
VALID      ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~________________________________________~~~~~~
GAIN       ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
OVR        _______________________________________________________________________________________________________~~~~~~
```

<!-- end of timing -->

**Requests.** Every ROW_START outside reset is either served or answered by
exactly one MISS pulse:
- while PD is high, it gets a MISS;
- during wake-up, it is held, with its GMODE and CAL, and served when
  wake-up ends; a second one gets a MISS;
- if PD rises while a request is pending, that request gets a MISS;
- during a row, it gets a MISS, except at count 104;
- in the two CLK edges after RST_N rises, it gets a MISS.

Nothing is missed while RST_N is low: a request still pending, or a second
MISS still owed, when RST_N falls is dropped with no row and no MISS. MISS
is high one clock for each dropped request, so two dropped in one clock give
two clocks of MISS.

**A late decision.** DEC is asynchronous. The comparator decides 2.0 to 4.3 ns
after LAT (cmp_threshold's dec_ns, the CI run of da8cc3e), well before count 57's edge. A DEC that
comes after that edge is not seen: in adaptive mode the row takes gain 1,
which holds any drop; at forced gain 8 the row raises OVR.

**Digital I/O timing** (flow/constraint.sdc, met after routing at both
library corners with 5 % derate; seq_flow):

| Pins | Budget |
|---|---|
| PD, ROW_START, GMODE[1:0], CAL | change no later than 10 ns after CLK's rising edge at the macro and hold through the next rising edge (10 ns input delay, 0 ns hold) |
| DEC, RST_N | asynchronous; 10 ns of wire from their source, no hold or removal check |
| Every output | valid within 10 ns of CLK's rising edge; changes no earlier than the edge |
| CLK | 50 ns period, 0.2 ns of setup uncertainty |

## 5. Power-down and wake-up

PD = 1 powers the macro down. It turns the bias off and pulls every bias
gate to its off rail. It also closes P1, G1, AZ and CL and opens P2, SH,
LAT, REF and TST. Any row in progress is abandoned with no VALID. The
power-down current is a few nA (section 8). Keep VDDL on: with VDDL on, the
level shifters draw no crowbar current.

Wake-up proceeds as follows:
1. You drop PD. The first CLK edge that samples it low starts a wake-up of
   60 counts (3 us). During those counts the bias starts, with P1, G1 and
   AZ on and P2 and SH off. PD's release is the only event that starts
   the bias (section 3).
2. At the end of wake-up the macro goes idle and READY rises, unless a
   request is waiting. A ROW_START that came during wake-up, or with the
   edge that sampled PD low, is served at once with its own GMODE and CAL:
   its count 0 is the edge that ends wake-up, and READY stays low.
3. The first sample is held 3.0 + 5.05 = 8.05 us after PD is sampled low
   (column_wake, 8.05 us at every corner in the CI run of da8cc3e). This
   holds even if the hold capacitor starts from 0 V after a long
   power-down.

READY is high only while the macro is idle: low in power-down, reset,
wake-up and every row.

## 6. Reading OUT

**Read window.** OUT is the hold capacitor itself (1 pF). Read it while
VALID is high: from count 101 of a row to count 61 of the next row, 3.2 us
when rows run back to back. GAIN and OVR hold over the same window.

**Droop.** The hold switch leaks the sample away by at most 0.09 mV in
10 us, at fast_hot (85 C); under 0.01 mV at the other corners (sh_hold,
CI run of da8cc3e). Over a 3.2 us window that is under 0.03 mV.

**Load.** Until a column select and buffer are designed, anything you
connect to OUT shares the 1 pF. A bus of capacitance Cb that starts at Vb
moves OUT by (Vb - OUT) Cb / (1 pF + Cb):

| Cb | Error for 1 V between OUT and the bus | Input-referred at gain 8 |
|---|---|---|
| 1 fF | 1.0 mV | 0.12 mV |
| 10 fF | 9.9 mV | 1.2 mV |
| 100 fF | 91 mV | 11 mV |

Precharge the bus to VCM and keep Cb to a few fF, or buffer OUT, so that
the error stays below the row errors of section 8. A fixed Cb acts as a
gain error that each column's calibration takes out, as long as the bus
starts from the same level in the calibration rows.

**Output range.** OUT = VCM + Vos_G + G (VR - VS):
- A dark row holds a few mV below VCM. At gain 8, with no mismatch, it
  holds VCM - 3.2 mV at typical with COL's reset level at 1.545 V, and
  VCM - 4.0 mV at fast_hot with it at 1.629 V (column_job, row 1: OUT in
  the CI run of 384f3b3; COL's reset level from one-bench runs of a copy of
  the deck that also prints it, on the tree of d29b185).
  The level moves with temperature, the reset level and mismatch; the
  gain-8 output offset's sigma is 1.43 mV, measured at typical alone
  (section 8). Take Y from VCM as a signed number and leave room below VCM.
- At gain 1 the output is linear past full scale: a 1.13 V drop holds about
  VCM + 1.13 V. Over-range is not clipped at gain 1; the pixel's own range
  bounds it.
- At forced gain 8, a drop above about 0.15 V takes OUT_A past the OTA's
  linear range and about 0.3 V clips it at VDDA; OVR flags every row whose
  drop was above VTH. The hold capacitor is then left at about VDDA, and
  the next row's settling starts from there (section 8, the recovery
  row).

## 7. Calibration and correction

Each held sample comes with GAIN. Take Y from VCM (Y = OUT - VCM). Do not
take it from ground: the bank's VCM error would otherwise enter the
correction as an offset. Then correct it with the column's own pair of
coefficients for the gain used:

    Yc = Y (1 - EG) - EO        EG = dG / G,   EO = the offset coefficient

The input-referred signal is then x = Yc / 8 at GAIN = 1 (gain 8) and
x = Yc at GAIN = 0 (gain 1). The two ranges overlap near the threshold, so
a drop of 95 to 110 mV may come out at either gain. Both give the same x
to within the correction's residue.

**Calibration rows.** Calibrate each column at each gain with a zero input
and one constant input, as the seed paper does:
1. For every calibration row, assert CAL with ROW_START and set GMODE: 10
   for gain 8, 01 for gain 1. Select no pixel row, and turn the column
   load off: TST then carries no DC current, and its resistance, which
   changes 15 to 20 % over the column range, cannot bend the known input.
2. Hold VTST at the pixels' reset level until count 31, then step it
   down by the known input before count 50 and hold it to count 101: zero
   and one input near the top of the gain's range, for example 80 mV at
   gain 8 and 800 mV at gain 1. Take the reset level from a dark reference
   pixel, reset every row: P2's charge at count 31 follows the column's
   level, so a fixed 1.6 V puts up to 0.3 mV of gain-8 offset between the
   calibration and the pixel rows (design notes).
3. Average F frames of each input. A frame carries the temporal noise of
   section 8; F = 32 brings it down by 5.7.
4. Per gain, from the two averages Y1 (input x1 = 0) and Y2 (input x2):

       G_meas = (Y2 - Y1) / (x2 - x1)     EG = (G_meas - G) / G_meas
       Vos    = Y1 - G_meas x1            EO = Vos (1 - EG)

After this correction a column's transfer is exactly G x at the
calibration inputs: Y (1 - EG) is G_meas x (G / G_meas) + Vos (1 - EG), and
EO takes the second term off. If you take dG over the nominal G instead
(EG = G_meas / G - 1), a residue of G EG^2 x stays, second order. Between
and beyond the calibration inputs, each column's own bow remains, with the
calibration's noise divided by the square root of F. model_fpn (section 8)
gives both across columns simulated with mismatch, at inputs other than the
calibration ones; `make fpn-known` checks the arithmetic with no noise on a
column whose answer is known.

The real-number model `model/column.sv` (module `column`) does all of this
in SystemVerilog for Icarus and Verilator. It takes the sequencer's phases,
settles OUT_A as VCM + Vos_G + G (VR - VS)(1 - exp(-t / tau)), holds at
SH, and gives Yc from the coefficients eg8, eo8, eg1, eo1.

## 8. Results

These are the figures of the CI run of da8cc3e (`.ci/run` on a clean clone, 2026-12-23). `make test` ran `signoff run` on every
configuration in `signoff/`. Each row is the specification's limit unless it
says "project"; the noise is an estimate from .noise that counts each
sampling event with its own weight.

<!-- results: made by doc/results.py; do not edit by hand -->

Every row at every corner: the CI run of da8cc3e (.ci/run on a clean clone, 2026-12-23). The OTA and the capacitor array
are simulated from their extracted layouts; the other blocks from their schematics.

| Row | Limit | Unit | typical | slow_cold | fast_hot | low_bias | high_vdsat |
|---|---|---|---|---|---|---|---|
| Gain-decision threshold, mean +/- 3 sigma (30 samples) | 80 to 120 | mV | 97.4 to 103.1 | 97.6 to 102.6 | 97.1 to 103.9 | 97.4 to 102.9 | 97.6 to 102.6 |
| Gain-8 settling to 0.8 mV of a 0.8 V step | <= 2 | us | 0.591 | 0.659 | 0.483 | 0.620 | 0.632 |
| Gain-8 output offset, sigma (30 samples) | <= 4 | mV | 1.43 |  |  |  |  |
| Input-referred noise at gain 8, 85 C (estimate) | <= 150 | uV | 99.8 | 95.0 | 105.8 | 94.7 | 94.7 |
| Wake-up to a settled first sample | <= 10 | us | 8.05 | 8.05 | 8.05 | 8.05 | 8.05 |
| Active current, VDDA | <= 80 | uA | 51.9 |  |  |  |  |
| Power-down current, VDDA | <= 200 | nA |  |  | 3.26 |  |  |
| OTA phase margin, least loop state | >= 60 | deg | 64.4 | 65.2 | 63.3 | 65.2 | 63.3 |
| Bias start-up | starts | us | 0.37 | 0.39 | 0.29 | 0.45 | 0.37 |
| Whole column, gain at 50 mV | 7.6 to 8.4 | V/V | 8.0052 | 8.0037 | 8.0066 | 8.0064 | 8.0043 |
| Whole column, gain at 500 mV | 0.95 to 1.05 | V/V | 1.0004 | 0.9997 | 1.0008 | 0.9999 | 0.9998 |
| Whole column, gain-bit errors | 0 |  | 0 | 0 | 0 | 0 | 0 |
| Model against transistors at 50 mV | <= 2 | mV | 0.04 | 0.10 | 0.15 | 0.27 | 0.10 |
| Gain-8 INL, 0 to 0.8 V (stretch) | <= 0.5 | mV | 0.051 | 0.034 | 0.063 | 0.079 | 0.028 |
| Residual column FPN after correction (stretch) | <= 50 | uV | 23.0 | 26.2 | 27.7 | 23.7 | 21.1 |
| Worst row error, input-referred (project) | <= 5 | mV | 0.54 | 0.35 | 0.71 | 0.41 | 0.33 |
| Power-down current drift (project) | <= 20 | % | 43.1 | 69.1 | 2.4 | 36.9 | 34.4 |
| Input-referred noise at gain 8, 27 C (project, estimate) | <= 150 | uV | 90.7 |  |  |  |  |
| Model against transistors, dark row (project) | <= 1 | mV | 0.276 | 0.148 | 0.300 | 0.181 | 0.218 |
| Model against transistors, gain-1 rows (project) | <= 1 | mV | 0.126 | 0.106 | 0.155 | 0.112 | 0.155 |
| Model against transistors, gain bits (project) | 0 |  | 0 | 0 | 0 | 0 | 0 |
| Model against transistors, OUT_A while settling (project) | <= 20 | mV | 6.24 | 12.60 | 2.24 | 10.63 | 0.83 |
| Gain 8 through VTST against through the pixel (project) | +/- 0.05 | % | -0.0018 | 0.0006 | 0.0016 | 0.0003 | 0.0019 |
| Gain 1 through VTST against through the pixel (project) | +/- 0.05 | % | 0.0002 | 0.0003 | 0.0009 | 0.0007 | 0.0003 |
| Gain-8 offset through VTST against through the pixel (project) | +/- 50 | uV | 26.4 | 14.4 | 42.7 | 22.2 | 15.4 |
| Gain-1 offset through VTST against through the pixel (project) | +/- 50 | uV | -4.1 | -4.5 | -1.9 | -5.7 | 0.1 |
| Wrong GAIN or OVR flags, fifteen rows (project) | 0 |  | 0 | 0 | 0 | 0 | 0 |
| Row after a clipped gain-8 row against a dark row (project) | +/- 100 | uV | 0.25 | -1.14 | 0.12 | -0.06 | 0.14 |
| Clipped row's held output above the recovery row's (project) | >= 1.8 | V | 2.40 | 2.10 | 2.70 | 2.10 | 2.10 |

Schematic against extracted against model, corner by corner. Schematic: `signoff sim signoff/sakavel.toml cds_settle cds_noise model_check --schematic` on the tree of da8cc3e, 2026-12-23 (ota_loop's nodesets name the extracted OTA's nets, so it has no schematic run).
Extracted and model: the CI run of da8cc3e (.ci/run on a clean clone, 2026-12-23). Model figures are the real-number model's, with
the parameters that model_check fitted at that corner.

**typical**

| Figure | Schematic | Extracted | Model |
|---|---|---|---|
| Gain-8 settling, us | 0.519 | 0.591 | 0.702 (7 tau) |
| OTA phase margin, deg |  | 64.4 | |
| Noise at gain 8, 85 C, uV | 101.9 | 99.8 | |
| OUT at a 50 mV row, V | 1.29671 | 1.29719 | 1.29723 |
| Gain 8, V/V | | 8.0052 | 8.0165 |
| Gain 1, V/V | | 1.0004 | 1.0006 |
| Threshold, mV | | | 100.21 |

**slow_cold**

| Figure | Schematic | Extracted | Model |
|---|---|---|---|
| Gain-8 settling, us | 0.588 | 0.659 | 0.786 (7 tau) |
| OTA phase margin, deg |  | 65.2 | |
| Noise at gain 8, 85 C, uV | 96.5 | 95.0 | |
| OUT at a 50 mV row, V | 1.30189 | 1.30144 | 1.30134 |
| Gain 8, V/V | | 8.0037 | 8.0121 |
| Gain 1, V/V | | 0.9997 | 1.0003 |
| Threshold, mV | | | 100.09 |

**fast_hot**

| Figure | Schematic | Extracted | Model |
|---|---|---|---|
| Gain-8 settling, us | 0.417 | 0.483 | 0.626 (7 tau) |
| OTA phase margin, deg |  | 63.3 | |
| Noise at gain 8, 85 C, uV | 108.5 | 105.8 | |
| OUT at a 50 mV row, V | 1.29092 | 1.29237 | 1.29252 |
| Gain 8, V/V | | 8.0066 | 8.0197 |
| Gain 1, V/V | | 1.0008 | 1.0010 |
| Threshold, mV | | | 100.44 |

**low_bias**

| Figure | Schematic | Extracted | Model |
|---|---|---|---|
| Gain-8 settling, us | 0.548 | 0.620 | 0.771 (7 tau) |
| OTA phase margin, deg |  | 65.2 | |
| Noise at gain 8, 85 C, uV | 96.5 | 94.7 | |
| OUT at a 50 mV row, V | 1.30085 | 1.30107 | 1.30079 |
| Gain 8, V/V | | 8.0064 | 8.0130 |
| Gain 1, V/V | | 0.9999 | 1.0005 |
| Threshold, mV | | | 100.15 |

**high_vdsat**

| Figure | Schematic | Extracted | Model |
|---|---|---|---|
| Gain-8 settling, us | 0.565 | 0.632 | 0.767 (7 tau) |
| OTA phase margin, deg |  | 63.3 | |
| Noise at gain 8, 85 C, uV | 96.5 | 94.7 | |
| OUT at a 50 mV row, V | 1.29913 | 1.29899 | 1.29909 |
| Gain 8, V/V | | 8.0043 | 8.0150 |
| Gain 1, V/V | | 0.9998 | 1.0002 |
| Threshold, mV | | | 100.09 |

<!-- end of results -->

One figure needs a word. ota_loop finds its operating point by a
transient from zero wherever its first Newton iteration fails, and signoff
notes that fallback. At slow_cold the point agrees with the one that gmin
stepping found after half an hour (design notes, section CI). The noise
estimate no longer falls back: every sampling event solves from the
amplify state and is checked live (review finding R25).

The model's settling figure is 7 tau of its fitted time constant; the
transistors' settling also holds the OTA's slew, so the two differ. The
gain-1 time constant is fitted between the 10 % and 1 % bands of a 0.2 V
step, which the gain-1 loop does not cross as a single pole; treat it as a
band fit, not a pole.

Logic, judged once (no analog corner bears on it), same run:

| Row | Limit | Result | Bench |
|---|---|---|---|
| Sequencer bench, failed checks (Icarus and Verilator) | 0 | 0 | seq_bench: R4, R9 and R24 cases, every GMODE and CAL, DEC 1 to 140 ns late, a scoreboard over 12,000 seeded clocks |
| Reset test, unknown outputs (Icarus) | 0 | 0 | seq_reset |
| Flow: routing and DRC violations | 0 | 0 | seq_flow (`flow/run.sh`): detailed routing plus the kit's minimal KLayout deck, density rules off |
| Flow: worst slack, slow corner (1.08 V, 125 C), 5 % derate | >= 0 ns | 0.332 ns | seq_flow, setup and hold |
| Flow: worst slack, fast corner (1.32 V, -40 C), 5 % derate | >= 0 ns | 0.109 ns | seq_flow, setup and hold |

At both corners the worst path is a hold check on an output against its
0 ns minimum budget (flow/constraint.sdc); setup has about 37 ns of slack at
20 MHz. The sequencer takes about 300 cells and 4,200 um2 of cell area
(helper run of `flow/run.sh` before 9f9e264).

The fixed-pattern figure (model_fpn, same run) is the spread across eight
columns simulated with mismatch of each column's corrected error at 0, 40
and 90 mV (gain 8) and 1000 mV (gain 1), inputs the calibration (through
TST, F = 32 frames) never saw. At typical, gain 8: 23.03 uV in all, 16.05
uV of it with a noise-free calibration (each column's bow), 17.17 uV from
the calibration's noise, and 309 uV before correction. Gain 1: 107.9 uV
(4.6 noise-free), 2,060 uV before correction, beside the seed paper's
1.7 mV.

### Plots

Made by `doc/plots.py` from the output of the CI run of 43a7b7a (`.ci/run` on a clean clone, 2026-12-23) and of `make mc`
(100 samples at typical, `make mc` of 2026-12-23 on the tree of 43a7b7a). Layout pictures by
`doc/plot_layout.py` from the built GDS.

| | |
|---|---|
| ![Transfer at both gains](transfer.png) | ![Gain-8 settling](settling.png) |
| Transfer at both gains, typical: the whole column's rows (column_job) on the model's lines (model_check). | Gain-8 settling of a 0.8 V step, extracted core, hold cap from either end (cds_settle). |
| ![Noise terms](noise.png) | ![Threshold histogram](threshold.png) |
| Gain-8 noise by sampling event at 85 C, five corners (cds_noise, an estimate from .noise; the run of 43a7b7a, whose slow_cold bars came from a dead operating point, R25). | Threshold over 30 samples a corner (cmp_threshold) and 100 at typical (make mc). |
| ![Offset and gain spread](spread.png) | |
| Gain-8 offset (cds_offset, 30 samples; make mc, 100) and gain error of both gains (make mc). | |

## 9. Layout

The OTA with both boosters and the capacitor array are drawn. Each is a
short Magic Tcl script that places the kit's device generators:
`layout/ota.tcl` interdigitates the input pair with dummies, puts the
mirrors side by side and gives every device a guard ring tied to its bulk;
`layout/caparray.tcl` draws the 16 units in a common-centroid 4 x 4 grid
inside a ring of 20 dummies, Cf beside the centre. `make build` writes
build/gds/ota.gds and build/gds/caparray.gds. Each drawn cell passes its
own configuration (`signoff/ota.toml`, `signoff/caparray.toml`: KLayout
DRC, LVS and one row on the block alone), and every column bench simulates
their extraction. The other blocks are simulated from their schematics.

| OTA with both boosters, 243.9 x 157.2 um | Capacitor array, 72.1 x 72.6 um |
|---|---|
| ![OTA layout](ota.png) | ![Capacitor array layout](caparray.png) |

The sequencer goes through the kit's stock OpenROAD flow (`flow/run.sh`,
slow and fast library corners, 5 % derate): see section 7 for its
violations and slack.
