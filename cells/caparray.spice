* caparray: the CDS stage's 16-unit capacitor array, 100 fF cap_cmim units.
*   Cin = 8 units (CIN), Cf = 1 unit (CF), C7 = 7 units (C7); every top plate on SUM.
*   A 4 x 4 grid with a ring of 20 dummy units (both plates on VSS) around it.
*
*   Placement (row by row, column a..d), as layout/caparray.tcl draws it:
*       a    b    c    d
*   1   C7   Cin  Cin  C7
*   2   Cin  C7   Cf   Cin
*   3   Cin  C7   C7   Cin
*   4   C7   Cin  Cin  C7
*   Cin (8) and Cf + C7 (8) are both symmetric about the grid centre; Cf sits
*   beside it (a 4 x 4 grid has no centre cell), so a linear gradient moves the
*   gain-8 ratio Cin/Cf by under 0.1 %.
*
*   Unit: w = l = 8.11 um gives 1.5 fF/um2 x 65.8 um2 + 40 aF/um x 32.4 um
*   = 100.0 fF. Each unit is its own instance, so each draws its own mismatch
*   (the kit's 1 %/sqrt(um2) gives 0.12 % a unit).
*   A cap_cmim's first terminal is the top plate (reached through Vmim on
*   TopMetal1; Metal5 is the bottom plate), which
*   goes to SUM so the bottom plate's parasitics load the driven nodes.
.subckt caparray SUM CIN CF C7 VSS
* Cin: 8 units, column line to SUM (gain 8 = Cin / Cf)
XCI1 SUM CIN cap_cmim w=8.11u l=8.11u
XCI2 SUM CIN cap_cmim w=8.11u l=8.11u
XCI3 SUM CIN cap_cmim w=8.11u l=8.11u
XCI4 SUM CIN cap_cmim w=8.11u l=8.11u
XCI5 SUM CIN cap_cmim w=8.11u l=8.11u
XCI6 SUM CIN cap_cmim w=8.11u l=8.11u
XCI7 SUM CIN cap_cmim w=8.11u l=8.11u
XCI8 SUM CIN cap_cmim w=8.11u l=8.11u
* Cf: 1 unit, always in feedback (gain 8)
XCF1 SUM CF cap_cmim w=8.11u l=8.11u
* C7: 7 units, switched into feedback by G1 (gain 1 = Cin / (Cf + C7))
XC71 SUM C7 cap_cmim w=8.11u l=8.11u
XC72 SUM C7 cap_cmim w=8.11u l=8.11u
XC73 SUM C7 cap_cmim w=8.11u l=8.11u
XC74 SUM C7 cap_cmim w=8.11u l=8.11u
XC75 SUM C7 cap_cmim w=8.11u l=8.11u
XC76 SUM C7 cap_cmim w=8.11u l=8.11u
XC77 SUM C7 cap_cmim w=8.11u l=8.11u
* dummy ring: 20 units, both plates on VSS, so edge units see the same etch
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
