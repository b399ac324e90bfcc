* Switched-capacitor CDS stage
.subckt cds VDDA VSS COL VCM OUT_A P1 P1B P2 P2B G1 G1B SH SHB IB IB_BN IB_BP PD PDB VTST TST TSTB

* OTA: INP on VCM, SUM inverting
XOTA VDDA VSS VCM SUM OUT_A IB IB_BN IB_BP PD PDB ota

* array: top plates on SUM, Cf's far plate on OUT_A
XCAP SUM CIN OUT_A C7B VSS caparray

* P1: NMOS only, 2.4 V of overdrive at VCM
XMP1  OUT_A P1  SUM   VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 $ ~5 kohm: tau 10 ns on 1.9 pF, ~1 fC into SUM
XMP1D SUM   P1B SUM   VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 $ half-size dummy
XMP1E OUT_A P1B OUT_A VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 $ half-size dummy

* P2: transmission gate, column 0.3 to 1.7 V
XMP2N COL P2  CIN VSS  sg13_hv_nmos w=1u l=0.45u ng=1 $ under 4 kohm: tau ~3 ns on Cin's 0.8 pF; the 2 pF column is slower
XMP2P COL P2B CIN VDDA sg13_hv_pmos w=2u l=0.45u ng=1

* TST: transmission gate, VTST to COL for a calibration row. The bank turns
* the column load off then, so it carries no DC current and its resistance,
* which moves 15 to 20 % over 1.1 to 1.6 V, cannot bend the known input (R30)
XMTN COL TST  VTST VSS  sg13_hv_nmos w=1u l=0.45u ng=1 $ as P2: under 4 kohm, COL and Cin (2.8 pF) in ~11 ns
XMTP COL TSTB VTST VDDA sg13_hv_pmos w=2u l=0.45u ng=1

* G1: transmission gate, C7's far plate to OUT_A (0.9 to 2.0 V)
* dummies on C7B only (16 mV at OUT_A without). Each turns on after its main
* device is off; the shifter's rising output leads, so the NMOS one takes G1D
XMG1N  C7B G1  OUT_A VSS  sg13_hv_nmos w=1u l=0.45u ng=1 $ as P2: 0.7 pF settles in 3 ns
XMG1P  C7B G1B OUT_A VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XMG1IP G1D G1  VDDA  VDDA sg13_hv_pmos w=0.6u l=0.45u ng=1 $ G1D = not G1
XMG1IN G1D G1  VSS   VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
XMG1DN C7B G1D C7B   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 $ half-size dummy
XMG1DP C7B G1  C7B   VDDA sg13_hv_pmos w=1u l=0.45u ng=1 $ half-size dummy

* CL interlock (R17): CL closes once both S/H gates are off, an RC delay
* later; on SHB alone, a 5 ns shifter skew shares the hold cap with CL
XMI1P SHX SHB VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u ng=1
XMI1N SHX SHB VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
* NOR2, series PMOS twice as wide
XMF1P NORF SH  VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1
XMF2P CLF  SHX NORF VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1
XMF1N CLF  SH  VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
XMF2N CLF  SHX VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
* delay: RC 8.2 ns typical, 6 to 10 over the corners
XRD   CLF  CLR  VSS rppd w=0.5u l=80u b=0 $ 40.8 kohm
XCD   CLR  VSS  cap_cmim w=11.5u l=11.5u $ 200 fF
XMI3P CLRB CLR VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u ng=1
XMI3N CLRB CLR VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
* NOR3: CL's gate rises after the delay, falls at once
XMN1P NOR1 SH   VDDA VDDA sg13_hv_pmos w=1.8u l=0.45u ng=1
XMN2P NOR2 SHX  NOR1 VDDA sg13_hv_pmos w=1.8u l=0.45u ng=1
XMN3P CLN  CLRB NOR2 VDDA sg13_hv_pmos w=1.8u l=0.45u ng=1
XMN1N CLN  SH   VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
XMN2N CLN  SHX  VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
XMN3N CLN  CLRB VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
XMI2P CLP CLN VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u ng=1
XMI2N CLP CLN VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1

* CL: loads every loop while SH is open (R2), band-limits reset noise (R3)
XMCLN OUT_A CLN CLT VSS  sg13_hv_nmos w=1u l=0.45u ng=1 $ 4 kohm x 1.5 pF = 6 ns, far faster than the loop
XMCLP OUT_A CLP CLT VDDA sg13_hv_pmos w=2u l=0.45u ng=1
* 1.5 pF: 2 pF cut reset noise, but OUT_A recovered from VDDA in 1.6 us at ss_cold_hi
XCL CLT VSS cap_cmim w=31.6u l=31.6u $ 1.5 fF/um2 x 999 um2 + 40 aF/um x 126 um

* wires between the blocks, until the slice draws them: an allowance for
* the runs from the switches to the array and the OTA. The OTA's and the
* array's own wiring comes with their extraction; SUM to OUT_A coupling
* (0.1 % of gain a 0.1 fF) is in neither
CWSUM SUM VSS 50f $ allowance: switches, array and OTA input
CWOUT OUT_A VSS 20f $ allowance: OTA output to the switches and CL
.ends cds
