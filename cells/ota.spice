* ota: main OTA of the CDS stage. Gain-boosted folded cascode, PMOS input
* pair, cascode mirror load, single-ended output.
*   INP non-inverting (VCM), INN inverting (SUM), both near 0.9 V.
*   IB, IB_BN, IB_BP each sink 2 uA (bias block). IB feeds the main OTA; IB_BP
*   feeds boost_p (holds the output-side NMOS cascode's source B at the
*   other folding node A); IB_BN feeds boost_n (holds the output-side PMOS
*   cascode's source CP at the mirror diode side's drain C).
*   All currents are mirrored from PMOS diodes on the IB pins: with no IB
*   current every device is off.
* Current from VDDA (typical, IB pins excluded): tail 16 + cascode branches
* 3.5 + 3.5 + bias legs 0.5 + 1 + 0.25 = 24.75 uA; boosters 5 + 5 uA.
* (Bias-leg noise reaches both sinks alike and cancels at the output, so the
* legs run at a fraction of a microamp and the current goes to the cascode
* branches, whose poles set the phase margin. The legs still charge their
* nets within about 0.5 us of the IB currents starting.)
* Power-down (PD high, PDB low): every bias gate goes to its off rail, so no
* node drifts and the supply current settles at once (review finding R15).
* Cells boost_n and boost_p are supplied beside this file (not included).
.subckt ota VDDA VSS INP INN OUT IB IB_BN IB_BP PD PDB
* --- bias (unit PMOS source w=2u l=2u = 1 uA) ---
XMPB  IB   IB   VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1 m=2   $ IB diode, 2 uA, two units
XMPT  TL   IB   VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1 m=16  $ tail 16 uA: gm of 2 x 8 uA for GBW at 85 C, sixteen units
XMPL1 VBNC IB   VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1       $ leg 0.5 uA for the NMOS cascode gate (half unit)
XMNL1 VBNC VBNC VSS  VSS  sg13_hv_nmos w=0.5u l=18u ng=1    $ long NMOS diode: VBNC about VA + Vgs(cascode), VA ~ 0.45 V
XMPL2 VBN  IB   VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1       $ leg 1 uA for the sink gate: a full unit, so the sinks track the tail
XMNCR VBN  VBNC VAR  VSS  sg13_hv_nmos w=2u l=1u ng=1       $ replica cascode at 1 uA (density of MC1/MC2)
XMNSR VAR  VBN  VSS  VSS  sg13_hv_nmos w=2u l=4u ng=2       $ replica sink, two fingers of a sink, 1 uA; low-voltage cascode bias: its Vds equals the sinks'
XMNL3 VBP2 VBN  VSS  VSS  sg13_hv_nmos w=0.5u l=4u ng=1     $ leg 0.25 uA for the PMOS cascode gate (a quarter of the replica sink)
XMPL3 VBP2 VBP2 VDDA VDDA sg13_hv_pmos w=0.5u l=9u ng=1     $ long PMOS diode: VBP2 about VC - Vsg(cascode), VDDA - VC ~ 0.3 V
* --- input pair: W*L = 45 um2 each for Vos; weak inversion for gm/Id ~ 20 ---
XMI1  A    INP  TL   TL   sg13_hv_pmos w=90u l=0.5u ng=20   $ 8 uA, gm about 160 uS; bulk on source
XMI2  B    INN  TL   TL   sg13_hv_pmos w=90u l=0.5u ng=20   $ 8 uA; drains on the output side (INN inverting)
* --- folding sinks: 11.5 uA = 8 pair + 3.5 cascode, 23 fingers (replica: 2), W*L = 92 um2: their
*     mismatch counts at gm_sink/gm_in ~ 0.6 in Vos; their gates (with the replica) are
*     what the 1 uA leg charges at start-up, so they are no larger ---
XMN1  A    VBN  VSS  VSS  sg13_hv_nmos w=23u l=4u ng=23     $ sink, left (fingers share drains: less cap on A)
XMN2  B    VBN  VSS  VSS  sg13_hv_nmos w=23u l=4u ng=23     $ sink, output side
* --- NMOS cascodes, 3.5 uA ---
XMC1  D    VBNC A    VSS  sg13_hv_nmos w=7u l=1u ng=1       $ left cascode, fixed gate
XMC2  OUT  GB   B    VSS  sg13_hv_nmos w=7u l=1u ng=1       $ output cascode, gate driven by boost_p
* --- PMOS cascode mirror load, 3.5 uA ---
XMP3  C    D    VDDA VDDA sg13_hv_pmos w=6u l=1u ng=1       $ mirror, left (low-voltage cascode: gate on D); small: D's pole near 100 MHz
XMP4  CP   D    VDDA VDDA sg13_hv_pmos w=6u l=1u ng=1       $ mirror, output side
XMP5  D    VBP2 C    VDDA sg13_hv_pmos w=9u l=0.8u ng=1     $ left cascode, fixed gate
XMP6  OUT  GP   CP   VDDA sg13_hv_pmos w=9u l=0.8u ng=1     $ output cascode, gate driven by boost_n
* --- gain boosters ---
XBP   VDDA VSS IB_BP A B  GB PD PDB boost_p                 $ holds B at A
XBN   VDDA VSS IB_BN C  CP GP PD PDB boost_n                $ holds CP at C
* --- power-down pulls: minimum devices, off (Vgs = 0) in operation ---
XMQI  IB   PDB  VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1   $ IB diode gate to VDDA: every PMOS mirror off
XMQD  D    PDB  VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1   $ mirror gate to VDDA (61 % of the drift)
XMQP  VBP2 PDB  VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1   $ PMOS cascode gate to VDDA
XMQN  VBN  PD   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1   $ sink gates to VSS
XMQC  VBNC PD   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1   $ NMOS cascode gate to VSS
.ends ota
