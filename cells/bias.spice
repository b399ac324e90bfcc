* Beta-multiplier bias
.subckt bias VDDA VSS PD PDB IB_OTA IB_BN IB_BP IB_CMP
* core
XM1  VN VN VSS VSS sg13_hv_nmos w=8u l=4u ng=1 ; W/L 2: moderate inversion at 2 uA; L 4u for output-mirror accuracy
XM2  VP VN NR VSS sg13_hv_nmos w=32u l=4u ng=4 ; K = 4 copies of M1 (4 fingers): (1 - 1/sqrt(K))^2 = 1/4
XRB  NR VSS VSS rppd w=0.5u l=80u b=0 ; 160 squares of 260 ohm, 40.8 kohm with heads: sets 2 uA at typical
XM3  VN VP VDDA VDDA sg13_hv_pmos w=4u l=8u ng=1 ; mirror with M4; long L: M3 sees 2 V more Vds
XM4  VP VP VDDA VDDA sg13_hv_pmos w=4u l=8u ng=1 ; diode of the degenerated branch; W/L 0.5 keeps VP >= 1.6 V at 3.0 V
* output sinks, 1:1 copies of M1
XMO1 IB_OTA VN VSS VSS sg13_hv_nmos w=8u l=4u ng=1 ; 2 uA to the OTA
XMO2 IB_BN  VN VSS VSS sg13_hv_nmos w=8u l=4u ng=1 ; 2 uA to boost_n
XMO3 IB_BP  VN VSS VSS sg13_hv_nmos w=8u l=4u ng=1 ; 2 uA to boost_p
XMO4 IB_CMP VN VSS VSS sg13_hv_nmos w=8u l=4u ng=1 ; 2 uA to the comparator
* start-up, no current once started
XMSS NS PD VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 ; opens the start-up path in power-down
XMSU VN SU NS VDDA sg13_hv_pmos w=0.5u l=4u ng=1 ; injects a few uA into VN while SU is low: W/L 1/8
XMUP SU VP VDDA VDDA sg13_hv_pmos w=4u l=8u ng=1 ; copy of M4: SU high once the core runs
XMPS SU PD VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 ; arms the start-up: SU low in power-down
* power-down
XMPN VN PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; NMOS gates to VSS
XMPP VP PDB VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 ; PMOS gates to VDDA
* wire loads until extracted
CWVN  VN VSS 20f ; wire load
CWVP  VP VSS 20f ; wire load
CWO1  IB_OTA VSS 20f ; wire load
CWO2  IB_BN VSS 20f ; wire load
CWO3  IB_BP VSS 20f ; wire load
CWO4  IB_CMP VSS 20f ; wire load
.ends bias
