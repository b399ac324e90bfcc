* pixel: bench pixel, not a cell
.subckt pixel VPIX VRST VSS SEL RST TX COL drop=50m load=1
* drop: wanted VR - VS in V; load = 0 leaves the column load out
VQ    QREF VSS {drop/0.1348} ; the row's charge in fC, as volts: CG at COL 0.1348 V/fC
XPQ   VPIX VRST VSS SEL RST TX COL QREF pixelq
* column load
.if (load > 0.5)
CCOL  COL  VSS 2p ; column line capacitance
ICOL  COL  VSS 5u ; column current sink
.endif
.ends pixel

* the same pixel, its charge from QREF (fC as volts): a bench that changes
* it row by row reads every drop from one pixel
.subckt pixelq VPIX VRST VSS SEL RST TX COL QREF
* CG at COL, typical: C_FD 6.36 fF, follower and select gain 0.858, 0.1348 V/fC
XMRST VRST RST FD  VSS sg13_hv_nmos w=0.3u l=0.45u ; hard reset: 3.6 V > 2.5 V + Vth; minimum: least feedthrough
XMSF  VPIX FD  SF  VSS sg13_hv_nmos w=8u  l=0.45u ; follower, W/L 18: VGS near Vth, VR ~ 1.55 V at 5 uA
XMSEL SF   SEL COL VSS sg13_hv_nmos w=4u  l=0.5u ; row select, ~10 mV at 5 uA
CFD   FD   VSS 1f ; FD diffusion and wiring; FD ~ 6.4 fF in all
* pinned photodiode as a charge reservoir
CQ    QN   VSS 1f ; reservoir: 1 V = 1 fC still to transfer
RQ    QN   QREF 1T ; DC level; 1 ms, far slower than a row
BRF   VSS  QN  I = v(RST,VSS) > 1.8 ? (v(QREF,VSS) - v(QN,VSS))*1f/20n : 0 ; refill while RST is high
BQ    QN   VSS I = v(TX,VSS) > 1.8 ? v(QN,VSS)*1f/20n : 0 ; transfer while TX is high, tau 20 ns
BFD   FD   VSS I = v(TX,VSS) > 1.8 ? v(QN,VSS)*1f/20n : 0 ; the same charge off FD
.ends pixelq

* bank column load: the line and its 5 uA sink, which the bank turns off in
* a calibration row (R30); EN 1 V = on
.subckt colload COL EN VSS
CCOL  COL  VSS 2p ; column line capacitance
GSNK  COL  VSS EN VSS 5u ; ideal 5 uA sink at EN = 1 V, as the pixel's ICOL
.ends colload
