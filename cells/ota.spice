* Gain-boosted folded-cascode OTA
.subckt ota VDDA VSS INP INN OUT IB IB_BN IB_BP PD PDB
* bias: unit PMOS 2u/2u = 1 uA; small legs, their noise cancels at OUT
XMPB  IB   IB   VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1 m=2   $ IB diode, 2 uA, two units
XMPT  TL   IB   VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1 m=16  $ tail 16 uA: gm of 2 x 8 uA for GBW at 85 C
XMPL1 VBNC IB   VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1       $ leg 0.5 uA, NMOS cascode gate
XMNL1 VBNC VBNC VSS  VSS  sg13_hv_nmos w=0.5u l=18u ng=1    $ long diode: VBNC ~ VA + Vgs(cascode), VA ~ 0.45 V
XMPL2 VBN  IB   VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1       $ leg 1 uA, sink gate: a full unit, so the sinks track the tail
XMNCR VBN  VBNC VAR  VSS  sg13_hv_nmos w=2u l=1u ng=1       $ replica cascode, 1 uA (density of MC1/MC2)
XMNSR VAR  VBN  VSS  VSS  sg13_hv_nmos w=2u l=4u ng=2       $ replica sink, two fingers, 1 uA: its Vds equals the sinks'
XMNL3 VBP2 VBN  VSS  VSS  sg13_hv_nmos w=0.5u l=4u ng=1     $ leg 0.25 uA, PMOS cascode gate
XMPL3 VBP2 VBP2 VDDA VDDA sg13_hv_pmos w=0.5u l=9u ng=1     $ long diode: VBP2 ~ VC - Vsg(cascode), VDDA - VC ~ 0.3 V
* input pair: 45 um2 each for Vos, weak inversion for gm/Id ~ 20
XMI1  A    INP  TL   TL   sg13_hv_pmos w=90u l=0.5u ng=20   $ 8 uA, gm ~ 160 uS; bulk on source
XMI2  B    INN  TL   TL   sg13_hv_pmos w=90u l=0.5u ng=20   $ 8 uA; output side (INN inverting)
* folding sinks, 11.5 uA = 8 pair + 3.5 cascode; 92 um2, Vos weight ~ 0.6;
* no larger: the 1 uA leg charges their gates at start-up
XMN1  A    VBN  VSS  VSS  sg13_hv_nmos w=23u l=4u ng=23     $ left; shared drains: less cap on A
XMN2  B    VBN  VSS  VSS  sg13_hv_nmos w=23u l=4u ng=23     $ output side
* NMOS cascodes, 3.5 uA
XMC1  D    VBNC A    VSS  sg13_hv_nmos w=7u l=1u ng=1       $ left, fixed gate
XMC2  OUT  GB   B    VSS  sg13_hv_nmos w=7u l=1u ng=1       $ output, gate from boost_p
* PMOS cascode mirror load, 3.5 uA
XMP3  C    D    VDDA VDDA sg13_hv_pmos w=6u l=1u ng=1       $ left, gate on D; small: D's pole near 100 MHz
XMP4  CP   D    VDDA VDDA sg13_hv_pmos w=6u l=1u ng=1       $ output side
XMP5  D    VBP2 C    VDDA sg13_hv_pmos w=9u l=0.8u ng=1     $ left cascode, fixed gate
XMP6  OUT  GP   CP   VDDA sg13_hv_pmos w=9u l=0.8u ng=1     $ output cascode, gate from boost_n
* gain boosters
XBP   VDDA VSS IB_BP A B  GB PD PDB boost_p                 $ holds B at A
XBN   VDDA VSS IB_BN C  CP GP PD PDB boost_n                $ holds CP at C
* power-down pulls (R15): minimum, Vgs = 0 in operation
XMQI  IB   PDB  VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1   $ IB to VDDA: every PMOS mirror off
XMQD  D    PDB  VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1   $ mirror gate to VDDA (61 % of the drift)
XMQP  VBP2 PDB  VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1   $ PMOS cascode gate to VDDA
XMQN  VBN  PD   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1   $ sink gates to VSS
XMQC  VBNC PD   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1   $ NMOS cascode gate to VSS
.ends ota
