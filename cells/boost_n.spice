* NMOS-input gain booster
.subckt boost_n VDDA VSS IB INP INN OUT PD PDB
* bias
XMPD  IB   IB   VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1   $ IB diode: 2 uA at 0.5 uA/um
XMPL  VNT  IB   VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1   $ leg 0.5 uA (quarter unit)
XMNL  VNT  VNT  VSS  VSS  sg13_hv_nmos w=1u l=2u ng=1   $ tail reference diode, 0.5 uA
XMNC  VPC  VNT  VSS  VSS  sg13_hv_nmos w=1u l=2u ng=1   $ 0.5 uA to the cascode-gate diode
XMPC  VPC  VPC  VDDA VDDA sg13_hv_pmos w=0.5u l=5u ng=1 $ long diode: VPC ~ VDDA - 1.25 V, folding sources keep ~0.35 V
* input pair, bulk on VSS (source near VDDA - 1.4 V)
XMNT  T    VNT  VSS  VSS  sg13_hv_nmos w=1u l=2u ng=1 m=4   $ tail 2 uA, four units of the leg diode
XMN1  F1   INP  T    VSS  sg13_hv_nmos w=4u l=1u ng=1   $ reference side, 1 uA
XMN2  F2   INN  T    VSS  sg13_hv_nmos w=4u l=1u ng=1   $ sensing side, 1 uA
* folding sources and cascodes
XMP1  F1   IB   VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1   $ 2 uA = pair 1 + cascode 1, copy of the IB diode
XMP2  F2   IB   VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1   $ 2 uA
XMP3  N1   VPC  F1   VDDA sg13_hv_pmos w=2u l=1u ng=1   $ cascode 1 uA
XMP4  OUT  VPC  F2   VDDA sg13_hv_pmos w=2u l=1u ng=1   $ cascode 1 uA, output side
* load mirror
XMN3  N1   N1   VSS  VSS  sg13_hv_nmos w=2u l=2u ng=1   $ diode 1 uA, L=2u for output resistance
XMN4  OUT  N1   VSS  VSS  sg13_hv_nmos w=2u l=2u ng=1   $ output 1 uA
* compensation: above the amplify loops, below the cascode-source pole
XCC   OUT  VDDA cap_cmim w=10u l=10u                    $ ~150 fF to VDDA, which the cascode source follows: 11 to 16 MHz, PM ~ 76 deg
* power-down pulls: minimum, off in operation
XMQI  IB   PDB  VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1   $ IB diode gate to VDDA
XMQC  VPC  PDB  VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1   $ cascode gate to VDDA
XMQO  OUT  PDB  VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1   $ OUT to VDDA: the OTA's PMOS cascode off
XMQT  VNT  PD   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1   $ tail gate to VSS
XMQM  N1   PD   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1   $ load-mirror gate to VSS (floats otherwise)
.ends boost_n
