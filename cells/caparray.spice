* CDS capacitor array
.subckt caparray SUM CIN CF C7 VSS
* unit 100.0 fF: 1.5 fF/um2 x 65.8 um2 + 40 aF/um x 32.4 um
* one instance a unit, so each draws its own mismatch (0.12 %)
* top plate (first pin) on SUM: bottom-plate parasitics load driven nodes
* Cin: 8 units (gain 8 = Cin / Cf)
XCI1 SUM CIN cap_cmim w=8.11u l=8.11u
XCI2 SUM CIN cap_cmim w=8.11u l=8.11u
XCI3 SUM CIN cap_cmim w=8.11u l=8.11u
XCI4 SUM CIN cap_cmim w=8.11u l=8.11u
XCI5 SUM CIN cap_cmim w=8.11u l=8.11u
XCI6 SUM CIN cap_cmim w=8.11u l=8.11u
XCI7 SUM CIN cap_cmim w=8.11u l=8.11u
XCI8 SUM CIN cap_cmim w=8.11u l=8.11u
* Cf: 1 unit, always in feedback
XCF1 SUM CF cap_cmim w=8.11u l=8.11u
* C7: 7 units, in feedback through G1 (gain 1)
XC71 SUM C7 cap_cmim w=8.11u l=8.11u
XC72 SUM C7 cap_cmim w=8.11u l=8.11u
XC73 SUM C7 cap_cmim w=8.11u l=8.11u
XC74 SUM C7 cap_cmim w=8.11u l=8.11u
XC75 SUM C7 cap_cmim w=8.11u l=8.11u
XC76 SUM C7 cap_cmim w=8.11u l=8.11u
XC77 SUM C7 cap_cmim w=8.11u l=8.11u
* dummy ring, 20 units: edge units see the same etch
XD1 VSS VSS cap_cmim w=8.11u l=8.11u
XD2 VSS VSS cap_cmim w=8.11u l=8.11u
XD3 VSS VSS cap_cmim w=8.11u l=8.11u
XD4 VSS VSS cap_cmim w=8.11u l=8.11u
XD5 VSS VSS cap_cmim w=8.11u l=8.11u
XD6 VSS VSS cap_cmim w=8.11u l=8.11u
XD7 VSS VSS cap_cmim w=8.11u l=8.11u
XD8 VSS VSS cap_cmim w=8.11u l=8.11u
XD9 VSS VSS cap_cmim w=8.11u l=8.11u
XD10 VSS VSS cap_cmim w=8.11u l=8.11u
XD11 VSS VSS cap_cmim w=8.11u l=8.11u
XD12 VSS VSS cap_cmim w=8.11u l=8.11u
XD13 VSS VSS cap_cmim w=8.11u l=8.11u
XD14 VSS VSS cap_cmim w=8.11u l=8.11u
XD15 VSS VSS cap_cmim w=8.11u l=8.11u
XD16 VSS VSS cap_cmim w=8.11u l=8.11u
XD17 VSS VSS cap_cmim w=8.11u l=8.11u
XD18 VSS VSS cap_cmim w=8.11u l=8.11u
XD19 VSS VSS cap_cmim w=8.11u l=8.11u
XD20 VSS VSS cap_cmim w=8.11u l=8.11u
.ends caparray
