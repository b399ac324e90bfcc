* cds: the switched-capacitor CDS stage, Vout = G (VR - VS) + Vos, G = 8 or 1.
*
*   P1  (OUT_A - SUM)  resets the OTA into unity feedback and shorts Cf (and C7
*                      through G1) while Cin samples the reset level VR.
*   P2  (COL - CIN)    Cin's far plate: on the column in reset and transfer,
*                      floating while the comparator decides (counts 31 to 61).
*   G1  (C7 - OUT_A)   closed: feedback Cf + C7 = 8C, gain 1; open: Cf = 1C,
*                      gain 8, and C7's far plate floats keeping its charge.
*   CL  (OUT_A - 2 pF) closed whenever SH is open, so every loop the OTA closes
*                      is loaded (review finding R2) and the reset-phase noise
*                      is band-limited (R3). The plan asks at least 1 pF; 2 pF
*                      takes the gain-8 noise at fast_hot from 150.6 to
*                      145.1 uV (4 pF: 140.5 uV; the rest of the reset term
*                      is Cin's own sampled kT/C).
*
*   CL is closed by a local 3.3 V interlock, not by SHB alone: its gate rises
*   only when SH is low AND SHB is high, i.e. once the S/H gate is fully open,
*   and then only after an RC delay (40.8 kohm rppd, 200 fF MIM), so the
*   break between the S/H gates turning off and CL's turning on is several ns
*   at every corner by design, not a race of gate delays (review finding R17:
*   0.14 to 0.22 ns without the delay). With CL on SHB directly, a shifter
*   skew of up to 5 ns lets both gates conduct at count 101 and the 1 pF hold
*   cap shares charge with CL (with 1 pF of CL, 150 mV of a 1.31 V sample went
*   in 5 ns). CL opens at count 61 without the delay: the OTA is then driving
*   the transfer anyway.
*
*   Ports: phases are 3.3 V pairs from the level shifters (X high = closed).
*   IB, IB_BN, IB_BP are the bias block's 2 uA sinks for the OTA and boosters.
.subckt cds VDDA VSS COL VCM OUT_A P1 P1B P2 P2B G1 G1B SH SHB IB IB_BN IB_BP PD PDB

* the amplifier: non-inverting input on the bank reference VCM, SUM inverting
XOTA VDDA VSS VCM SUM OUT_A IB IB_BN IB_BP PD PDB ota

* the 16-unit array: top plates on SUM, Cf's far plate on OUT_A
XCAP SUM CIN OUT_A C7B VSS caparray

* P1: NMOS only, SUM and OUT_A sit near VCM = 0.9 V, 2.4 V of overdrive.
*   W = 0.6u L = 0.45u: about 5 kohm, tau 10 ns on 1.9 pF, small charge
*   (about 1 fC) into SUM; half-size dummies on both sides gated by P1B take
*   back the channel charge that P1 releases when it opens.
XMP1  OUT_A P1  SUM   VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP1D SUM   P1B SUM   VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP1E OUT_A P1B OUT_A VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* P2: transmission gate, the column swings 0.3 to 1.7 V.
*   N 1u/0.45u and P 2u/0.45u: under 4 kohm over the range, tau about 3 ns
*   with Cin = 0.8 pF; the column line (2 pF) is the slower pole.
XMP2N COL P2  CIN VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XMP2P COL P2B CIN VDDA sg13_hv_pmos w=2u l=0.45u ng=1

* G1: transmission gate, C7's far plate to OUT_A (0.9 to 2.0 V).
*   Same size as P2: 0.7 pF through 4 kohm settles in 3 ns. When G1 opens at
*   count 59 (gain 8) its channel charge splits between OUT_A and C7's
*   floating plate C7B; what lands on C7B passes through C7 onto SUM and moves
*   OUT_A by q/Cf (16 mV at OUT_A, 2 mV input-referred, without dummies).
*   Half-size dummies on C7B take that half back. Each must turn on after its
*   main device turns off, or it draws its charge through G1 from OUT_A: the
*   shifter's rising output leads its falling one, so the NMOS dummy's gate is
*   G1 inverted here (G1D), not G1B (with G1B: 12.9 mV). What is left, 0.3 to
*   0.7 mV at OUT_A over the corners with the drawn array (3.1 to 3.3 mV on its
*   schematic), is the same each row, since OUT_A sits near VCM at count 59: a
*   fixed gain-8 offset that the digital correction removes.
XMG1N  C7B G1  OUT_A VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XMG1P  C7B G1B OUT_A VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XMG1IP G1D G1  VDDA  VDDA sg13_hv_pmos w=0.6u l=0.45u ng=1
XMG1IN G1D G1  VSS   VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
XMG1DN C7B G1D C7B   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XMG1DP C7B G1  C7B   VDDA sg13_hv_pmos w=1u l=0.45u ng=1

* CL interlock: CLF = NOR(SH, not SHB); CLR = CLF through RD and CD;
*   CLN = NOR(SH, not SHB, not CLR); CLP = not CLN.
*   Minimum 3.3 V logic (N 0.3u, P 0.6u, series P 1.2u or 1.8u, L 0.45u).
XMI1P SHX SHB VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u ng=1
XMI1N SHX SHB VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
* NOR2: series PMOS (twice as wide to match the single NMOS pull-down)
XMF1P NORF SH  VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1
XMF2P CLF  SHX NORF VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1
XMF1N CLF  SH  VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
XMF2N CLF  SHX VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
* delay: RC = 8.2 ns at typical (about 6 to 10 over the corners); CLRB falls
*   at mid-supply, 0.5 to 0.9 RC after CLF rises
XRD   CLF  CLR  VSS rppd w=0.5u l=80u b=0
XCD   CLR  VSS  cap_cmim w=11.5u l=11.5u
XMI3P CLRB CLR VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u ng=1
XMI3N CLRB CLR VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
* NOR3: CL's gate rises once SH is low, SHB high and the delay run out, and
*   falls as soon as SH rises or SHB falls
XMN1P NOR1 SH   VDDA VDDA sg13_hv_pmos w=1.8u l=0.45u ng=1
XMN2P NOR2 SHX  NOR1 VDDA sg13_hv_pmos w=1.8u l=0.45u ng=1
XMN3P CLN  CLRB NOR2 VDDA sg13_hv_pmos w=1.8u l=0.45u ng=1
XMN1N CLN  SH   VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
XMN2N CLN  SHX  VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
XMN3N CLN  CLRB VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
XMI2P CLP CLN VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u ng=1
XMI2N CLP CLN VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1

* CL: 2 pF cap_cmim behind a transmission gate on OUT_A.
*   N 1u / P 2u: 4 kohm x 2 pF = 8 ns, far faster than the loop it loads.
*   2 pF: w = l = 36.5 um (1.5 fF/um2 x 1332 um2 + 40 aF/um x 146 um).
XMCLN OUT_A CLN CLT VSS  sg13_hv_nmos w=1u l=0.45u ng=1
XMCLP OUT_A CLP CLT VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XCL CLT VSS cap_cmim w=36.5u l=36.5u

* wire loads until the block is drawn and extracted
CWSUM SUM VSS 50f $ wire load
CWOUT OUT_A VSS 20f $ wire load
.ends cds
