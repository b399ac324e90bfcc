* column: the Sakavel analog macro -- CDS stage, gain comparator, sample-and-hold,
* bias and the eight 1.2 -> 3.3 V level shifters for the sequencer's phases.
*
*   Analog pins: COL (column line), VCM (0.9 V OTA reference), VTH (100 mV
*   gain-decision reference), OUT (held sample on 1 pF).
*   1.2 V pins: the sequencer's phases P1 P2 G1 AZ REF LAT SH PD in (1 = closed
*   or active; PD = 1 powers down) and the decision DEC out (1 = gain 8).
*   The sequencer itself (rtl/seq.sv) is logic, run beside this in the benches.
*
*   The levels above the leaf cells are included by the benches; this file only
*   wires them.
.subckt column VDDA VDDL VSS COL VCM VTH OUT DEC P1L P2L G1L AZL REFL LATL SHL PDL

* one shifter a phase: OUT follows the 1.2 V phase at 3.3 V, OUTB its complement
XLP1  VDDA VDDL VSS P1L  P1  P1B  ls
XLP2  VDDA VDDL VSS P2L  P2  P2B  ls
XLG1  VDDA VDDL VSS G1L  G1  G1B  ls
XLAZ  VDDA VDDL VSS AZL  AZ  AZB  ls
XLREF VDDA VDDL VSS REFL REF REFB ls
XLLAT VDDA VDDL VSS LATL LAT LATB ls
XLSH  VDDA VDDL VSS SHL  SH  SHB  ls
XLPD  VDDA VDDL VSS PDL  PD  PDB  ls

* bias: beta multiplier, sinks 2 uA into each block's own mirror
XBIAS VDDA VSS PD PDB IB_OTA IB_BN IB_BP IB_CMP bias

* CDS stage (OTA, capacitor array, P1 P2 G1 switches, CL)
XCDS VDDA VSS COL VCM OUT_A P1 P1B P2 P2B G1 G1B SH SHB IB_OTA IB_BN IB_BP PD PDB cds

* gain-decision comparator on the column, decision out at 1.2 V
XCMP VDDA VSS VDDL COL VTH AZ AZB REF REFB LAT LATB IB_CMP DEC PD PDB cmp

* sample-and-hold: OUT_A onto the 1 pF hold cap
XSH VDDA VSS OUT_A OUT SH SHB sh
.ends column
