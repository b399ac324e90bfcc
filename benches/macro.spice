* macro: the whole Sakavel macro as the column benches run it (included by
* column_job, column_wake, column_power and column_pd).
*   - the column (cells/column.spice: CDS stage, comparator, S/H, bias and the
*     eight level shifters) as transistors;
*   - the sequencer rtl/seq.sv co-simulated in Icarus through d_cosim
*     (build/rtl/seq_cosim.vvp, made by `make build`), bridged to 1.2 V;
*   - the bench pixel on a 2 pF column line, its RST and TX driven to 3.6 V by
*     the bench row driver.
* The supplies ramp up over the first 0.5 us from 0 V, where every node
* starts (a power-up; the including decks run .tran with uic, so no operating
* point is solved for a circuit of latches and boosters), with RST_N low and
* so PD high at the bias; RST_N is released half a clock before edge 21, so
* the sequencer leaves reset at edge 22 (two-flop release) and a PD first
* sampled low at edge 23 or later starts the wake-up. CLK (20 MHz, edges at
* k x 50 ns) and RST_N are driven here; the including deck drives PD and ROW_START (1.2 V, nodes pdin and
* rowstart, changing half a clock before an edge) and the pixel's charge (a
* current into xpix.fd).
* Probe nodes: col, out, dec, xcol.out_a, gain, valid, ready, miss and the
* phases.
.include cells/column.spice
.include cells/cds.spice
.include benches/pixel.spice

VDDA vdda 0 pwl(0 0 0.5u {vdd})
VDDL vddl 0 pwl(0 0 0.5u {vddl})
VCM vcm 0 0.9
VTH vth 0 0.1
VCLK clk 0 pulse(0 {vddl} 0 1n 1n 24n 50n)
VRSTN rstn 0 pwl(0 0 1025n 0 1026n {vddl})

* the macro
XCOL vdda vddl 0 col vcm vth out dec p1 p2 g1 az ref lat sh pd column

* DEC's receiver: the D input of the sequencer's first flop, the kit's
* sg13g2_dfrbp_1 (the gates of its XN0 and XP1, lv 0.42/0.13 um, whose drain
* Db is an inverter output), and 5 fF of wire
XFDN fdb dec 0 0 sg13_lv_nmos w=0.42u l=0.13u
XFDP fdb dec vddl vddl sg13_lv_pmos w=0.42u l=0.13u
CFDB fdb 0 2f
CDECW dec 0 5f

* the sequencer: one input and one output vector, most significant bit first
.model seq_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p)
.model seq_out dac_bridge(out_low=0 out_high={vddl} out_undef=0 t_rise=0.5n t_fall=0.5n)
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq_cosim.vvp"]
ASEQIN [dec rowstart pdin rstn clk] [d_dec d_rs d_pd d_rstn d_clk] seq_in
ASEQ [d_dec d_rs d_pd d_rstn d_clk]
+ [d_miss d_ready d_valid d_gain d_ptx d_prst d_pd_a d_sh d_lat d_ref d_az d_g1 d_p2 d_p1]
+ null seq_model
ASEQOUT [d_miss d_ready d_valid d_gain d_pd_a d_sh d_lat d_ref d_az d_g1 d_p2 d_p1]
+ [miss ready valid gain pd sh lat ref az g1 p2 p1] seq_out

* the bench row driver: PIX_RST and PIX_TX at 3.6 V; the pixels' own supplies
.model row_drv dac_bridge(out_low=0 out_high={3.6 + 0} out_undef=0 t_rise=2n t_fall=2n)
AROW [d_prst d_ptx] [pix_rst pix_tx] row_drv
VPIX vpix 0 {3.3 + 0}
VRST vrst 0 {2.5 + 0}
