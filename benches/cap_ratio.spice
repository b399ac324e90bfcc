* cap_ratio: array gain ratios by charge
* gain 8: SUM held at VCM, C7 floating; CIN steps at 0.1 us, CF at 1.1 us
VCM  vcm 0 {0.9 + 0}
VS8  s8 0 {0.9 + 0}
VI8  i8 0 PWL(0 {0.9 + 0} 0.1u {0.9 + 0} 0.11u {1.7 + 0})
VF8  f8 0 PWL(0 {0.9 + 0} 1.1u {0.9 + 0} 1.11u {1.7 + 0})
* for the operating point only
R78  c8 vcm 1T
X8 s8 i8 f8 c8 0 caparray

* gain 1: C7 tied to CF
VS1  s1 0 {0.9 + 0}
VI1  i1 0 PWL(0 {0.9 + 0} 0.1u {0.9 + 0} 0.11u {1.7 + 0})
VF1  f1 0 PWL(0 {0.9 + 0} 1.1u {0.9 + 0} 1.11u {1.7 + 0})
X1 s1 i1 f1 f1 0 caparray

.save i(VS8) i(VS1)

.control
set num_threads=1
tran 1n 2u 0 1n
* each step's charge through the SUM source; 1e30 marks a failed meas
let qi8 = 1e30
let qf8 = 1e30
let qi1 = 1e30
let qf1 = 1e30
meas tran qi8 integ i(VS8) from=0.05u to=1.05u
meas tran qf8 integ i(VS8) from=1.05u to=2u
meas tran qi1 integ i(VS1) from=0.05u to=1.05u
meas tran qf1 integ i(VS1) from=1.05u to=2u
if abs(qi8) gt 1 or abs(qf8) gt 1 or abs(qi1) gt 1 or abs(qf1) gt 1
  echo "Error: a charge measure failed"
  quit 1
end
if abs(qf8) lt 1e-15 or abs(qf1) lt 1e-15
  echo "Error: no charge through the feedback plates"
  quit 1
end
let cin = abs(qi8) / 0.8 * 1e15
let cf = abs(qf8) / 0.8 * 1e15
let g8 = qi8 / qf8
let g8e = 100 * (g8 / 8 - 1)
let g1 = qi1 / qf1
let g1e = 100 * (g1 - 1)
echo "cin_ff = $&cin"
echo "cf_ff = $&cf"
echo "g8_ratio = $&g8"
echo "g8_err_pct = $&g8e"
echo "g1_ratio = $&g1"
echo "g1_err_pct = $&g1e"
.endc
.end
