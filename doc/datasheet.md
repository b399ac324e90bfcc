# Sakavel datasheet

Sakavel is one column of a CMOS image sensor readout, delivered as a hard
macro on IHP SG13G2. It is a correlated-double-sampling (CDS) amplifier
whose gain adapts to the signal. Before the signal enters the amplifier, a
comparator reads it on the column line. Below about a tenth of full scale,
the column uses gain 8; above that, gain 1. The held output is

    OUT = VCM + Vos_G + G (VR - VS)

where VR is the pixel's reset level, VS its signal level and G the gain (8 or
1). The gain that was used leaves the macro as one bit, GAIN. You tile
columns into a bank and correct each column's gain and offset digitally, as
described in section 6. The main figure is input-referred random noise at
gain 8.

This page tells you what the macro does, how to drive it, and what it
achieves at each of the five sign-off corners. Every figure names the run
that produced it.

## 1. How it works

```
 COL --+--P2--||Cin 8C||--+ SUM
       |                  +--||Cf 1C||--------------+
       |                  +--||C7 7C||--G1----------+
       |                  +----P1-------------------+
       |      VCM --[+ OTA -]-----------------------+-- OUT_A --SH--||1 pF||-- OUT
       |                                            +--CL--||1.5 pF||
       +--||Cs||-- X  --+
 VTH/VSS-REF-||Cr||-- X'+--[preamp]--[latch]--[SR]-- DEC --> sequencer --> GAIN
```

- **Reset (counts 0 to 30).** P1 closes the OTA in unity feedback and shorts
  Cf and C7. Cin samples the column's reset level VR. At the same time the
  comparator auto-zeroes with Cs on the column and Cr on VTH.
- **Reset sampled (counts 30, 31).** P1 opens, then P2 opens. The charge on
  the summing node SUM is now fixed, and Cin's far plate floats.
- **Transfer and decision (counts 32 to 60).** The row driver pulses PIX_TX
  and the column falls by the signal. REF moves Cr's far plate from VTH to
  VSS, and LAT fires the latch. The comparator thus asks whether the drop is
  below VTH (100 mV). The decision passes through two flops. If it is gain 8,
  G1 opens at count 59, leaving only Cf (1C) as feedback. C7's far plate
  floats and keeps its charge.
- **Amplify (counts 61 to 101).** P2 closes, and the charge 8C (VR - VS)
  moves onto the feedback capacitance: Cf at gain 8, Cf + C7 = 8C at gain 1.
  SH tracks OUT_A for 2 us. During this phase CL (1.5 pF) is open, so that
  OUT_A carries the hold capacitor alone.
- **Hold (count 101).** SH opens and the sample is held on 1 pF. CL then
  closes, at least 2 ns later at every corner, so every loop that the OTA
  closes stays loaded. VALID and GAIN rise.

The OTA is a gain-boosted folded cascode with a PMOS input pair and two
folded-cascode boosters, one with NMOS input and one with PMOS input. Its
DC gain is 114.8 dB at worst over OUT 0.8 to 2.1 V (ota_loop, CI run of
43a7b7a). The capacitor array is 16 units of 100 fF MIM in a
common-centroid grid with a dummy ring. The OTA and the array are drawn and
simulated from their extracted layouts. The bias is a beta multiplier with
an rppd resistor, a start-up circuit and a power-down input. The sequencer
is synthesisable SystemVerilog on the 1.2 V supply. Eight level shifters
carry its phases up to 3.3 V.

## 2. Pins

| Pin | Direction | Level | What it does |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | logic supply; keep it on in power-down |
| VSS | supply | 0 V | the one ground and substrate tie |
| COL | in | 0.3 to 1.7 V | column line: VR about 1.5 to 1.6 V, full-scale drop 1.0 V, over-range to 1.3 V |
| VCM | in | 0.9 V | OTA reference from the bank, shared by all columns |
| VTH | in | 100 mV | gain-decision reference from the bank |
| OUT | out | VCM to VCM + 1.05 V | held sample on 1 pF; read it with a high-impedance bus |
| CLK | in | 1.2 V | 20 MHz clock (one count = 50 ns) |
| RST_N | in | 1.2 V | reset: asserts asynchronously, releases on the second CLK edge after it rises |
| PD | in | 1.2 V, synchronous | 1 = power down |
| ROW_START | in | 1.2 V, synchronous | a one-clock pulse asks for a row |
| GAIN | out | 1.2 V | 1 = the held sample was taken at gain 8 |
| VALID | out | 1.2 V | a sample is held |
| READY | out | 1.2 V | powered, woken and idle |
| MISS | out | 1.2 V | one-clock pulse: a ROW_START was dropped |
| PIX_RST, PIX_TX | out | 1.2 V | reset and transfer requests to the row driver |

## 3. Operating conditions

| Quantity | Range |
|---|---|
| VDDA | 3.0 to 3.6 V |
| VDDL | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Column source | a source follower with a 5 uA load on about 2 pF |
| Output load | the 1 pF hold capacitor is inside; OUT drives only a high-impedance bus |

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

## 4. Row timing

Counts are CLK periods (50 ns) from the edge that accepts ROW_START. A row
takes 104 counts (5.2 us). A ROW_START sampled at count 104 starts the next
row with no gap.

| Count | Edge |
|---|---|
| 0 | P1, P2, G1, AZ on; REF off; PIX_RST on; SH off, CL on |
| 10 | PIX_RST off; the column settles to VR |
| 30 | P1 off, AZ off: VR held on Cin and Cs |
| 31 | P2 off: Cin's far plate floats |
| 32 to 42 | PIX_TX on: the column falls to VS |
| 50 | REF on |
| 55 | LAT on |
| 57, 58 | DEC through two flops |
| 59 | G1 off if gain 8 |
| 60 | LAT off, REF off |
| 61 | P2 on, SH on, CL off: transfer and settling, 2 us |
| 101 | SH off, then CL on: sample held; VALID and GAIN |
| 102 | P1, G1, AZ on (idle auto-zero) |
| 104 | row over; a ROW_START here starts the next row |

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
P1, AZ     ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~________________________________________________________________________~~~~~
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
- during wake-up, it is held and served when wake-up ends, and a second one
  gets a MISS;
- if PD rises while a request is pending, that request gets a MISS;
- during a row, it gets a MISS, except at count 104.

Nothing is missed during reset: a request still pending, or a second MISS
still owed, when RST_N falls is dropped with no row and no MISS. MISS is
high one clock for each dropped request, so two dropped in one clock give
two clocks of MISS.

## 5. Power-down and wake-up

PD = 1 powers the macro down. It turns the bias off and pulls every bias
gate to its off rail. It also closes P1, G1, AZ and CL and opens P2, SH, LAT
and REF. Any row in progress is abandoned with no VALID. The power-down
current is a few nA (section 7). Keep VDDL on: with VDDL on, the level
shifters draw no crowbar current.

Wake-up proceeds as follows:
1. You drop PD. The first CLK edge that samples it low starts a wake-up of
   60 counts (3 us). During those counts the bias starts, with P1, G1 and
   AZ on and P2 and SH off.
2. At the end of wake-up READY rises. If a ROW_START came during wake-up, or
   with the edge that sampled PD low, it is served at once, and its count 0
   is that edge.
3. The first sample is held 3.0 + 5.05 = 8.05 us after PD is sampled low
   (column_wake, 8.05 us at every corner in the CI run of 43a7b7a). This
   holds even if the hold capacitor starts from 0 V after a long
   power-down.

```
PD         ~~~~~~|_____________________________________________
ROW_START  ______|~|____________________________________________
bias       off   | starting (<= 0.45 us, bias_start)  ......
READY      ______________________________________|~~~~~~~~ (idle after rows)
           0     count 0 of wake-up        60 = row count 0      + 101: VALID
```

## 6. Reading the gain bit and correcting

Each held sample comes with GAIN. Take Y from VCM (Y = OUT - VCM). Do not
take it from ground: the bank's VCM error would otherwise enter the
correction as an offset. Then correct it with the column's own pair of
coefficients for the gain used:

    Yc = Y (1 - EG) - EO        EG = dG / G,   EO = the offset coefficient

The input-referred signal is then x = Yc / 8 at GAIN = 1 (gain 8) and
x = Yc at GAIN = 0 (gain 1). The two ranges overlap near the threshold, so
a drop of 95 to 110 mV may come out at either gain. Both give the same x
to within the correction's residue.

To calibrate a column, drive two known inputs x1 and x2 at each gain. Gain 8
needs inputs below the threshold; gain 1 needs inputs above it. Average F
frames of each input, to bring the temporal noise well below the residue
you want: a frame carries 77 to 106 uV at gain 8 and up to 471 uV at gain
1, input-referred (the gain-1 figure is a bound). 32 frames leave 18.7 to
25.6 uV across columns at gain 8 and 66.9 to 74.4 uV at gain 1 (model_fpn,
CI run of 43a7b7a); take 64 or more at gain 1. Then compute, per
gain:

    G_meas = (Y2 - Y1) / (x2 - x1)     EG = (G_meas - G) / G_meas
    Vos    = Y1 - G_meas x1            EO = Vos (1 - EG)

After this correction a column's transfer is exactly G x: Y (1 - EG) is
G_meas x (G / G_meas) + Vos (1 - EG), and EO takes the second term off. If
you take dG over the nominal G instead (EG = G_meas / G - 1), a residue of
G EG^2 x stays, second order. What remains across columns is the
calibration's own noise, divided by the square root of F. model_fpn
(section 7) runs this calibration in the column model over columns
simulated with mismatch; `make fpn-known` checks it with no noise on a
column whose answer is known.

The real-number model `model/column.sv` (module `column`) does all of this
in SystemVerilog for Icarus and Verilator. It takes the sequencer's phases,
settles OUT_A as VCM + Vos_G + G (VR - VS)(1 - exp(-t / tau)), holds at
SH, and gives Yc from the coefficients eg8, eo8, eg1, eo1.

## 7. Results

These are the figures of the CI run of 8244d4c (`.ci/run` on a clean clone, 2026-12-23). `make test` ran `signoff run` on every
configuration in `signoff/`. Each row is the specification's limit unless it
says "project"; the noise is an estimate from .noise that counts each
sampling event with its own weight.

<!-- results: made by doc/results.py; do not edit by hand -->

Every row at every corner: the CI run of 8244d4c (.ci/run on a clean clone, 2026-12-23). The OTA and the capacitor array
are simulated from their extracted layouts; the other blocks from their schematics.

| Row | Limit | Unit | typical | slow_cold | fast_hot | low_bias | high_vdsat |
|---|---|---|---|---|---|---|---|
| Gain-decision threshold, mean +/- 3 sigma (30 samples) | 80 to 120 | mV | 97.4 to 103.1 | 97.6 to 102.6 | 97.1 to 103.9 | 97.4 to 102.9 | 97.6 to 102.6 |
| Gain-8 settling to 0.8 mV of a 0.8 V step | <= 2 | us | 0.591 | 0.659 | 0.483 | 0.620 | 0.632 |
| Gain-8 output offset, sigma (30 samples) | <= 4 | mV | 1.40 |  |  |  |  |
| Input-referred noise at gain 8, 85 C (estimate) | <= 150 | uV | 99.8 | 77.4 | 105.8 | 94.7 | 94.7 |
| Wake-up to a settled first sample | <= 10 | us | 8.05 | 8.05 | 8.05 | 8.05 | 8.05 |
| Active current, VDDA | <= 80 | uA | 51.9 |  |  |  |  |
| Power-down current, VDDA | <= 200 | nA |  |  | 2.99 |  |  |
| OTA phase margin, least loop state | >= 60 | deg | 64.4 | 65.2 | 63.3 | 65.2 | 63.3 |
| Bias start-up | starts | us | 0.37 | 0.39 | 0.29 | 0.45 | 0.37 |
| Whole column, gain at 50 mV | 7.6 to 8.4 | V/V | 8.0101 | 8.0111 | 8.0105 | 8.0149 | 8.0084 |
| Whole column, gain at 500 mV | 0.95 to 1.05 | V/V | 1.0004 | 0.9997 | 1.0009 | 0.9999 | 0.9998 |
| Whole column, gain-bit errors | 0 |  | 0 | 0 | 0 | 0 | 0 |
| Model against transistors at 50 mV | <= 2 | mV | 0.03 | 0.10 | 0.14 | 0.27 | 0.09 |
| Gain-8 INL, 0 to 0.8 V (stretch) | <= 0.5 | mV | 0.051 | 0.034 | 0.063 | 0.079 | 0.028 |
| Residual column FPN after correction (stretch) | <= 50 | uV | 24.2 | 18.7 | 25.6 | 22.9 | 22.9 |
| Worst row error, input-referred (project) | <= 5 | mV | 0.55 | 0.35 | 0.83 | 0.41 | 0.37 |
| Power-down current drift (project) | <= 20 | % | 43.9 | 69.2 | 2.7 | 38.4 | 36.0 |

Schematic against extracted against model, corner by corner. Schematic: `signoff sim signoff/sakavel.toml cds_settle cds_noise model_check --schematic` on the tree of 8244d4c, 2026-12-23 (ota_loop's nodesets name the extracted OTA's nets, so it has no schematic run).
Extracted and model: the CI run of 8244d4c (.ci/run on a clean clone, 2026-12-23). Model figures are the real-number model's, with
the parameters that model_check fitted at that corner.

**typical**

| Figure | Schematic | Extracted | Model |
|---|---|---|---|
| Gain-8 settling, us | 0.519 | 0.591 | 0.704 (7 tau) |
| OTA phase margin, deg |  | 64.4 | |
| Noise at gain 8, 85 C, uV | 101.9 | 99.8 | |
| OUT at a 50 mV row, V | 1.29754 | 1.29798 | 1.29801 |
| Gain 8, V/V | | 8.0101 | 8.0166 |
| Gain 1, V/V | | 1.0004 | 1.0006 |
| Threshold, mV | | | 100.21 |

**slow_cold**

| Figure | Schematic | Extracted | Model |
|---|---|---|---|
| Gain-8 settling, us | 0.588 | 0.659 | 0.787 (7 tau) |
| OTA phase margin, deg |  | 65.2 | |
| Noise at gain 8, 85 C, uV | 96.5 | 77.4 | |
| OUT at a 50 mV row, V | 1.30241 | 1.30194 | 1.30184 |
| Gain 8, V/V | | 8.0111 | 8.0120 |
| Gain 1, V/V | | 0.9997 | 1.0003 |
| Threshold, mV | | | 100.09 |

**fast_hot**

| Figure | Schematic | Extracted | Model |
|---|---|---|---|
| Gain-8 settling, us | 0.417 | 0.483 | 0.627 (7 tau) |
| OTA phase margin, deg |  | 63.3 | |
| Noise at gain 8, 85 C, uV | 108.5 | 105.8 | |
| OUT at a 50 mV row, V | 1.29212 | 1.29352 | 1.29366 |
| Gain 8, V/V | | 8.0105 | 8.0198 |
| Gain 1, V/V | | 1.0009 | 1.0010 |
| Threshold, mV | | | 100.44 |

**low_bias**

| Figure | Schematic | Extracted | Model |
|---|---|---|---|
| Gain-8 settling, us | 0.548 | 0.620 | 0.773 (7 tau) |
| OTA phase margin, deg |  | 65.2 | |
| Noise at gain 8, 85 C, uV | 96.5 | 94.7 | |
| OUT at a 50 mV row, V | 1.30164 | 1.30182 | 1.30155 |
| Gain 8, V/V | | 8.0149 | 8.0130 |
| Gain 1, V/V | | 0.9999 | 1.0005 |
| Threshold, mV | | | 100.15 |

**high_vdsat**

| Figure | Schematic | Extracted | Model |
|---|---|---|---|
| Gain-8 settling, us | 0.565 | 0.632 | 0.769 (7 tau) |
| OTA phase margin, deg |  | 63.3 | |
| Noise at gain 8, 85 C, uV | 96.5 | 94.7 | |
| OUT at a 50 mV row, V | 1.29947 | 1.29931 | 1.29940 |
| Gain 8, V/V | | 8.0084 | 8.0153 |
| Gain 1, V/V | | 0.9998 | 1.0002 |
| Threshold, mV | | | 100.09 |

<!-- end of results -->

Two figures need a word. ota_loop finds its operating point by a
transient from zero wherever its first Newton iteration fails (slow_cold
and fast_hot in that run), and signoff notes that fallback. At slow_cold the point
agrees with the one that gmin stepping found after half an hour (design
notes, section CI). At slow_cold the noise run also converged only through
ngspice's transient fallback (signoff's note); its 77 uV sits well below
the other corners, so take fast_hot's 105.8 uV as the worst case.

The model's settling figure is 7 tau of its fitted time constant; the
transistors' settling also holds the OTA's slew, so the two differ. The
gain-1 time constant is fitted between the 10 % and 1 % bands of a 0.2 V
step, which the gain-1 loop does not cross as a single pole; treat it as a
band fit, not a pole.

Logic, judged once (no analog corner bears on it):

| Row | Limit | Result | Bench |
|---|---|---|---|
| Sequencer bench, failed checks (Icarus and Verilator) | 0 | 0 | seq_bench: R4, R9 and R24 cases, a scoreboard over 12,000 seeded clocks |
| Reset test, unknown outputs (Icarus) | 0 | 0 | seq_reset |
| Flow: routing and DRC violations | 0 | 0 | seq_flow (`flow/run.sh`): detailed routing plus the kit's minimal KLayout deck, density rules off |
| Flow: worst slack, slow corner (1.08 V, 125 C), 5 % derate | >= 0 ns | 0.328 ns | seq_flow, setup and hold |
| Flow: worst slack, fast corner (1.32 V, -40 C), 5 % derate | >= 0 ns | 0.107 ns | seq_flow, setup and hold |

At both corners the worst path is a hold check on an output against its
0 ns minimum budget (flow/constraint.sdc); setup has about 37 ns of slack at
20 MHz. The sequencer takes about 300 cells and 4,200 um2 of cell area
(helper run of `flow/run.sh` before 9f9e264).

### Plots

Made by `doc/plots.py` from the output of the CI run of 43a7b7a (`.ci/run` on a clean clone, 2026-12-23) and of `make mc`
(100 samples at typical, `make mc` of 2026-12-23 on the tree of 43a7b7a). Layout pictures by
`doc/plot_layout.py` from the built GDS.

| | |
|---|---|
| ![Transfer at both gains](transfer.png) | ![Gain-8 settling](settling.png) |
| Transfer at both gains, typical: the whole column's rows (column_job) on the model's lines (model_check). | Gain-8 settling of a 0.8 V step, extracted core, hold cap from either end (cds_settle). |
| ![Noise terms](noise.png) | ![Threshold histogram](threshold.png) |
| Gain-8 noise by sampling event at 85 C, five corners (cds_noise, an estimate from .noise). | Threshold over 30 samples a corner (cmp_threshold) and 100 at typical (make mc). |
| ![Offset and gain spread](spread.png) | |
| Gain-8 offset (cds_offset, 30 samples; make mc, 100) and gain error of both gains (make mc). | |

## 8. Layout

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
