# Sakavel review table

The findings R1 to R13 of the plan's design review (shared design-review
document), each with the test or run that shows its fix and its latest
result. "Latest result" names the run; CI's run is `make test`
(`signoff run signoff/sakavel.toml` and `signoff run signoff/ls.toml`),
whose table build/signoff/sakavel/spec/table.md holds every figure. The
figures below are from the third whole run of 2026-12-22 (the one the README
quotes).

| Finding | Fix in the design | Shown by | Latest result |
|---|---|---|---|
| R1 threshold sigma and the input divider | Cr on the replica X', Cs = Cr = 100 fF, latch pair 2 um2 (cells/cmp.spice) | cmp_threshold, five corners x 30 samples (row threshold) | met: 97.2 to 103.7 mV (mean +/- 3 sigma, worst corner fast_hot) |
| R2 OTA stability in its easiest loop | CL (at least 1 pF; 2 pF since the noise attempts) on OUT_A whenever SH is open (cells/cds.spice) | ota_loop: least PM over reset, hold, amplify at gain 1 (row ota_pm); gain 8 apart (row pm_g8) | met: 71.8 deg (low_bias); gain 8 91.3 deg |
| R3 noise excess factor and double counting | CL raises the reset-phase load; white noise frozen once a phase, flicker CDS-weighted | cds_noise prints each term beside the total (row noise_g8, 85 C) | met: 127.4 to 145.1 uV (an estimate); the reset term, 117 to 134 uV, is over the plan's 90 uV budget (design notes) |
| R4 REF never switched off | REF off at count 60, break-before-make changeover to VTH (rtl/seq.sv, cells/cmp.spice) | column_job, eight rows in one transient (row job_bits); the seq_bench assertion that REF is low whenever AZ is high | column_job met: 0 bit errors at every corner; the seq_bench assertion not run: seq_bench is not built (pending) |
| R5 decision sampled early; late decision kept the last row's bit | AZ clears the SR latch to gain 1; LAT at 55, flops at 57 and 58 (rtl/seq.sv, cells/cmp.spice) | cmp_threshold prints dec_ns (row dec_time); column_job runs a 1.0 V row after gain-8 rows | met: DEC 1.7 ns after LAT at worst (high_vdsat; 0.97 ns at low_bias); the 1.0 V row took gain 1 at every corner |
| R6 booster bias had no way in | ota and cds carry IB, IB_BN and IB_BP; the bias sinks each | ota_loop gain_db (row ota_gain, every corner); column_job | met: 117.4 dB at worst (fast_hot) |
| R7 bandwidth against current | gm >= 130 uS, crossover >= 1.6 MHz; slew for 1.05 V | cds_settle, hold cap from both ends of the range (row settle_g8) | met on the schematic: 0.42 to 0.58 us; the extracted core comes with the layout (pending) |
| R8 shifters at low VDDL against high VDDA | sized NMOS pull-downs (cells/ls.spice) | signoff/ls.toml: ls_delay at {sf, 3.6 V, 1.08 V, -20 C} and {fs, 3.0 V, 1.32 V, 85 C} | met: delay 1.62 ns, skew 0.43 ns; SIGNOFF PASS |
| R9 requests lost at PD and reset | PD and ROW_START synchronous; every ROW_START served or one MISS (rtl/seq.sv) | column_wake with ROW_START in the clock PD falls (row wake); seq_bench cases | column_wake met: 8.05 us at every corner, the request served; the seq_bench cases (PD fall -1, 0, +1, +2; PD rising with a request pending; ROW_START at 103 and 104; RST_N in each phase) are not run yet: seq_bench is not built (pending) |
| R10 corners missed the bias extremes | five locked corners with low_bias and high_vdsat | every binding row at the five corners | every built binding row met at the five corners (README) |
| R11 no row reached the signal ends | column_job drops 1.3 V, 0, 95, 110 mV, 1.0 V, 20, 50, 500 mV; hold cap from the far end | column_job (rows job_g8, job_g1, job_bits, job_err), cds_settle, column_wake | met: gain 8 8.006 to 8.013, gain 1 0.9996 to 1.0012, no bit error, worst row error 1.34 mV |
| R12 the pixel could not give the planned VR | bench pixel resets FD hard to 2.5 V, RST and TX at 3.6 V (benches/pixel.spice) | column_job's 1.0 V and 1.3 V rows at slow_cold and high_vdsat | met: both rows ran and took gain 1 at those corners (VR 1.47 and 1.50 V there) |
| R13 phases at a fixed 3.3 V | every bench drives 3.3 V phases and supplies from {vdd}, 1.2 V ones from {vddl}; only the pixel's own sources are fixed ({V + 0}) | each deck | every source line of every deck under benches/ searched for a fixed value: supplies and 3.3 V phases are {vdd}, 1.2 V ones {vddl}; the fixed ones are the pixel's VPIX, VRST, SEL and row driver ({V + 0}) and signal levels (VCM, VTH, column and input levels, the OTA bench's level shifts) |

Second review of the plan (three cases): doc/design_review.rst.
