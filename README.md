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
              |         |                                           +--CL--||1.5pF|| (closed only
              |         +--||Cs||-- X  --+                             once SH is fully open)
              |  VTH/VSS-REF-||Cr||-- X' +--[preamp]--[latch]--[SR]-- DEC (1.2 V) --+
              |                                                                     v
              |  VTST --TST--> COL (calibration rows)
              |  CLK RST_N PD ROW_START GMODE CAL --> seq (SystemVerilog, 1.2 V) --> P1 P2 G1 AZ REF LAT SH PD TST
              |                                   |          (each through a 1.2 -> 3.3 V shifter)
              |  PIX_RST PIX_TX <-----------------+--> GAIN OVR VALID READY MISS
              |  bias: beta multiplier (rppd), start-up, PD --> IB_OTA IB_BN IB_BP IB_CMP
```

Blocks (one a file, hand-written SPICE on the kit's devices, the reason for
each size beside the device): `cells/ota.spice` with `boost_n.spice` and
`boost_p.spice` (gain-boosted folded cascode, PMOS input), `caparray.spice`
(16 x 100 fF MIM, common centroid with a dummy ring), `cds.spice` (the CDS
stage and its switches, with the test gate TST from VTST to COL), `cmp.spice` (auto-zeroed latched comparator),
`sh.spice` (sample-and-hold on 1 pF), `bias.spice` (beta multiplier with
start-up and power-down), `ls.spice` (level shifter) and `column.spice` (the
macro's analog side, nine shifters). The sequencer takes a gain mode
(adaptive, or gain 1 or 8 forced) and a calibration flag with each row
request; a calibration row reads the bank's test line VTST through TST
instead of a pixel. The sequencer is `rtl/seq.sv`, co-simulated inside
ngspice through d_cosim (`rtl/seq_cosim.sv`). Benches are plain ngspice
decks in `benches/`; `benches/pixel.spice` is the bench pixel. The
real-number model of the column is `model/column.sv`; `model/check.py`
fits it at each corner and compares it with the transistors, and
`model/fpn.py` calibrates it over columns simulated with mismatch. The
sequencer's self-checking bench is `tests/rtl/seq_bench.sv`, and
`flow/run.sh` takes the sequencer through the kit's OpenROAD flow.

The datasheet, `doc/datasheet.md`, tells you how to drive the macro, how
to read the gain bit and correct each column, and what it achieves at each
corner.

## Layout

You get the core drawn: the OTA with both boosters and the capacitor array.
Each is a short Magic Tcl script (`layout/ota.tcl`, `layout/caparray.tcl`)
that places the kit's device generators and wires them with the matching the
block needs. `make build` writes build/gds/ota.gds and caparray.gds; nothing
under build/ is committed. Each cell passes its own configuration
(`signoff/ota.toml`, `signoff/caparray.toml`: KLayout DRC, LVS and one row
on the block alone), and `signoff/sakavel.toml` simulates both extractions
in every bench that includes them. The pictures are made by
`$PYTHON_EXE doc/plot_layout.py ota caparray` from the built GDS.

| OTA with both boosters, 243.9 x 157.2 um | Capacitor array, 72.1 x 72.6 um |
|---|---|
| ![OTA layout](doc/ota.png) | ![Capacitor array layout](doc/caparray.png) |

## Results

These figures come from `.ci/run` on a clean clone of commit da8cc3e,
2026-12-23, with an empty HOME; its rows took 29 minutes on 8 cores, and
the run was then stopped during its faults stage, so it gave no faults
verdict and no CPU total. The
whole CI run of 87e5216 just before it (the same benches but for AZ's
release at count 28) took 56.7 minutes and 242.2 CPU-minutes, with other
simulations sharing the machine.
The OTA and the capacitor array are simulated from their extracted layouts;
every other block from its schematic. The run covers the five locked
corners (typical; slow_cold ss 3.0 V -20 C; fast_hot ff 3.6 V 85 C;
low_bias ff 3.0 V -20 C R high; high_vdsat ss 3.0 V 85 C R low). The
verdicts were:
- `signoff/sakavel.toml`: **SIGNOFF OPEN**. The one failing item is
  ipd_drift, on `signoff/pending`: unmet after three recorded attempts.
  Faults: 5 of 5 caught in the CI run of 87e5216 (cap_pins_swapped,
  bias_no_start, wire_load_on_sum, seq_second_miss_lost, model_tau_swapped).
- `signoff/ls.toml`, `signoff/ota.toml`, `signoff/caparray.toml`: SIGNOFF
  PASS. The caparray run caught its layout fault.

The CPU is over the project's budget of 120 and the issue's 150, and on
`signoff/pending` (design notes, section CI).

"Worst" is the worst over the corners and samples, at the corner named.
The datasheet (`doc/datasheet.md`, section 8) has every row at every
corner, and schematic against extracted against model.

| Row (specification) | Limit | Worst | Where | Simulated |
|---|---|---|---|---|
| Gain-decision threshold, mean +/- 3 sigma | 80 to 120 mV | 97.1 to 103.9 mV | fast_hot, 30 samples | schematic |
| Gain-8 settling, 0.8 mV of a 0.8 V step | <= 2 us | 0.659 us | slow_cold | extracted core |
| Output offset at gain 8, sigma | <= 4 mV | 1.43 mV | typical | extracted core |
| Input-referred noise at gain 8, 85 C (an estimate from .noise, each sampling event with its own weight) | <= 150 uV | 105.8 uV | fast_hot | extracted core |
| Wake-up, PD release to a settled first sample | <= 10 us | 8.05 us | typical | extracted core |
| Active current, VDDA | <= 80 uA | 51.9 uA | typical | extracted core |
| Power-down current, VDDA | <= 200 nA | 3.26 nA | fast_hot | extracted core |
| OTA phase margin, least of reset, hold, amplify | >= 60 deg | 63.3 deg | fast_hot | extracted OTA |
| Bias start-up, on PD's release (the only event that starts it) | starts | 0.45 us | low_bias | schematic |
| Whole column: gain at 50 mV (gain 8) | 7.6 to 8.4 | 8.0066 | fast_hot | extracted core |
| Whole column: gain at 500 mV (gain 1) | 0.95 to 1.05 | 1.0008 | fast_hot | extracted core |
| Whole column: gain-bit errors | 0 | 0 | every corner | extracted core |
| Model against transistors at 50 mV, gain 8 | <= 2 mV | 0.273 mV | low_bias | model, extracted core |
| Sequencer bench, failed checks | 0 | 0 | | RTL, Icarus and Verilator |
| Sequencer reset test, unknown outputs | 0 | 0 | | RTL, Icarus |
| Flow: routing and DRC violations | 0 | 0 | | OpenROAD flow |
| Flow: worst slack at the slow corner, 5 % derate | >= 0 ns | 0.332 ns | | OpenROAD flow |
| Flow: worst slack at the fast corner, 5 % derate | >= 0 ns | 0.109 ns | | OpenROAD flow |
| Gain-8 INL (stretch) | <= 0.5 mV | 0.079 mV | low_bias | extracted core |
| Residual FPN after correction at inputs the calibration never saw, gain 8, 32 frames, 8 columns (stretch) | <= 50 uV | 27.7 uV | fast_hot | model calibration on extracted columns |

The same run also judged the project's own rows. These are the worst over
the five corners:

| Row | Limit | Worst |
|---|---|---|
| Gain-8 loop phase margin | >= 60 deg | 90.6 deg (slow_cold) |
| Booster loop phase margins | >= 60 deg | 74.6 deg (NMOS input, fast_hot), 77.1 deg (PMOS input, fast_hot) |
| OTA DC gain | >= 90 dB | 114.8 dB (low_bias) |
| Recovery from a forced wrong state | <= 1.5 us | 1.16 us (low_bias) |
| Largest noise-weight error | <= 0.05 | 0.0028 (low_bias) |
| Gain-8 ratio error of the extracted array | within 0.3 % | 0.057 % (fast_hot) |
| DEC excursion beyond its rails | <= 0.1 V | 0.027 V (slow_cold) |
| Break between SH off and CL on | >= 2 ns | 5.2 ns (fast_hot) |
| Held output against OUT_A | <= 3 mV | 0.87 mV (fast_hot) |
| Worst row error, input-referred | <= 5 mV | 0.71 mV (fast_hot) |
| Noise at gain 8, 27 C (estimate) | <= 150 uV | 90.7 uV (typical) |
| Model's fitted gain 8 against 8 | within 1 % | 0.246 % (fast_hot) |
| Model's fitted gain 1 against 1 | within 1 % | 0.096 % (fast_hot) |
| Model's threshold | 95 to 105 mV | 100.44 mV (fast_hot) |
| Model against transistors: dark row, gain-1 rows, OUT_A while settling | <= 1, 1, 20 mV | 0.300 (fast_hot), 0.155 (fast_hot), 12.60 mV (slow_cold) |
| Model against transistors: gain bits | 0 | 0 |
| Gain through VTST against through the pixel, gain 8 and gain 1 | within 0.05 % | 0.0019 % (high_vdsat), 0.0009 % (fast_hot) |
| Offset through VTST against through the pixel, gain 8 and gain 1 | within 50 uV | 42.7 uV (fast_hot), -5.7 uV (low_bias) |
| Wrong GAIN or OVR flags over fifteen rows | 0 | 0 |
| Row after a clipped forced gain-8 row, against a dark row | within 100 uV | -1.14 uV (slow_cold), from 2.10 V above it at least |
| Power-down current drift | <= 20 % | 69.1 % **unmet** (slow_cold) |

The power-down drift row is unmet after three recorded attempts (see the
design notes) and is on `signoff/pending`. A run leaves every row's table
in build/signoff/sakavel/spec/table.md.

## Use

Tools: ngspice 45 (with d_cosim and Icarus's libvvp), Icarus Verilog,
Verilator, Magic, KLayout, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, Yosys, Python 3, jq, GNU make, the IHP SG13G2 kit under
`$PDK_ROOT`, and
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
`.ci/run` is CI: it installs what it uses, runs `make test` and prints the
whole run's wall time and CPU time (user and system, children included).

Outside CI:

| Command | What it does |
|---|---|
| `make seq-bench` | the sequencer's self-checking bench, in Icarus and Verilator |
| `make flow` | the sequencer through the OpenROAD flow: violations and slack at each corner |
| `make mc` | 100 fixed-seed mismatch samples at typical: gains, offsets and the threshold, into build/mc |
| `make fpn-known` | the bank calibration in the model on a column with a known answer and no noise |
| `make crossings` | each block's shortest bench at the crossings of the ranges |
| `make psrr` | a 100 mV step on VDDA during a gain-8 row's transfer, typical, into build/psrr |
| `make timing` | the datasheet's timing diagrams, drawn from the sequencer in Icarus |
| `make cpu` | each bench alone at its own corners and samples, one job at a time: its CPU minutes, into build/cpu/table.txt |
| `make plots SPEC=... MC=...` | the datasheet's plots from a whole run's spec folder and `make mc` |

## Files

- `signoff/sakavel.limits.toml`: the specification's limits, an equal copy of
  the locked file (never edited here). `signoff/sakavel.toml` includes it and
  lists the leaf cells, benches, the project's own rows and the planted
  faults. `signoff/ls.toml`: the level shifter at the two skewed corners of
  review finding R8. `signoff/ota.toml` and `signoff/caparray.toml`: the
  drawn cells alone. `signoff/pending`: every figure not yet met and every
  part not yet built, with its reason.
- `tests/faults/`: planted faults, each a patch that signoff applies to a copy:
  three in circuits (bias_no_start, cap_pins_swapped, wire_load_on_sum, the
  last two aimed at the stage's gain row), one in the model
  (model_tau_swapped, aimed at model_settle), one in the layout
  (caparray_slip) and one in the logic (seq_second_miss_lost).
- `model/`: the column model, its run with the sequencer, model_check and
  model_fpn. `flow/`: the flow script, its settings and constraints.
- `doc/datasheet.md`: the datasheet. Its plots are made by `doc/plots.py`
  and its results tables by `doc/results.py`, both from a run's output.
- `tests/cases/crossings.toml`: the crossings of the specification's ranges
  (`make crossings`, outside CI); the results are in the design notes.
- `doc/design-notes.md`: each design failure met, with cause and fix, and
  each attempt at a missed limit. `doc/design_review.rst`: the review table,
  the findings R1 to R31 and the second review's cases that held, each with
  the run that shows it.
