* cmp: gain-decision comparator of the column.
* The column reaches X through Cs; the replica X' takes Cr, whose far plate FP
* is on VTH while REF is off (auto-zero, idle) and on VSS while REF is on
* (break-before-make). After auto-zero X - X' moves by (VTH - drop) Cs/C_X, so a
* drop below VTH gives DEC = 1 (gain 8).
* Preamp: NMOS pair, each load a PMOS current source (4/5 of the side current)
* beside a long PMOS diode (the other 1/5), so the gain is gm_in/gm_diode,
* about 16 (16.1 to 17.0 over the corners), with the common mode set by the
* diode. During AZ each input is shorted to its own drain (input offset
* storage on X and X'); that loop has about 93 deg of phase margin.
* StrongARM latch on LAT, an equal inverter on each of its outputs, a NOR SR
* latch cleared by AZ to gain 1, then two inverters on VDDL (DEC is a 1.2 V
* signal). LATB is not needed: the latch is clocked by LAT alone.
* Output: the first VDDL inverter takes Q's 3.3 V swing on its gates; only
* the second, whose gates swing no more than VDDL, drives the pin, so no
* 3.3 V edge couples into DEC (review finding R16: one hv inverter on QB left
* DEC 0.35 to 0.44 V below VSS and 0.3 to 0.4 V above VDDL).
* Bias: the IB pin takes a diode-connected PMOS carrying the 2 uA IB_CMP sink.
* Power-down (PD high, PDB low): IB, NB and the preamp drains go to their off
* rails, so no bias gate floats and the supply current settles at once (R15).
.subckt cmp VDDA VSS VDDL COL VTH AZ AZB REF REFB LAT LATB IB DEC PD PDB

* ---- sampling capacitors (top plate, first, on the comparator side) ----
XCS X COL cap_cmim w=8.12u l=8.12u                   ; Cs = 100 fF
XCR XR FP cap_cmim w=8.12u l=8.12u                   ; Cr = 100 fF, equal to Cs so both inputs carry equal C
CWX X VSS 20f                                        ; wire load
CWXR XR VSS 20f                                      ; wire load

* ---- Cr far-plate changeover, break-before-make ----
* GV = NOR(REF, GG) closes FP-VTH; GG = NOR(REFB, GV) closes FP-VSS.
XMSV FP GV VTH VSS sg13_hv_nmos w=1u l=0.45u         ; passes 0.1 V: NMOS, a few kohm, settles FP in ns
XMSG FP GG VSS VSS sg13_hv_nmos w=1u l=0.45u         ; same as MSV
XMV1 GV1 REF VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u   ; NOR(REF,GG) pull-up, series pair; gate load only
XMV2 GV GG GV1 VDDA sg13_hv_pmos w=0.5u l=0.45u      ; series with MV1
XMV3 GV REF VSS VSS sg13_hv_nmos w=0.3u l=0.45u      ; NOR pull-down, minimum
XMV4 GV GG VSS VSS sg13_hv_nmos w=0.3u l=0.45u       ; NOR pull-down, minimum
XMG1 GG1 REFB VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u  ; NOR(REFB,GV) as the other NOR
XMG2 GG GV GG1 VDDA sg13_hv_pmos w=0.5u l=0.45u      ; series with MG1
XMG3 GG REFB VSS VSS sg13_hv_nmos w=0.3u l=0.45u     ; NOR pull-down, minimum
XMG4 GG GV VSS VSS sg13_hv_nmos w=0.3u l=0.45u       ; NOR pull-down, minimum

* ---- bias ----
XMPB IB IB VDDA VDDA sg13_hv_pmos w=1u l=4u m=5      ; IB diode, 2 uA = 5 units of 0.4 uA; long L for matching
CWB IB VSS 20f                                       ; wire load
XMPN NB IB VDDA VDDA sg13_hv_pmos w=1u l=4u          ; one unit, 0.4 uA into the NMOS diode
XMNB NB NB VSS VSS sg13_hv_nmos w=1u l=4u            ; NMOS diode, one unit
CWN NB VSS 20f                                       ; wire load
XMNT T NB VSS VSS sg13_hv_nmos w=1u l=4u m=10        ; tail, 10 units = 4 uA
XMQI IB PDB VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u    ; power-down: IB diode gate to VDDA, every PMOS mirror off
XMQN NB PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u       ; power-down: tail gate to VSS
XMQT T PDB VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u      ; power-down: tail node to VDDA (pair off, no float)
XMQ1D D1 PDB VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u   ; power-down: D1 (and X through AZ) to VDDA, not drifting up its diode
XMQ2D D2 PDB VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u   ; same for D2 and X'

* ---- preamp ----
XM1 D1 X T VSS sg13_hv_nmos w=2u l=1u                ; input pair, 2 um2: gm ~ 25 uS at 2 uA (moderate inversion)
XM2 D2 XR T VSS sg13_hv_nmos w=2u l=1u               ; same as M1
XMC1 D1 IB VDDA VDDA sg13_hv_pmos w=1u l=4u m=4      ; current source, 4 units = 1.6 uA of the side's 2 uA
XMC2 D2 IB VDDA VDDA sg13_hv_pmos w=1u l=4u m=4      ; same as MC1
XMD1 D1 D1 VDDA VDDA sg13_hv_pmos w=0.5u l=8u        ; diode takes the other 0.4 uA, long: low gm sets the gain
XMD2 D2 D2 VDDA VDDA sg13_hv_pmos w=0.5u l=8u        ; same as MD1

* ---- auto-zero switches (each input to its own drain) ----
XMZN1 X AZ D1 VSS sg13_hv_nmos w=0.5u l=0.45u        ; transmission gate: low R_on keeps the AZ loop's PM
XMZP1 X AZB D1 VDDA sg13_hv_pmos w=1u l=0.45u        ; PMOS half; its charge partly cancels the NMOS's
XMZN2 XR AZ D2 VSS sg13_hv_nmos w=0.5u l=0.45u       ; same as MZN1
XMZP2 XR AZB D2 VDDA sg13_hv_pmos w=1u l=0.45u       ; same as MZP1

* ---- StrongARM latch, evaluates while LAT is high ----
* OA falls when D2 > D1, i.e. X > X' (drop below VTH): OA is the set input.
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

* ---- buffers: equal, state-independent loads on OA and OB ----
XMIA SA OA VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u     ; SA = not OA: OA and OB see the same inverter
XMIB SA OA VSS VSS sg13_hv_nmos w=0.5u l=0.45u       ; same as on OB
XMJA RA OB VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u     ; RA = not OB
XMJB RA OB VSS VSS sg13_hv_nmos w=0.5u l=0.45u       ; same as on OA

* ---- SR latch: Q = NOR(RA, QB, AZ), QB = NOR(SA, Q); AZ clears Q (gain 1) ----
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

* ---- output: two inverters on VDDL, DEC = Q ----
* QL's 80 fF divides the 3.3 V gate swing's coupling down and slows QL's edges
* to a few nanoseconds, so the small pin driver follows its input and DEC
* stays within about 30 mV of its rails (a bare QL edge of 0.15 ns left 0.13 V).
XMOP1 QL Q VDDL VDDL sg13_hv_pmos w=1u l=0.45u      ; step-down: gates swing 3.3 V, output only to VDDL; Vsg = VDDL when on
XMON1 QL Q VSS VSS sg13_hv_nmos w=0.3u l=0.45u      ; minimum: gate drive VDDA
XCQL QL VSS cap_cmim w=7.2u l=7.2u                  ; 80 fF: QL's edges slowed, its coupled bumps under 20 mV
XMOP DEC QL VDDL VDDL sg13_hv_pmos w=0.6u l=0.45u   ; pin driver, gates swing only to VDDL; small: little Cgd onto DEC
XMON DEC QL VSS VSS sg13_hv_nmos w=0.3u l=0.45u     ; minimum; a flop input and a short wire need no more
.ends cmp
