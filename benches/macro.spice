* macro: column with sequencer and pixel
.include cells/column.spice
.include cells/cds.spice
.include benches/pixel.spice

* power-up from 0 V: decks run uic, no .op of latches and boosters
* a deck may step VDDA by vdda_step at t_step (column_psrr)
.param vdda_step=0 t_step=1
VDDA vdda 0 pwl(0 0 0.5u {vdd} {t_step} {vdd} {t_step+2n} {vdd+vdda_step})
VDDL vddl 0 pwl(0 0 0.5u {vddl})
VCM vcm 0 0.9
VTH vth 0 0.1
* CLK 20 MHz: a triangle read at its peaks, so CLK rises at k x 50 ns, on
* the source's own breakpoint, and is high for about 1 ns; the sequencer
* uses rising edges only. 1 ns edges cut the step near every edge and cost
* half the time points of a row
VCLK clk 0 pwl(0 {vddl} 25n 0 50n {vddl}) r=0
.model clk_in adc_bridge(in_low={0.98*vddl} in_high={0.98*vddl} rise_delay=1p fall_delay=1p)
ACLK [clk] [d_clk] clk_in
* RST_N released before edge 21, out of reset at edge 22
VRSTN rstn 0 pwl(0 0 1025n 0 1026n {vddl})

* the macro
XCOL vdda vddl 0 col vcm vth vtst out dec p1 p2 g1 az ref lat sh pd tst column

* DEC's load: sg13g2_dfrbp_1's D input (XN0, XP1 gates) and 5 fF of wire
XFDN fdb dec 0 0 sg13_lv_nmos w=0.42u l=0.13u
XFDP fdb dec vddl vddl sg13_lv_pmos w=0.42u l=0.13u
CFDB fdb 0 2f
CDECW dec 0 5f

* sequencer in Icarus: one vector each way, most significant bit first;
* the including deck drives pdin, rowstart, gmode0, gmode1, calin and vtst
.model seq_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p)
.model seq_out dac_bridge(out_low=0 out_high={vddl} out_undef=0 t_rise=0.5n t_fall=0.5n)
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq_cosim.vvp"]
ASEQIN [calin gmode1 gmode0 dec rowstart pdin rstn] [d_cal d_gm1 d_gm0 d_dec d_rs d_pd d_rstn] seq_in
ASEQ [d_cal d_gm1 d_gm0 d_dec d_rs d_pd d_rstn d_clk]
+ [d_ovr d_tst d_miss d_ready d_valid d_gain d_ptx d_prst d_pd_a d_sh d_lat d_ref d_az d_g1 d_p2 d_p1]
+ null seq_model
ASEQOUT [d_ovr d_tst d_miss d_ready d_valid d_gain d_pd_a d_sh d_lat d_ref d_az d_g1 d_p2 d_p1]
+ [ovr tst miss ready valid gain pd sh lat ref az g1 p2 p1] seq_out

* row driver at 3.6 V; pixel supplies
.model row_drv dac_bridge(out_low=0 out_high={3.6 + 0} out_undef=0 t_rise=2n t_fall=2n)
AROW [d_prst d_ptx] [pix_rst pix_tx] row_drv
VPIX vpix 0 {3.3 + 0}
VRST vrst 0 {2.5 + 0}
