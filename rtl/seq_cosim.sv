// Sequencer wrapper for d_cosim
`timescale 1ns / 1ps
module seq_cosim (
    // one vector each way: the bit index alone fixes the bridge's port order
    input  logic [7:0]  vin,
    output logic [15:0] vout
);
  seq u_seq (
      .clk      (vin[0]),
      .rst_n    (vin[1]),
      .pd       (vin[2]),
      .row_start(vin[3]),
      .dec      (vin[4]),
      .gmode    (vin[6:5]),
      .cal      (vin[7]),
      .p1       (vout[0]),
      .p2       (vout[1]),
      .g1       (vout[2]),
      .az       (vout[3]),
      .ref_on   (vout[4]),
      .lat      (vout[5]),
      .sh       (vout[6]),
      .pd_a     (vout[7]),
      .pix_rst  (vout[8]),
      .pix_tx   (vout[9]),
      .gain     (vout[10]),
      .valid    (vout[11]),
      .ready    (vout[12]),
      .miss     (vout[13]),
      .tst      (vout[14]),
      .ovr      (vout[15])
  );
endmodule
