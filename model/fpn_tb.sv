// Column calibration and residual FPN
`timescale 1ns / 1ps
module fpn_tb #(
    // one column, fitted on its transistors' calibration rows by model/fpn.py
    parameter real G8   = 8.0,
    parameter real G1   = 1.0,
    parameter real VOS8 = 0.0,
    parameter real VOS1 = 0.0,
    // the bank's known input a gain through TST, V, beside zero
    parameter real X8   = 0.080,
    parameter real X1   = 0.800,
    // temporal noise a frame, input-referred, V rms
    parameter real VN8  = 0.0,
    parameter real VN1  = 0.0,
    parameter int  F    = 32,     // frames a known input
    parameter int  SEED = 1,
    // the column's transistor rows to correct, "gain8 x y" a line (y from
    // VCM, V); none: the model's own rows at the check inputs
    parameter      EVAL = ""
);
  localparam real VR = 1.6, VCM = 0.9;
  localparam real G8_NOM = 8.0, G1_NOM = 1.0;
  // noise-free check inputs over each gain's range, V
  localparam int NE = 5;
  real xe8[NE] = '{0.0, 0.020, 0.050, 0.080, 0.090};
  real xe1[NE] = '{0.120, 0.200, 0.400, 0.600, 0.800};

  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b1, row_start = 1'b0;
  logic [1:0] gmode = 2'b00;
  logic cal = 1'b0;
  logic p1, p2, g1, az, ref_on, lat, sh, pd_a, pix_rst, pix_tx, tst, gain, valid, ready, ovr, miss;
  logic dec, g8_held;
  real col = VR, vtst = VR, vcm = VCM, out_a, out, yc;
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

  // VTST: the reset level, stepped down after P2 opens
  always @(posedge tst) vtst = VR;
  always @(negedge p2) if (tst) #100 vtst = vs_next;

  // one calibration row at forced gain: a known input x plus a noise draw;
  // Y from VCM
  task automatic cal_row(input real x, input real vn, input logic want_g8, output real y);
    vs_next = VR - x - vn * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    @(negedge clk) begin
      row_start = 1'b1;
      gmode = want_g8 ? 2'b10 : 2'b01;
      cal = 1'b1;
    end
    @(negedge clk) begin
      row_start = 1'b0;
      gmode = 2'b00;
      cal = 1'b0;
    end
    @(posedge valid);
    #20;
    if (gain !== want_g8 || ovr !== 1'b0) begin
      errors++;
      $display("FAIL: calibration row at %.4f V took gain bit %b, OVR %b", x, gain, ovr);
    end
    y = out - vcm;
    wait (ready);
  endtask

  // one row through the pixel, noise-free, adaptive
  task automatic pixel_row(input real x, input logic want_g8, output real y, output real y_c);
    vs_next = VR - x;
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
  // the pixel: VR through reset, VS once TX opens
  always @(posedge pix_rst) col = VR;
  always @(posedge pix_tx) col = vs_next;

  // average F frames at zero and at the known input, fit G and Vos,
  // EG = dG / G and EO = Vos (1 - EG), so that Y (1 - EG) - EO = G_NOM x
  task automatic calibrate(input string tag, input int frames, input real x, input real vn,
                           input logic g8, input real g_nom, output real eg, output real eo);
    real sa, sb, y, g, vos;
    sa = 0.0;
    sb = 0.0;
    for (int i = 0; i < frames; i++) begin
      cal_row(0.0, vn, g8, y);
      sa += y;
      cal_row(x, vn, g8, y);
      sb += y;
    end
    g   = (sb - sa) / frames / x;
    vos = sa / frames;
    eg  = (g - g_nom) / g;
    eo  = vos * (1.0 - eg);
    $display("%s %0d %.9f %.9f %.9f %.9f", tag, g8 ? 8 : 1, g, vos, eg, eo);
  endtask

  // the model's correction, on the model's own output or a transistor row's
  function automatic real correct(input real y, input logic g8);
    return g8 ? y * (1.0 - eg8) - eo8 : y * (1.0 - eg1) - eo1;
  endfunction

  // input-referred error before and after correction, and after the
  // noise-free calibration's correction
  real e0g8, e0o8, e0g1, e0o1;
  task automatic report(input logic g8, input real x, input real y, input real y_c);
    real g_nom, y_c0;
    g_nom = g8 ? G8_NOM : G1_NOM;
    y_c0 = g8 ? y * (1.0 - e0g8) - e0o8 : y * (1.0 - e0g1) - e0o1;
    $display("fpn_eval %0d %.6f %.12f %.12f %.12f", g8 ? 8 : 1, x,
             (y - g_nom * x) / g_nom, (y_c - g_nom * x) / g_nom, (y_c0 - g_nom * x) / g_nom);
  endtask

  initial begin
    real e_g, e_o, y, y_c, x;
    int fd, g8i, n;
    // release reset into power-down, then wake
    repeat (3) @(posedge clk);
    #10 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #10 pd = 1'b0;
    wait (ready);
    // the noise-free calibration, then the bank's, F noisy frames
    calibrate("fpn_cal0", 1, X8, 0.0, 1'b1, G8_NOM, e0g8, e0o8);
    calibrate("fpn_cal0", 1, X1, 0.0, 1'b0, G1_NOM, e0g1, e0o1);
    calibrate("fpn_cal", F, X8, VN8, 1'b1, G8_NOM, e_g, e_o);
    eg8 = e_g;
    eo8 = e_o;
    calibrate("fpn_cal", F, X1, VN1, 1'b0, G1_NOM, e_g, e_o);
    eg1 = e_g;
    eo1 = e_o;
    if (EVAL == "") begin
      for (int i = 0; i < NE; i++) begin
        pixel_row(xe8[i], 1'b1, y, y_c);
        report(1'b1, xe8[i], y, y_c);
      end
      for (int i = 0; i < NE; i++) begin
        pixel_row(xe1[i], 1'b0, y, y_c);
        report(1'b0, xe1[i], y, y_c);
      end
    end else begin
      fd = $fopen(EVAL, "r");
      if (fd == 0) begin
        errors++;
        $display("FAIL: no file %s", EVAL);
      end else begin
        while ($fscanf(fd, "%d %f %f\n", g8i, x, y) == 3) begin
          report(g8i == 8, x, y, correct(y, g8i == 8));
          n++;
        end
        $fclose(fd);
        if (n == 0) begin
          errors++;
          $display("FAIL: %s holds no rows", EVAL);
        end
      end
    end
    $display("fpn_errors %0d", errors);
    $finish;
  end
endmodule
