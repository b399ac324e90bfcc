Sakavel review table
====================

This table lists every finding of the design review. R1 to R13 come from the
review of the plan, R14 to R20 from its section Review of the first landing,
and R21 to R24 from its section Review of the remaining plan. After them come
the cases of the second review of the plan (filed as an issue) that held,
then R25 to R29 and the minor items from the section Review of the landings
of the core drawn, the model and the sequencer bench, and R30 and R31 from
its Review of the plan past the specification (R32 and R33 belong to the
next issue's drawing). For
each finding you get the failing case, its severity as judged at a design
review, the fix (or why there is none yet), the bench and row that guard it,
and the latest result with the run that gave it.

How to read the results:

- *Third whole run* means `signoff run signoff/sakavel.toml` of 2026-12-22,
  the run that the README quotes in its section Results, on the schematic.
  That run came before the fixes for R14 to R21 and before any cell was
  drawn.
- A *one-bench run* is `signoff sim CONFIG BENCH --corner C`, and the cell
  names its configuration and corner.
- *CI run of 77594bd* means `.ci/run` on a clean clone of that commit
  (`make test`, five corners, OTA and array extracted). R14 to R21 quote it
  where it measured the row. Where no run is recorded, the cell says
  so.
- *CI run of 1e250fc* means `.ci/run` on a clean clone of that commit,
  with the model, the sequencer bench, the flow and CL at 1.5 pF.
- *CI run of 43a7b7a* means the same on that later commit, with every row
  measured at every corner again (ota_loop's transient start); R2, R4, R9,
  R15, R18 and R22 to R24 quote it.
- *CI run of da8cc3e* means `.ci/run` on a clean clone of that commit,
  with the calibration mode, the model's new rows and the live noise
  events; R25 to R31 and the minor items quote its rows. It was stopped
  during its faults stage; the faults quoted are those of the CI run of
  87e5216.
- You can run the whole table yourself with `make test`. Each run writes every
  row's figure to build/signoff/sakavel/spec/table.md.

Open findings have an entry in the project's pending list, and their cell
gives its key. The second review's case 2 did not hold on these tools: a
threshold bisection by alterparam did not redraw the mismatch. Under signoff,
ngspice 45 kept the same draw for a sample through reset and through
alterparam with reset: the stored offset stayed 1473.3247 uV both ways. The
bench changes its step with alter and no reset anyway. Row thr_redraw
(cmp_threshold, at most 1 uV, 30 samples) guards it, and it read 0 in every
sample (design notes, section Blocks built by helpers).

.. list-table::
   :header-rows: 1
   :widths: 14 24 7 22 16 17

   * - Finding
     - Failing case
     - Severity
     - Fix in the design (or why none)
     - Shown by (bench, row)
     - Latest result (run)
   * - R1 Threshold sigma ignored the input divider
     - With Cs and Cr both on X, a column step reached X at 0.38. Offsets at X
       therefore counted 2.7 times at the column: the worst case was 125 mV
       against a 120 mV limit (worked through).
     - high
     - Cr on the replica X', Cs = Cr = 100 fF, latch pair at least 2 um2
       (cells/cmp.spice).
     - cmp_threshold, five corners by 30 samples; row threshold.
     - Met: 97.2 to 103.7 mV, mean +/- 3 sigma, worst corner fast_hot (third
       whole run).
   * - R2 OTA stability checked in its easiest loop
     - In the hold window beta is about 0.8 with about 0.2 pF on OUT_A. That
       gives a crossover near 100 MHz and a phase margin of 45 to 50 deg. The
       ringing frozen when G1 opens reaches the gain-8 output seven-fold
       (worked through).
     - high
     - CL on OUT_A whenever SH is open: at least 1 pF; 2 pF for the noise
       attempts, 1.5 pF since the first attempt at ota_recover
       (cells/cds.spice).
     - ota_loop, least PM over reset, hold and amplify: row ota_pm. Gain 8
       apart: row pm_g8.
     - Met: 71.8 deg (low_bias). Gain 8: 91.3 deg (third whole run). With the
       bias cell's currents: see R18. With CL at 1.5 pF, 63.3 deg at worst
       (fast_hot), gain 8 90.6 deg (slow_cold), CI run of 43a7b7a.
   * - R3 Noise excess factor unrealistic, white noise counted twice
     - The excess factor of a folded cascode is about 2.3, not 1.4, so the
       reset term grew to 126 uV and the total to 138 uV. Applying the CDS
       weighting to white noise also doubled it (worked through).
     - high
     - CL raises the reset-phase load. White noise is frozen once per phase;
       only flicker noise gets the CDS weighting.
     - cds_noise prints each term beside the total; row noise_g8 (85 C).
     - Met: 127.4 to 145.1 uV, an estimate (third whole run). The method has
       since changed: see R14.
   * - R4 REF never switched off
     - From the second row on, Cr's far plate sat on VTH through auto-zero, so
       the REF edge stepped nothing. The threshold fell to about 0 mV, and
       every drop of a few mV took gain 1 (worked through).
     - high
     - REF goes off at count 60, with a break-before-make changeover to VTH
       (rtl/seq.sv, cells/cmp.spice).
     - column_job, eight rows in one transient: row job_bits. Also a
       seq_bench assertion that REF is low whenever AZ is high.
     - column_job met: 0 bit errors at every corner (third whole run and
       the CI run of 43a7b7a). The seq_bench assertion held: 0 failed checks
       in Icarus and Verilator (CI run of 43a7b7a).
   * - R5 Decision sampled early; a late decision kept the last row's bit
     - Only 35 ns were left against a 100 ns budget. The SR latch still held
       the last row's gain 8, so a 500 mV row clipped at gain 8 and GAIN said
       8 (worked through).
     - high
     - AZ clears the SR latch to gain 1. LAT at 55, flops at 57 and 58
       (rtl/seq.sv, cells/cmp.spice).
     - cmp_threshold prints dec_ns: row dec_time. column_job runs a 1.0 V
       row after rows that took gain 8.
     - Met: DEC 1.7 ns after LAT at worst (high_vdsat), 0.97 ns at low_bias.
       The 1.0 V row took gain 1 at every corner (third whole run).
   * - R6 Booster bias had no way into the OTA
     - ota and cds had a single IB pin, so the boosters' tails would float
       and the gain fall to 65 to 75 dB (worked through).
     - high
     - ota and cds carry IB, IB_BN and IB_BP, and the bias block sinks each.
     - ota_loop gain_db, least over OUT 0.8 to 2.1 V: row ota_gain. Also
       column_job.
     - Met: 117.4 dB at worst, fast_hot (third whole run).
   * - R7 Bandwidth budget contradicted the current budget
     - A 10 MHz gain-8 loop crossover needs about 0.8 mS, which is over
       100 uA (worked through).
     - medium
     - gm at least 130 uS, loop crossover at least 1.6 MHz, slew for 1.05 V.
     - cds_settle, with the hold cap starting from either end: row
       settle_g8.
     - Met on the schematic: 0.42 to 0.58 us (third whole run). Not yet run
       with the drawn cells (pending key layout).
   * - R8 Shifters never simulated at low VDDL against high VDDA
     - The corners move both supplies together. The worst case, where a
       1.08 V gate must overpower a PMOS at 3.6 V, was never simulated
       (worked through).
     - medium
     - Sized NMOS pull-downs (cells/ls.spice). A configuration of the
       project's own (signoff/ls.toml) covers {sf, 3.6 V, 1.08 V, -20 C} and
       {fs, 3.0 V, 1.32 V, 85 C}.
     - ls_delay in that configuration: rows ls_delay and ls_skew.
     - Met: delay 1.62 ns, skew 0.43 ns, SIGNOFF PASS
       (`signoff run signoff/ls.toml`, 2026-12-22).
   * - R9 Row requests lost at power-down and reset changes
     - A ROW_START in the clock that PD falls, or one pending when PD rose,
       was neither served nor missed (worked through).
     - medium
     - PD and ROW_START are synchronous to CLK. Outside reset, every
       ROW_START is served or answered by exactly one MISS (rtl/seq.sv).
     - column_wake with ROW_START in the clock that PD falls: row wake. Also
       seq_bench cases at PD fall -1, 0, +1 and +2 clocks, PD rising with a
       request pending, ROW_START at 103 and 104, and RST_N in each phase.
     - column_wake met: 8.05 us at every corner, request served (third whole
       run). seq_bench met: 0 failed checks in Icarus and in Verilator, every
       case above included (CI run of 43a7b7a). See also R24.
   * - R10 Corners missed the bias current's extremes
     - A beta multiplier's current scales as 1/(mu Cox R^2). The lowest
       current is therefore at ff with R high and cold, which no corner
       covered (worked through).
     - medium
     - Five locked corners, adding low_bias and high_vdsat.
     - Every binding row at the five corners.
     - Every binding row that is built met at the five corners (third whole
       run). For ota_loop, see R18.
   * - R11 No row reached the ends of the signal range
     - The job rows spanned only 20 to 500 mV. There was no dark row, no drop
       at the threshold, no full scale or over-range, and no hold cap
       starting at the far end.
     - medium
     - column_job drops 1.3 V, 0, 95 mV, 110 mV, 1.0 V, 20 mV, 50 mV and
       500 mV. The hold cap starts from the far end.
     - column_job: rows job_g8, job_g1, job_bits and job_err. Also
       cds_settle and column_wake.
     - Met: gain 8 8.006 to 8.013, gain 1 0.9996 to 1.0012, no bit error,
       worst row error 1.34 mV (third whole run).
   * - R12 The planned pixel could not give the column's reset level
     - A soft reset through an sg13_hv follower gives VR of about 1.1 V at
       slow_cold, so a full-scale drop lands near 0.1 V (worked through).
     - medium
     - The bench pixel resets FD hard to 2.5 V, with RST and TX driven at
       3.6 V (benches/pixel.spice).
     - column_job's 1.0 V and 1.3 V rows at slow_cold and high_vdsat.
     - Met: both rows ran and took gain 1 at those corners, VR 1.47 and
       1.50 V (third whole run).
   * - R13 Benches drove their phases at a fixed 3.3 V
     - At the 3.0 V and 3.6 V corners, fixed 3.3 V phases hide changes in
       switch resistance and injection.
     - low
     - 3.3 V phases and supplies come from {vdd}, 1.2 V ones from {vddl}.
       Only the pixel's own sources are fixed, written {V + 0}.
     - Each deck.
     - The decks of the third whole run were searched line by line. For this
       table, only the source lines of cds_weights, ota_wrong, ota_gain and
       column_pd were read, and they follow the rule. The other decks were
       not searched again.
   * - R14 Noise estimate weights the sampled charges wrongly
     - cds_noise counted the reset level once, with weight 1. By transient,
       a bump at P1's opening reaches the output with weight 0.36 and one at
       P2's with 0.64, and G1's opening (40 to 49 uV) was left out. Counted
       by event, the estimate is 94 to 105 uV, not 127 to 145 uV.
     - medium
     - cds_noise (with cds_noise.py) counts four sampling events with their
       own weights: P1 1/8, P2 7/8, G1 1, SH. Flicker noise is CDS-weighted.
       Row noise_g8 is an estimate from .noise and says so.
     - cds_weights measures each event's weight by a bump timed at its
       opening: row noise_weights (at most 0.05). cds_noise: row noise_g8.
     - fast_hot with the drawn array: 105.7 uV, w_err 0.0026 (one-bench runs
       of cds_noise and cds_weights, signoff/sakavel.toml). The design notes,
       section CDS stage, give 105.4 uV from an earlier run. CI run of 77594bd
       (five corners, extracted core): noise 102.7 uV at worst, w_err
       0.0028 at worst.
   * - R15 Power-down leaves bias gates floating
     - In power-down, the gates inside the OTA, boosters and comparator
       drifted off and the current decayed as about 1/t. At fast_hot it was
       99 nA in the 5 to 8 us window and 3.6 nA after 10 ms. The figure
       depended on how long PD lasted.
     - medium
     - PD pulls every bias gate to its off rail in ota, boost_n, boost_p and
       cmp, and in the bias block. This landing adds pulls on the boosters'
       load-mirror gates (XMQM in cells/boost_n.spice and
       cells/boost_p.spice, and in layout/ota.tcl).
     - column_pd prints ipd_na (5 to 8 us) and ipd_late_na (20 to 23 us):
       row ipd_drift (at most 20 %). column_wake powers down for 24.5 us
       first: row wake.
     - Unmet after three recorded attempts (design notes): 71.7 % at
       slow_cold of a 0.04 nA early current (CI run of 77594bd); 68.7 % at
       slow_cold in the CI run of 43a7b7a. It is on the pending list.
   * - R16 DEC leaves its 1.2 V rails
     - An hv inverter on VDDL, driven with a 3.3 V gate swing, made DEC
       undershoot to -0.44 V and overshoot to 1.60 V. A 1.2 V standard-cell
       input would see a forward-biased junction and 0.4 V of overstress.
     - high
     - The step-down stage QL carries 80 fF, and a minimum pin driver swings
       only to VDDL (cells/cmp.spice). DEC is loaded by the first flop's D
       input in the benches.
     - column_job dec_exc_v, five corners: row dec_rails (at most 0.1 V).
     - DEC within 27 mV of its rails at five corners (column_job runs on
       the schematic or first extraction; design notes,
       section Met in the second issue's work). Row dec_rails: 27 mV at
       worst (CI run of 77594bd, extracted core).
   * - R17 CL interlock is a race of a fraction of a nanosecond
     - CL's gate started to rise while SH's was still 13 to 44 mV above
       ground: only 0.14 to 0.22 ns of margin. CL closing early pulls OUT_A
       by 0.36 to 1.0 V.
     - high
     - The interlock waits for an RC delay after SH's gates are off
       (40.8 kohm rppd and 200 fF; 8.2 ns at typical by design) before CL
       closes (cells/cds.spice).
     - column_job cl_break_ns, five corners: row cl_break (at least 2 ns).
       hold_skew is kept.
     - Met: 5.2 ns at worst, fast_hot (CI run of 77594bd).
   * - R18 OTA loop bench ran every corner at the typical bias
     - ota_loop fed each copy an ideal 2 uA. low_bias (about 1.5 uA from the
       bias cell) and high_vdsat were therefore judged at typical bias, and
       the crossovers at real bias are about 24 % lower.
     - medium
     - ota_loop starts the bias cell and takes its three sink currents,
       through diodes of the consumers' sizes, for every copy at each corner.
     - ota_loop at five corners: rows ota_pm, pm_g8, pm_boost_n, pm_boost_p
       and ota_gain, at low_bias and high_vdsat among them.
     - low_bias: ota_pm 74.3 deg, pm_g8 91.5 deg, boosters 76.4 and
       79.6 deg, 114.9 dB (one-bench run of ota_loop in the helper's OTA
       configuration, schematic). With the drawn OTA (CI run of 77594bd):
       ota_pm 67.3 deg at worst (high_vdsat), gain 114.8 dB (low_bias).
       With CL at 1.5 pF (CI run of 43a7b7a): 63.3 deg at worst
       (fast_hot), gain 114.8 dB (low_bias).
   * - R19 Wrong OTA state recorded as unshown
     - The design notes said recovery from a wrong state was not shown. The
       state seen was in fact the bias cell's zero-current point, and forced
       wrong states left within 0.24 to 0.57 us (runs of the review of the first
       landing).
     - low
     - benches/ota_wrong.spice forces boost_n's output, boost_p's output and
       OUT_A to the rails, then releases each into a reset. The design notes
       now say so.
     - ota_wrong, five corners: row ota_recover (at most 1.5 us, P1's 30
       counts).
     - 0.72 to 1.17 us, worst low_bias, each from OUT_A at VDDA (one-bench
       runs of ota_wrong on the schematic; design notes, section OTA and
       boosters).
   * - R20 Crossings of the specification's ranges not run
     - No block was simulated slow and cold at high supply, fast and hot at
       low supply, or with passives against transistors.
     - medium
     - `make crossings` runs each block's shortest bench (bias_start,
       ls_delay, cmp_az, cmp_threshold, sh_hold, cds_settle, ota_wrong and
       ota_loop) at four crossings, outside CI.
     - The crossings configuration (tests/cases/crossings.toml); its rows
       are collected in build/crossings/summary.txt.
     - Run on 2026-12-22 with the drawn core. 43 rows were met. ota_loop
       found no operating point at two crossings; the rshunt fix mended it,
       and a rerun met both. ota_recover gave 1.60 us at ss_cold_hi with CL
       at 2 pF; with CL at 1.5 pF it gave 1.39 us there (one-bench run on a
       copy), and 0.64 to 1.39 us at all four crossings with 7714917's tree.
       The whole of `make crossings` with 83cf362's tree met all 48 rows:
       ota_pm 61.9 deg at worst (ss_rc_fast), ota_gain 114.1 dB (design
       notes, section Crossings).
   * - R21 Drawing a cell kills the circuit faults in its schematic
     - Once caparray was drawn, cap_c7_on_cf patched a file no bench
       simulates. g8_block stayed 8.10 and the fault was not caught.
     - medium
     - Circuit faults go into files simulated as written. cap_pins_swapped
       swaps Cf and C7 in cells/cds.spice (gain 8 falls to about 1.14,
       worked through). The layout fault caparray_slip patches
       layout/caparray.tcl and rebuilds the GDS.
     - Faults check: cap_pins_swapped caught by spec:g8_block
       (signoff/sakavel.toml). caparray_slip caught by lvs
       (signoff/caparray.toml).
     - No faults figure in the design notes. The pending list records
       caparray's own configuration as passing, faults check included,
       without naming the run. CI run of 77594bd: faults 2 of 2 caught in
       signoff/sakavel.toml, and 1 of 1 in signoff/caparray.toml. CI run of
       9f9e264: 4 of 4 in signoff/sakavel.toml (with wire_load_on_sum and
       seq_second_miss_lost), 1 of 1 in signoff/caparray.toml.
   * - R22 model_g8 double counts the offset or cannot fail
     - Taking G = 8.10 from cds_settle and adding the zero-input offset again
       counts the offset twice: 5 to 6.5 mV of error at 50 mV against 2 mV.
       Fitting on the reference's own runs leaves at most 0.1 mV, so the row
       cannot fail (worked through).
     - medium
     - model/check.py fits the model at each corner from block runs at 25
       and 100 mV (gain 8) and 200 and 800 mV (gain 1): the column with the
       bench pixel and ideal 1.2 V phases through the real shifters, no
       sequencer (benches/model_blocks.spice), and the threshold from
       cmp_threshold. The reference is a whole-column transient with the
       sequencer, a dark row and a 50 mV row (benches/model_ref.spice); the
       model runs on the reference's own VR and VS. Project rows hold the
       fitted gains within 1 % of 8 and 1 and the threshold within 95 to
       105 mV. Fault wire_load_on_sum (OUT_A's wire load across Cf in
       cells/cds.spice) is aimed at model_gain8.
     - model_check: rows model_g8, model_gain8, model_gain1, model_thr, five
       corners; fault wire_load_on_sum.
     - Met at five corners (CI run of 43a7b7a): model_g8 0.0006 to 0.30 mV
       (worst low_bias); fitted gain 8 within 0.15 to 0.25 %, gain 1 within
       0.02 to 0.10 %, threshold 100.09 to 100.44 mV. Fault
       wire_load_on_sum caught (fitted gain 8 -15.2 % at slow_cold on a
       copy, model_g8 still met at 0.85 mV, as R22 predicts).
   * - R23 FPN figure has no columns in CI and is near zero by construction
     - Benches share no results, and 100 columns take about 43 minutes per
       corner. With exact calibration the residue is about 0.2 uV, while a
       bank sees the calibration's own noise (about 105 uV per frame) and
       e VCM (147 uV) (worked through).
     - low
     - model/fpn.py simulates 16 seeded columns at each corner (cds + sh +
       bias with mismatch, benches/fpn_column.spice), and the model
       (model/fpn_tb.sv) calibrates EG and EO per column and gain from 32
       frames at two known inputs, each frame carrying seeded noise of the
       corner's noise estimate at 85 C, Y taken from VCM.
     - model_fpn: row fpn (stretch), printed with fpn_frames and
       fpn_columns.
     - Met (stretch): 18.7 to 25.6 uV at gain 8 with 32 frames and 16
       columns (CI run of 43a7b7a). At gain 1 the same frames leave 67 to
       74 uV on a noise bound that overstates gain 1 (helper runs; design
       notes, section Fixed-pattern noise).
   * - R24 Sequencer drops a second request during wake-up
     - A ROW_START as PD falls, then a second at wake-up count 20, gives two
       requests, one row and no MISS. PD rising with a pending request and a
       new one gives one MISS for two. The sequencer as it stands still
       merges them (read from rtl/seq.sv).
     - high
     - rtl/seq.sv counts the requests dropped on each clock; MISS is high one
       clock for each, a second one owed to the next clock. Fault
       seq_second_miss_lost (the owed MISS never set) is aimed at seq_bench.
     - seq_bench: these cases, plus a scoreboard requests = rows + MISS
       pulses over 12,000 seeded clocks of random requests.
     - Fixed and met: seq_bench 0 failed checks in Icarus and Verilator
       (CI run of 43a7b7a); 136 failures on the sequencer before the fix.
       Fault seq_second_miss_lost caught (28 failed checks on a copy).
   * - Second review, case 1: CL closed on the edge that opened SH
     - CL closed on SHB, which may lead SH's fall by up to 5 ns. The hold cap
       then shared charge with CL: a 50 mV gain-8 row lost 150 mV (cds_hold
       on a copy with CL on SHB, typical).
     - high
     - A local 3.3 V interlock in cells/cds.spice closes CL only once both
       S/H gates are off. R17 has since added a delay.
     - cds_hold with a 5 ns skew: row hold_skew (at most 1 mV).
       column_job with the real shifters: row job_hold (at most 3 mV).
     - hold_skew met: 0.32 to 0.74 mV over five corners (third whole run).
       job_hold met in that run, as it is not on the pending list; its
       figure is not quoted.
   * - Second review, case 3: no stability check of the booster and
       auto-zero loops
     - The plan broke only the main OTA loop for AC. A booster with little
       margin inside a well-behaved main loop would have passed every row.
     - medium
     - ota_loop prints each booster's own loop margin at OUT 0.8 V and 2.1 V.
       cmp_az prints the preamp's margin in auto-zero.
     - Rows pm_boost_n and pm_boost_p (ota_loop) and pm_az (cmp_az), at least
       60 deg at five corners.
     - Met: 75.0 deg (NMOS input), 77.6 deg (PMOS input), auto-zero
       92.7 deg (third whole run). With the bias cell's currents at
       low_bias: 76.4 and 79.6 deg (see R18).
   * - R25 The noise row passes at slow_cold on a dead OTA
     - At slow_cold (85 C), extracted core, the P2 and G1 events solved to a
       second state with the OTA off (tail at VDDA, OUT_A 0.525 and
       0.331 V): 77.4 uV against 96.5 on the schematic. The deck had no
       operating point at 27 C.
     - high
     - The amplify state is solved once and its nodes become nodesets for
       every event; each event prints OUT_A, SUM and the tail, and
       benches/cds_noise.py refuses an event away from VCM, a tail near
       VDDA or a transient fallback (68fe87e).
     - cds_noise at five corners (row noise_g8, at 85 C) and at typical's
       27 C (row noise_27c).
     - Met: 94.7 to 105.8 uV at 85 C over five corners, slow_cold 95.0 (schematic 96.5); 90.7 uV at 27 C (CI run of da8cc3e). Dead states refused on hand-made copies (design
       notes, R25).
   * - R26 The FPN figure is the calibration's noise
     - Sixteen columns fitted at exactly the calibration inputs of a linear
       model: 24.16 uV at typical with no mismatch at all.
     - high
     - model_fpn calibrates each column through TST at zero and one input a
       gain (F = 32 noisy frames) and corrects that column's transistor rows
       at 0, 40 and 90 mV (gain 8) and 1000 mV (gain 1), inputs the
       calibration never saw; eight columns a corner. It prints the
       noise-free (bow) and calibration-noise terms apart and the figure
       before correction.
     - model_fpn, row fpn (stretch), five corners.
     - Met: 21.1 to 27.7 uV over five corners; at typical 23.0, of it 16.1 from each column's bow and 17.2 from the calibration's noise, 309 uV before correction (CI run of da8cc3e). A held-out level-dependent offset in one column
       moved the typical figure from 23.03 to 34.72 uV (by hand, design
       notes).
   * - R27 model_check compares the model at gain 8 and 50 mV only
     - Gain 1 x 1.05, its offset + 20 mV, its tau x 10, the threshold at 60
       or 140 mV, the gain-8 offset + 1.9 mV and no settling at all passed
       every row.
     - high
     - model_ref's five rows (0, 50, 90, 110, 400 mV) with OUT_A read while
       settling; the model starts from the held sample, clips OUT_A at the
       levels model_blocks drives it to, and takes the decision delay from
       cmp_threshold.
     - model_check: rows model_dark, model_gain1_err, model_bits,
       model_settle at five corners; fault model_tau_swapped aimed at
       model_settle.
     - Met: dark row 0.15 to 0.30 mV, gain-1 rows 0.11 to 0.16 mV, 0 bit errors, settling 0.83 to 12.60 mV (CI run of da8cc3e). Fault model_tau_swapped caught (CI run of 87e5216). Each
       perturbation of the finding failed a row at five corners on the
       stored runs (design notes, Model).
   * - R28 CI asks for more cores than it has
     - model_fpn and model_check ran two or three simulators inside one of
       signoff's job slots; CI used 225 CPU-minutes or more.
     - medium
     - Command benches simulate one at a time; .ci/run prints the run's wall
       and CPU time; the design notes keep a per-bench CPU table.
     - .ci/run's printed CPU and wall time.
     - The CI run of 87e5216: 56.7 minutes and 242.2 CPU-minutes on 8
       cores, other simulations sharing the machine. Over the project's
       budget of 120 and the issue's 150: on signoff/pending
       (ci:cpu_minutes).
   * - R29 The datasheet is not enough to design a bank from
     - No outline, OUT's read window, droop and load, a wrong output range,
       READY as the RTL does not do it, no power-on sequence, supply
       rejection, loads or I/O timing, and no way to run the calibration.
     - medium
     - doc/datasheet.md sections 2 to 7: outline as drawn, pins with their
       loads, power-on, timing diagrams drawn from rtl/seq.sv, I/O timing
       from flow/constraint.sdc, reading OUT, the calibration procedure with
       GMODE, CAL and VTST.
     - column_power (VDDL, VCM, VTH currents), seq_flow (the sequencer's
       power), `make psrr`, sh_hold, the results tables from CI.
     - Written from CI run of da8cc3e; supply rejection from `make psrr` (typical, on the
       tree of edebc50): 73 uV input-referred for a 100 mV step in the
       transfer.
   * - R30 A calibration row through TST measures another input
     - With the column load on, TST drops 15 to 20 mV and bends a 500 mV
       step by about 0.5 % of gain 1.
     - high
     - In a calibration row no pixel is selected and the bank turns the load
       off; VTST's reset level comes from a dark reference pixel; AZ
       releases at count 28 so that its kick on COL has settled through a
       pixel's follower when P2 opens (da8cc3e).
     - column_job's calibration rows: cal_gain8, cal_gain1, cal_offset8,
       cal_offset1, cal_flags, cal_recovery, cal_recovery_step at five
       corners.
     - Met: gains within 0.0019 %, offsets 14.4 to 42.7 uV (gain 8) and -5.7 to 0.1 uV (gain 1), 0 wrong flags, the recovery row within 1.14 uV of the dark row from 2.10 to 2.70 V above it; before the AZ change cal_offset8 read -43 to -180 uV (CI run of 87e5216) (CI run of da8cc3e).
   * - R31 The planned content does not fit CI's CPU
     - model_fpn alone was about 59 CPU-minutes; unseen inputs, calibration
       rows, model rows and a 27 C noise run add more.
     - medium
     - model_fpn trades columns for inputs (eight columns, eight rows, no
       more transient than before); calibration rows share column_job's
       transient; model_blocks runs one transient; the wire-load fault aims
       at a short bench; cds_noise no longer steps its operating points.
     - .ci/run's printed CPU time.
     - Not met: see R28.
   * - Minor items of the third review
     - The co-simulation path is lower-cased; a constant 20 ns decision
       delay in the model; no late DEC in seq_bench; requests in the release
       edges dropped with no MISS; flow/run.sh passed a non-numeric report;
       seq_reset sampled at 32 instants; the wire loads' meaning; column_job
       took VS at count 60.9.
     - low
     - `make build` refuses a path with capitals; the model's TDEC comes
       from cmp_threshold; seq_bench delays DEC by 1 to 140 ns in directed
       cases and its stream; release-edge requests get a MISS; flow/run.sh
       clears its reports and fails on a value that is not a count;
       seq_reset checks every edge after the first release; cds.spice's
       wire loads say what they stand for; VS at count 100.9. The sinks'
       centroid waits for the OTA's redraw (next issue).
     - seq_bench, seq_reset, seq_flow, model_check, column_job.
     - seq_bench 0 failed checks, seq_reset 0 unknown outputs, seq_flow 0
       violations (CI run of da8cc3e). Without the synchroniser (raw DEC) 717 failed
       checks, with a third flop 248 (Icarus, by hand).
   * - R34 Power-on; dark level
     - VDDA up, PD low: no bias. Fast_hot dark row under VCM - 6 mV.
     - medium
     - Datasheet: re-release PD; no bound.
     - column_job row 1; no VDDA-ramp bench.
     - VCM -3.2 mV typical, -4.0 mV fast_hot (CI run, 384f3b3).
