* boost_p: gain-boost amplifier for the main OTA's output-side NMOS cascode.
* PMOS-input folded cascode, single-ended, mirror load at the top.
* It senses the cascode's source (folding node, about 0.45 V) on INN and
* drives the cascode's gate on OUT (about 1.27 V); INP is the reference
* (the OTA's other folding node, so both sinks see the same Vds).
* INN is the inverting input: OUT falls when INN rises.
* Bias: IB sinks 2 uA (bias block, IB_BP); everything here is mirrored from
* the PMOS diode on IB, so with no IB current every device is off.
* Current from VDDA: tail 2 + two cascode branches 1 + 1 + bias leg 1 = 5 uA.
* Power-down (PD high, PDB low): the bias gates and OUT go to their off rails.
.subckt boost_p VDDA VSS IB INP INN OUT PD PDB
* --- bias ---
XMPD  IB   IB   VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1   $ IB diode: 2 uA at 0.5 uA/um, L=2u for mirror accuracy
XMPT  T    IB   VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1   $ tail 2 uA, 1:1 copy of the IB diode
XMPL  VNC  IB   VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1   $ bias leg 1 uA (half unit)
XMNLC VNC  VNC  VNS  VSS  sg13_hv_nmos w=4u l=1u ng=1   $ cascode-gate diode, wider than the cascodes so the sinks get ~0.5 V
XMNLS VNS  VNS  VSS  VSS  sg13_hv_nmos w=2u l=2u ng=1   $ sink reference diode, 1 uA
* --- input pair (moderate inversion, gm about 12 uS each) ---
XMP1  F1   INP  T    T    sg13_hv_pmos w=4u l=1u ng=1   $ reference side, 1 uA, bulk on source (no body effect)
XMP2  F2   INN  T    T    sg13_hv_pmos w=4u l=1u ng=1   $ sensing side, 1 uA
* --- folding sinks and cascodes ---
XMN1  F1   VNS  VSS  VSS  sg13_hv_nmos w=2u l=2u ng=1 m=2   $ sink 2 uA = pair 1 + cascode 1, two units of the leg diode
XMN2  F2   VNS  VSS  VSS  sg13_hv_nmos w=2u l=2u ng=1 m=2   $ sink 2 uA
XMN3  N1   VNC  F1   VSS  sg13_hv_nmos w=2u l=1u ng=1   $ cascode 1 uA
XMN4  OUT  VNC  F2   VSS  sg13_hv_nmos w=2u l=1u ng=1   $ cascode 1 uA, output side
* --- load mirror (PMOS: high ro, gain about 65 dB) ---
XMP3  N1   N1   VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1   $ mirror diode 1 uA
XMP4  OUT  N1   VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1   $ mirror output 1 uA
* --- compensation: local-loop crossover 7 to 10 MHz over the corners, above the
*     amplify loops' (2 and 7.5 MHz) so the doublet settles fast, and well below the
*     cascode-source pole (~200 MHz): local PM about 78 deg ---
XCC   OUT  VSS  cap_cmim w=10u l=10u                    $ about 150 fF (input pair gm about 12 uS)
* --- power-down pulls: minimum devices, off in operation ---
XMQI  IB   PDB  VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1   $ IB diode gate to VDDA
XMQM  N1   PDB  VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1   $ load-mirror gate to VDDA (floats otherwise)
XMQC  VNC  PD   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1   $ cascode gate to VSS
XMQS  VNS  PD   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1   $ sink gate to VSS
XMQO  OUT  PD   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1   $ OUT to VSS: the OTA's NMOS cascode off
.ends boost_p
