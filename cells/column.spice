* Column macro
.subckt column VDDA VDDL VSS COL VCM VTH VTST OUT DEC P1L P2L G1L AZL REFL LATL SHL PDL TSTL

* level shifters, one a phase
XLP1  VDDA VDDL VSS P1L  P1  P1B  ls
XLP2  VDDA VDDL VSS P2L  P2  P2B  ls
XLG1  VDDA VDDL VSS G1L  G1  G1B  ls
XLAZ  VDDA VDDL VSS AZL  AZ  AZB  ls
XLREF VDDA VDDL VSS REFL REF REFB ls
XLLAT VDDA VDDL VSS LATL LAT LATB ls
XLSH  VDDA VDDL VSS SHL  SH  SHB  ls
XLPD  VDDA VDDL VSS PDL  PD  PDB  ls
XLTST VDDA VDDL VSS TSTL TST TSTB ls $ one gate pair, far below the 100 fF it is sized for

* bias, a 2 uA sink a block
XBIAS VDDA VSS PD PDB IB_OTA IB_BN IB_BP IB_CMP bias

* CDS stage
XCDS VDDA VSS COL VCM OUT_A P1 P1B P2 P2B G1 G1B SH SHB IB_OTA IB_BN IB_BP PD PDB VTST TST TSTB cds

* gain comparator, DEC at 1.2 V
XCMP VDDA VSS VDDL COL VTH AZ AZB REF REFB LAT LATB IB_CMP DEC PD PDB cmp

* sample-and-hold
XSH VDDA VSS OUT_A OUT SH SHB sh
.ends column
