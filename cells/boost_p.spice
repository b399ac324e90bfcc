* PMOS-input gain booster
.subckt boost_p VDDA VSS IB INP INN OUT PD PDB
* bias
XMPD  IB   IB   VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1   $ IB diode: 2 uA at 0.5 uA/um, L=2u for mirror accuracy
XMPT  T    IB   VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1   $ tail 2 uA, copy of the IB diode
XMPL  VNC  IB   VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1   $ leg 1 uA (half unit)
XMNLC VNC  VNC  VNS  VSS  sg13_hv_nmos w=4u l=1u ng=1   $ cascode-gate diode, wider than the cascodes: sinks get ~0.5 V
XMNLS VNS  VNS  VSS  VSS  sg13_hv_nmos w=2u l=2u ng=1   $ sink reference diode, 1 uA
* input pair, moderate inversion, gm ~ 12 uS each
XMP1  F1   INP  T    T    sg13_hv_pmos w=4u l=1u ng=1   $ reference side, 1 uA, bulk on source
XMP2  F2   INN  T    T    sg13_hv_pmos w=4u l=1u ng=1   $ sensing side, 1 uA
* folding sinks and cascodes
XMN1  F1   VNS  VSS  VSS  sg13_hv_nmos w=2u l=2u ng=1 m=2   $ 2 uA = pair 1 + cascode 1, two units of the leg diode
XMN2  F2   VNS  VSS  VSS  sg13_hv_nmos w=2u l=2u ng=1 m=2   $ 2 uA
XMN3  N1   VNC  F1   VSS  sg13_hv_nmos w=2u l=1u ng=1   $ cascode 1 uA
XMN4  OUT  VNC  F2   VSS  sg13_hv_nmos w=2u l=1u ng=1   $ cascode 1 uA, output side
* load mirror, PMOS: high ro, gain ~ 65 dB
XMP3  N1   N1   VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1   $ diode 1 uA
XMP4  OUT  N1   VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1   $ output 1 uA
* compensation: above the amplify loops' 2, 7.5 MHz: the doublet settles fast
XCC   OUT  VSS  cap_cmim w=10u l=10u                    $ ~150 fF: 7 to 10 MHz, under the ~200 MHz cascode-source pole; PM ~ 78 deg
* power-down pulls: minimum, off in operation
XMQI  IB   PDB  VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1   $ IB diode gate to VDDA
XMQM  N1   PDB  VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1   $ load-mirror gate to VDDA (floats otherwise)
XMQC  VNC  PD   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1   $ cascode gate to VSS
XMQS  VNS  PD   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1   $ sink gate to VSS
XMQO  OUT  PD   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1   $ OUT to VSS: the OTA's NMOS cascode off
.ends boost_p
