// Column calibration and residual FPN
`timescale 1ns / 1ps
module fpn_tb #(
    // one column, fitted on its transistors by model/fpn.py
    parameter real G8   = 8.0,
    parameter real G1   = 1.0,
    parameter real VOS8 = 0.0,
    parameter real VOS1 = 0.0,
    // the bank's two known inputs a gain, V
    parameter real XA8  = 0.020,
    parameter real XB8  = 0.080,
    parameter real XA1  = 0.200,
    parameter real XB1  = 0.800,
    // temporal noise a frame, input-referred, V rms
    parameter real VN8  = 0.0,
    parameter real VN1  = 0.0,
    parameter int  F    = 32,     // frames a known input
    parameter int  SEED = 1
);
  localparam real VR = 1.6, VCM = 0.9;
  localparam real G8_NOM = 8.0, G1_NOM = 1.0;
  // noise-free check inputs over each gain's range, V
  localparam int NE = 5;
  real xe8[NE] = '{0.0, 0.020, 0.050, 0.080, 0.090};
  real xe1[NE] = '{0.120, 0.200, 0.400, 0.600, 0.800};

  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b1, row_start = 1'b0;
  logic [1:0] gmode = 2'b00;  // adaptive rows
  logic cal = 1'b0, tst, ovr;
  real vtst = 1.6;
  logic p1, p2, g1, az, ref_on, lat, sh, pd_a, pix_rst, pix_tx, gain, valid, ready, miss;
  logic dec, g8_held;
  real col = VR, vcm = VCM, out_a, out, yc;
  real eg8 = 0.0, eo8 = 0.0, eg1 = 0.0, eo1 = 0.0;
  real vs_next = VR;
  int seed = SEED;
  int errors = 0;

  always #25 clk = ~clk;

  seq u_seq (.*);
  column #(.G8(G8), .G1(G1), .VOS8(VOS8), .VOS1(VOS1))
    u_col (.col, .vcm, .tst, .vtst, .p1, .p2, .g1, .az, .ref_on, .lat, .sh, .pd_a,
           .eg8, .eo8, .eg1, .eo1,
           .out_a, .out, .dec, .g8_held, .yc);

  // pixel: VR through reset, VS once TX opens
  always @(posedge pix_rst) col = VR;
  always @(posedge pix_tx) col = vs_next;

  // one row: a drop of x plus a noise draw; Y and Yc from VCM
  task automatic read_row(input real x, input real vn, input logic want_g8,
                          output real y, output real y_c);
    vs_next = VR - x - vn * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    @(negedge clk) row_start = 1'b1;
    @(negedge clk) row_start = 1'b0;
    @(posedge valid);
    #20;
    if (gain !== want_g8) begin
      errors++;
      $display("FAIL: drop %.4f V took gain bit %b", x, gain);
    end
    y = out - vcm;
    y_c = yc;
    wait (ready);
  endtask

  // average F frames at each known input, fit G and Vos,
  // EG = dG / G and EO = Vos (1 - EG), so that Y (1 - EG) - EO = G_NOM x
  task automatic calibrate(input real xa, input real xb, input real vn, input logic g8,
                           input real g_nom, output real eg, output real eo);
    real sa, sb, y, y_c, g, vos;
    sa = 0.0;
    sb = 0.0;
    for (int i = 0; i < F; i++) begin
      read_row(xa, vn, g8, y, y_c);
      sa += y;
      read_row(xb, vn, g8, y, y_c);
      sb += y;
    end
    g   = (sb - sa) / F / (xb - xa);
    vos = sa / F - g * xa;
    eg  = (g - g_nom) / g;
    eo  = vos * (1.0 - eg);
    $display("fpn_cal %0d %.9f %.9f %.9f %.9f", g8 ? 8 : 1, g, vos, eg, eo);
  endtask

  // noise-free rows: input-referred error before and after correction
  task automatic check(input real x, input logic g8, input real g_nom);
    real y, y_c;
    read_row(x, 0.0, g8, y, y_c);
    $display("fpn_eval %0d %.6f %.12f %.12f", g8 ? 8 : 1, x,
             (y - g_nom * x) / g_nom, (y_c - g_nom * x) / g_nom);
  endtask

  initial begin
    real e_g, e_o;
    // release reset into power-down, then wake
    repeat (3) @(posedge clk);
    #10 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #10 pd = 1'b0;
    wait (ready);
    calibrate(XA8, XB8, VN8, 1'b1, G8_NOM, e_g, e_o);
    eg8 = e_g;
    eo8 = e_o;
    calibrate(XA1, XB1, VN1, 1'b0, G1_NOM, e_g, e_o);
    eg1 = e_g;
    eo1 = e_o;
    for (int i = 0; i < NE; i++) check(xe8[i], 1'b1, G8_NOM);
    for (int i = 0; i < NE; i++) check(xe1[i], 1'b0, G1_NOM);
    $display("fpn_errors %0d", errors);
    $finish;
  end
endmodule
