# Sakavel

Sakavel is one column of a CMOS image-sensor readout as a hard macro on IHP
SG13G2: a gain-adaptive correlated-double-sampling amplifier. A comparator
reads the pixel's signal on the column line before it is amplified and picks
gain 8 below about a tenth of full scale, gain 1 above it; the held output is
Vout = G (VR - VS) + Vos and the chosen gain leaves as one bit. Its main
figure is input-referred random noise at gain 8. The analog side is 3.3 V
sg13_hv MOS on 3.0 to 3.6 V, the logic 1.2 V; the macro has a power-down pin
and a defined wake-up.

```
 bench        |                        sakavel (macro)
 pixel: SF,  -+ COL ----+--P2--||Cin 8C||--+ SUM
 FD, 2 pF,    |         |                  +--||Cf 1C||-------------+
 5 uA load    |         |                  +--||C7 7C||--G1---------+
              |         |                  +----P1------------------+
              |         |      VCM --[+ OTA -]----------------------+-- OUT_A --SH--||1 pF||-- OUT
              |         |                                           +--CL--||2 pF|| (closed only
              |         +--||Cs||-- X  --+                             once SH is fully open)
              |  VTH/VSS-REF-||Cr||-- X' +--[preamp]--[latch]--[SR]-- DEC (1.2 V) --+
              |                                                                     v
              |  CLK RST_N PD ROW_START ----> seq (SystemVerilog, 1.2 V) --> P1 P2 G1 AZ REF LAT SH PD
              |                                   |          (each through a 1.2 -> 3.3 V shifter)
              |  PIX_RST PIX_TX <-----------------+--> GAIN VALID READY MISS
              |  bias: beta multiplier (rppd), start-up, PD --> IB_OTA IB_BN IB_BP IB_CMP
```

Blocks (one a file, hand-written SPICE on the kit's devices, the reason for
each size beside the device): `cells/ota.spice` with `boost_n.spice` and
`boost_p.spice` (gain-boosted folded cascode, PMOS input), `caparray.spice`
(16 x 100 fF MIM, common centroid with a dummy ring), `cds.spice` (the CDS
stage and its switches), `cmp.spice` (auto-zeroed latched comparator),
`sh.spice` (sample-and-hold on 1 pF), `bias.spice` (beta multiplier with
start-up and power-down), `ls.spice` (level shifter) and `column.spice` (the
macro's analog side). The sequencer is `rtl/seq.sv`, co-simulated inside
ngspice through d_cosim (`rtl/seq_cosim.sv`). Benches are plain ngspice
decks in `benches/`; `benches/pixel.spice` is the bench pixel.

## Results

Figures from the run `signoff run signoff/sakavel.toml` (as `make test`
runs it), 2026-12-22, on the schematic (no block is drawn yet), over the five
locked corners (typical; slow_cold ss 3.0 V -20 C; fast_hot ff 3.6 V 85 C;
low_bias ff 3.0 V -20 C R high; high_vdsat ss 3.0 V 85 C R low). Its verdict:
SIGNOFF OPEN, every failing item on `signoff/pending` (parts not built yet).
`.ci/run` on a clean clone of the same sources printed the same table
(fixed seeds), in 19 minutes on 8 cores.
"Worst" is the worst over the corners (and samples), at the corner named.

| Row (specification) | Limit | Worst | Where |
|---|---|---|---|
| Gain-decision threshold, mean +/- 3 sigma | 80 to 120 mV | 97.2 to 103.7 mV | fast_hot, 30 samples |
| Gain-8 settling, 0.8 mV of a 0.8 V step, hold cap from either end | <= 2 us | 0.584 us | slow_cold |
| Output offset at gain 8, sigma | <= 4 mV | 1.56 mV | typical, 30 samples |
| Input-referred noise at gain 8, 85 C (an estimate: .noise plus sampled kT/C) | <= 150 uV | 145.1 uV | fast_hot (127.4 to 145.1) |
| Wake-up, PD release to a settled first sample | <= 10 us | 8.05 us | every corner |
| Active current, VDDA | <= 80 uA | 51.7 uA | typical |
| Power-down current, VDDA | <= 200 nA | 102.6 nA | fast_hot |
| OTA phase margin, least of reset, hold, amplify | >= 60 deg | 71.8 deg | low_bias |
| Bias start-up | <= 10 us | 0.45 us | low_bias |
| Whole column: gain at 50 mV (gain 8) | 7.6 to 8.4 | 8.006 to 8.013 | |
| Whole column: gain at 500 mV (gain 1) | 0.95 to 1.05 | 0.9996 to 1.0012 | |
| Whole column: gain-bit errors over the eight rows | 0 | 0 | every corner |
| Sequencer reset test (Icarus) | 0 unknown outputs | 0 | |
| Gain-8 INL (stretch) | <= 0.5 mV | 0.105 mV | low_bias |
| Model against transistors, sequencer bench, flow, FPN | | not built yet | see signoff/pending |

The project's own rows in the same run, among them: gain-8 loop PM 91.3 deg,
booster loop PMs 75.0 deg (NMOS input) and 77.6 deg (PMOS input) at the
worse end of the output range, OTA DC gain 117.4 dB, comparator auto-zero PM
92.7 deg and decision 1.7 ns after LAT, S/H pedestal 0.144 mV and droop
0.091 mV, the held sample against OUT_A with a 5 ns S/H skew 0.74 mV, and the
whole column's worst row error 1.34 mV input-referred (all worst over the
five corners). `signoff run signoff/ls.toml` (same day): the level shifter at
{sf, 3.6 V, VDDL 1.08 V, -20 C} and {fs, 3.0 V, VDDL 1.32 V, 85 C}, delay
1.62 ns (limit 15), skew 0.43 ns (limit 5), SIGNOFF PASS. A run leaves every
row's table in build/signoff/sakavel/spec/table.md.

The main job at typical (`make sim`, column_job), eight rows in one
transient:

| Drop (mV, at the column) | 1258 | 0 | 94.8 | 109.8 | 980 | 20.0 | 49.9 | 497 |
|---|---|---|---|---|---|---|---|---|
| Gain chosen | 1 | 8 | 8 | 1 | 1 | 8 | 8 | 1 |
| Held OUT (V) | 2.158 | 0.911 | 1.671 | 1.010 | 1.881 | 1.071 | 1.311 | 1.398 |
| Error, input-referred (mV) | 0.50 | 0 (reference) | 0.15 | 0.58 | 0.91 | 0.01 | 0.04 | 0.61 |

(from the same whole run's column_job at typical; the 1.3 V over-range row is
left out of the row job_err).

## Use

Tools: ngspice 45 (with d_cosim and Icarus's libvvp), Icarus Verilog,
Verilator, Python 3, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and
**signoff**, the project's sign-off tool, which this project needs and does
not contain. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means every failing item is on the list `signoff/pending`.

Set up and run the main job, the whole column at typical (column, sequencer
and pixel in one transient of eight rows):

    make build
    make sim                 # = signoff sim signoff/sakavel.toml column_job --corner typical

Run the tests (every configuration in `signoff/`, then the pending list):

    make test

`make sim BENCH=cds_settle CORNER=slow_cold` runs one bench at one corner.
`.ci/run` is CI: it installs what it uses and runs `make test`.

## Files

- `signoff/sakavel.limits.toml`: the specification's limits, an equal copy of
  the locked file (never edited here). `signoff/sakavel.toml` includes it and
  lists the leaf cells, benches, the project's own rows and the planted
  faults. `signoff/ls.toml`: the level shifter at the two skewed corners of
  review finding R8. `signoff/pending`: every figure not yet met and every
  part not yet built, with its reason.
- `tests/faults/`: planted faults, each a patch that signoff applies to a copy.
- `docs/design-notes.md`: each design failure met, with cause and fix, and
  each attempt at a missed limit. `doc/design_review.rst`: the review table,
  the findings R1 to R24 and the second review's cases that held, each with
  the run that shows it.
