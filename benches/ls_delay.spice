* ls_delay: delay, skew and static current
.include cells/ls.spice

VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
* IN with 0.2 ns edges; 100 fF of switch gates on each output
VIN in 0 pulse(0 {vddl} 20n 0.2n 0.2n 50n 200n)
Xdut vdda vddl 0 in out outb ls
CLO out 0 100f
CLB outb 0 100f

.tran 10p 140n
* edges: IN mid-swing to VDDA/2
.meas tran tin_r when v(in)={vddl/2} rise=1
.meas tran tin_f when v(in)={vddl/2} fall=1
.meas tran tout_r when v(out)={vdd/2} rise=1
.meas tran toutb_f when v(outb)={vdd/2} fall=1
.meas tran tout_f when v(out)={vdd/2} fall=1
.meas tran toutb_r when v(outb)={vdd/2} rise=1
.meas tran d1 param='tout_r-tin_r'
.meas tran d2 param='toutb_f-tin_r'
.meas tran d3 param='tout_f-tin_f'
.meas tran d4 param='toutb_r-tin_f'
.meas tran delay_ns param='max(max(d1,d2),max(d3,d4))*1e9'
.meas tran skew_ns param='max(abs(tout_r-toutb_f),abs(tout_f-toutb_r))*1e9'
* static current, both states and supplies
.meas tran ia_hi avg i(vdda) from=60n to=69n
.meas tran il_hi avg i(vddl) from=60n to=69n
.meas tran ia_lo avg i(vdda) from=125n to=139n
.meas tran il_lo avg i(vddl) from=125n to=139n
.meas tran iq_na param='max(abs(ia_hi)+abs(il_hi),abs(ia_lo)+abs(il_lo))*1e9'
.end
