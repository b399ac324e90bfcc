* 1.2 V to 3.3 V level shifter
.subckt ls VDDA VDDL VSS IN OUT OUTB
* input inverter, VDDL domain
XMPI INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.13u     ; 2x NMOS width, balances the lv inverter edges
XMNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; small: drives only one hv gate
* cross-coupled core, VDDA domain
XMN1 NA IN VSS VSS sg13_hv_nmos w=4u l=0.45u        ; wide, min L: 1.08 V gate must beat the PMOS at 3.6 V
XMN2 NB INB VSS VSS sg13_hv_nmos w=4u l=0.45u       ; same as MN1, symmetric edges
XMP1 NA NB VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u    ; weak cross-coupled load: loses the fight, still pulls up in ns
XMP2 NB NA VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u    ; same as MP1
* output inverters, 100 fF of switch gates each
XMPO OUT NA VDDA VDDA sg13_hv_pmos w=4u l=0.45u     ; ~1 ns edge into 100 fF
XMNO OUT NA VSS VSS sg13_hv_nmos w=2u l=0.45u       ; half the PMOS width: hv NMOS about 2x stronger
XMPB OUTB NB VDDA VDDA sg13_hv_pmos w=4u l=0.45u    ; same as MPO
XMNB OUTB NB VSS VSS sg13_hv_nmos w=2u l=0.45u      ; same as MNO
.ends ls
