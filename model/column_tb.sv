// Column model run
`timescale 1ns / 1ps
module column_tb #(
    parameter real G8   = 8.0,
    parameter real G1   = 1.0,
    parameter real VOS8 = 0.0,
    parameter real VOS1 = 0.0,
    parameter real THR  = 0.100,
    parameter real TAU8 = 80.0,
    parameter real TAU1 = 40.0
);
  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b1, row_start = 1'b0;
  logic [1:0] gmode = 2'b00;  // adaptive rows
  logic cal = 1'b0, tst, ovr;
  real vtst = 1.6;
  logic p1, p2, g1, az, ref_on, lat, sh, pd_a, pix_rst, pix_tx, gain, valid, ready, miss;
  logic dec, g8_held;
  real col = 1.6, vcm = 0.9, out_a, out, yc;
  real vr, vs;
  int fd, n, rows = 0;
  string path;

  always #25 clk = ~clk;

  seq u_seq (.*);
  column #(.G8(G8), .G1(G1), .VOS8(VOS8), .VOS1(VOS1), .THR(THR), .TAU8(TAU8), .TAU1(TAU1))
    u_col (.col, .vcm, .tst, .vtst, .p1, .p2, .g1, .az, .ref_on, .lat, .sh, .pd_a,
           .eg8(0.0), .eo8(0.0), .eg1(0.0), .eo1(0.0),
           .out_a, .out, .dec, .g8_held, .yc);

  // pixel: VR through reset, VS once TX opens
  always @(posedge pix_rst) col = vr;
  always @(posedge pix_tx) col = vs;

  initial begin
    if (!$value$plusargs("rows=%s", path)) $fatal(1, "no +rows=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot read %s", path);
    // release reset into power-down, then wake
    repeat (3) @(posedge clk);
    #10 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #10 pd = 1'b0;
    wait (ready);
    // one row a line: VR VS
    while ($fscanf(fd, "%f %f", vr, vs) == 2) begin
      @(negedge clk) row_start = 1'b1;
      @(negedge clk) row_start = 1'b0;
      @(posedge valid);
      #20 $display("model_row %0d %.9f %.9f %.9f %0d", rows, vr, vs, out, gain);
      rows++;
      wait (ready);
    end
    $fclose(fd);
    if (rows == 0) $fatal(1, "no rows in %s", path);
    $finish;
  end
endmodule
