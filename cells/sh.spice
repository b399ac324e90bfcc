* Sample-and-hold
.subckt sh VDDA VSS IN OUT SH SHB
XMN  IN  SH  OUT VSS  sg13_hv_nmos w=1u l=0.5u ng=1 ; near-minimum: least channel charge; conducts the low half
XMP  IN  SHB OUT VDDA sg13_hv_pmos w=3u l=0.5u ng=1 ; 3x NMOS W for mobility; Ron <= 5.5 kohm with XMN: 0.1 mV in ~50 ns
XMND OUT SHB OUT VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1 ; half-size dummy on SHB
XMPD OUT SH  OUT VDDA sg13_hv_pmos w=1.5u l=0.5u ng=1 ; half-size dummy on SH
XCH  OUT VSS cap_cmim w=25.77u l=25.77u ; hold cap 1.00 pF: 25.77 um square at 1.5 fF/um2 plus edge (kT/C 64 uV)
.ends sh
