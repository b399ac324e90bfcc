* Gain-decision comparator
.subckt cmp VDDA VSS VDDL COL VTH AZ AZB REF REFB LAT LATB IB DEC PD PDB

* sampling caps, top plates inward
XCS X COL cap_cmim w=8.12u l=8.12u                   ; Cs = 100 fF
XCR XR FP cap_cmim w=8.12u l=8.12u                   ; Cr = 100 fF, equal to Cs so both inputs carry equal C
CWX X VSS 20f                                        ; wire load
CWXR XR VSS 20f                                      ; wire load

* Cr far plate: VTH while REF is off, else VSS; break-before-make
* GV = NOR(REF, GG) closes FP-VTH; GG = NOR(REFB, GV) closes FP-VSS
XMSV FP GV VTH VSS sg13_hv_nmos w=1u l=0.45u         ; passes 0.1 V: NMOS, a few kohm, settles FP in ns
XMSG FP GG VSS VSS sg13_hv_nmos w=1u l=0.45u         ; same as MSV
XMV1 GV1 REF VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u   ; NOR(REF, GG) pull-up, series; gate load only
XMV2 GV GG GV1 VDDA sg13_hv_pmos w=0.5u l=0.45u      ; series with MV1
XMV3 GV REF VSS VSS sg13_hv_nmos w=0.3u l=0.45u      ; NOR pull-down, minimum
XMV4 GV GG VSS VSS sg13_hv_nmos w=0.3u l=0.45u       ; NOR pull-down, minimum
XMG1 GG1 REFB VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u  ; NOR(REFB, GV), as the other
XMG2 GG GV GG1 VDDA sg13_hv_pmos w=0.5u l=0.45u      ; series with MG1
XMG3 GG REFB VSS VSS sg13_hv_nmos w=0.3u l=0.45u     ; NOR pull-down, minimum
XMG4 GG GV VSS VSS sg13_hv_nmos w=0.3u l=0.45u       ; NOR pull-down, minimum

* bias: 2 uA from IB_CMP; power-down pulls (R15)
XMPB IB IB VDDA VDDA sg13_hv_pmos w=1u l=4u m=5      ; IB diode, 2 uA = 5 units of 0.4 uA; long L for matching
CWB IB VSS 20f                                       ; wire load
XMPN NB IB VDDA VDDA sg13_hv_pmos w=1u l=4u          ; one unit, 0.4 uA to the NMOS diode
XMNB NB NB VSS VSS sg13_hv_nmos w=1u l=4u            ; NMOS diode, one unit
CWN NB VSS 20f                                       ; wire load
XMNT T NB VSS VSS sg13_hv_nmos w=1u l=4u m=10        ; tail, 10 units = 4 uA
XMQI IB PDB VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u    ; power-down: IB diode gate to VDDA, every PMOS mirror off
XMQN NB PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u       ; power-down: tail gate to VSS
XMQT T PDB VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u      ; power-down: tail node to VDDA (pair off, no float)
XMQ1D D1 PDB VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u   ; power-down: D1 (and X through AZ) to VDDA, not drifting up its diode
XMQ2D D2 PDB VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u   ; same for D2 and X'

* preamp: gain gm_in/gm_diode ~ 16; the diode sets the common mode
XM1 D1 X T VSS sg13_hv_nmos w=2u l=1u                ; input pair, 2 um2: gm ~ 25 uS at 2 uA (moderate inversion)
XM2 D2 XR T VSS sg13_hv_nmos w=2u l=1u               ; same as M1
XMC1 D1 IB VDDA VDDA sg13_hv_pmos w=1u l=4u m=4      ; current source, 4 units = 1.6 uA of the side's 2 uA
XMC2 D2 IB VDDA VDDA sg13_hv_pmos w=1u l=4u m=4      ; same as MC1
XMD1 D1 D1 VDDA VDDA sg13_hv_pmos w=0.5u l=8u        ; diode takes the other 0.4 uA, long: low gm sets the gain
XMD2 D2 D2 VDDA VDDA sg13_hv_pmos w=0.5u l=8u        ; same as MD1

* auto-zero: each input to its own drain
XMZN1 X AZ D1 VSS sg13_hv_nmos w=0.5u l=0.45u        ; transmission gate: low R_on keeps the AZ loop's PM
XMZP1 X AZB D1 VDDA sg13_hv_pmos w=1u l=0.45u        ; PMOS half; its charge partly cancels the NMOS's
XMZN2 XR AZ D2 VSS sg13_hv_nmos w=0.5u l=0.45u       ; same as MZN1
XMZP2 XR AZB D2 VDDA sg13_hv_pmos w=1u l=0.45u       ; same as MZP1

* StrongARM latch, evaluates while LAT is high
* OA falls when X > X' (drop below VTH): the set input
XMLT S LAT VSS VSS sg13_hv_nmos w=2u l=0.45u         ; clocked tail, strong: fast decision
XMLA PA D2 S VSS sg13_hv_nmos w=2u l=1u              ; input pair, W*L = 2 um2 (offset / preamp gain)
XMLB PB D1 S VSS sg13_hv_nmos w=2u l=1u              ; same as MLA
XMNA OA OB PA VSS sg13_hv_nmos w=1u l=0.45u          ; cross-coupled NMOS
XMNB2 OB OA PB VSS sg13_hv_nmos w=1u l=0.45u         ; same as MNA
XMPA OA OB VDDA VDDA sg13_hv_pmos w=1u l=0.45u       ; cross-coupled PMOS
XMPB2 OB OA VDDA VDDA sg13_hv_pmos w=1u l=0.45u      ; same as MPA
XMRA OA LAT VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u    ; precharge output high while LAT is low
XMRB OB LAT VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u    ; same as MRA
XMRP PA LAT VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u    ; precharge inner node: no memory of the last decision
XMRQ PB LAT VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u    ; same as MRP

* buffers: equal loads on OA and OB
XMIA SA OA VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u     ; SA = not OA: OA and OB see the same inverter
XMIB SA OA VSS VSS sg13_hv_nmos w=0.5u l=0.45u       ; same as on OB
XMJA RA OB VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u     ; RA = not OB
XMJB RA OB VSS VSS sg13_hv_nmos w=0.5u l=0.45u       ; same as on OA

* SR latch: Q = NOR(RA, QB, AZ), QB = NOR(SA, Q); AZ clears Q (gain 1)
XMQ1 Q1 RA VDDA VDDA sg13_hv_pmos w=1u l=0.45u       ; NOR3 pull-up, series of three, 2x width
XMQ2 Q2 QB Q1 VDDA sg13_hv_pmos w=1u l=0.45u         ; series
XMQ3 Q AZ Q2 VDDA sg13_hv_pmos w=1u l=0.45u          ; series
XMQ4 Q RA VSS VSS sg13_hv_nmos w=0.3u l=0.45u        ; NOR3 pull-down, minimum
XMQ5 Q QB VSS VSS sg13_hv_nmos w=0.3u l=0.45u        ; NOR3 pull-down, minimum
XMQ6 Q AZ VSS VSS sg13_hv_nmos w=0.3u l=0.45u        ; clear during AZ
XMB1 B1 SA VDDA VDDA sg13_hv_pmos w=1u l=0.45u       ; NOR2 pull-up, series of two
XMB2 QB Q B1 VDDA sg13_hv_pmos w=1u l=0.45u          ; series
XMB3 QB SA VSS VSS sg13_hv_nmos w=0.3u l=0.45u       ; NOR2 pull-down, minimum
XMB4 QB Q VSS VSS sg13_hv_nmos w=0.3u l=0.45u        ; NOR2 pull-down, minimum

* output on VDDL, DEC = Q: only the second stage drives the pin, its gates
* within VDDL, so no 3.3 V edge reaches DEC (R16)
XMOP1 QL Q VDDL VDDL sg13_hv_pmos w=1u l=0.45u      ; step-down: 3.3 V gates, output to VDDL
XMON1 QL Q VSS VSS sg13_hv_nmos w=0.3u l=0.45u      ; minimum: gate drive VDDA
XCQL QL VSS cap_cmim w=7.2u l=7.2u                  ; 80 fF: QL edges of a few ns, bumps under 20 mV; DEC within ~30 mV of its rails (0.13 V without)
XMOP DEC QL VDDL VDDL sg13_hv_pmos w=0.6u l=0.45u   ; pin driver; small: little Cgd onto DEC
XMON DEC QL VSS VSS sg13_hv_nmos w=0.3u l=0.45u     ; minimum; a flop input and a short wire need no more
.ends cmp
