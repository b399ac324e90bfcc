// Sequencer reset test
`timescale 1ns / 1ps
module seq_reset_tb;
  logic clk = 1'b0, rst_n, pd, row_start, dec, cal;
  logic [1:0] gmode;
  logic p1, p2, g1, az, ref_on, lat, sh, pd_a, pix_rst, pix_tx, gain, valid, ready, miss, tst, ovr;
  int unsigned x_outputs = 0, samples = 0;
  bit released = 1'b0;  // past the first release: every edge is checked
  int unsigned stops[7] = '{5, 31, 56, 59, 62, 101, 103};

  seq dut (.*);

  always #25 clk = ~clk;

  wire [15:0] outs = {p1, p2, g1, az, ref_on, lat, sh, pd_a, pix_rst, pix_tx, gain, valid, ready, miss,
                     tst, ovr};

  task automatic check(string where);
    samples++;
    if ($isunknown(outs)) begin
      x_outputs += $countbits(outs, 1'bx, 1'bz);
      $display("unknown output %b %s at %0t", outs, where, $time);
    end
  endtask

  // every edge after the first release, 1 ns later
  always @(posedge clk) if (released) #1 check("an edge");

  // reset mid-phase, then check every output
  task automatic reset_now(string where);
    #7 rst_n = 1'b0;
    #1 check({where, ", reset asserted"});
    repeat (3) @(posedge clk);
    #1 check({where, ", in reset"});
    #10 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 check({where, ", after release"});
  endtask

  initial begin
    // power-up: inputs and registers unknown
    rst_n = 1'bx; pd = 1'bx; row_start = 1'bx; dec = 1'bx; gmode = 2'bxx; cal = 1'bx;
    #13 rst_n = 1'b0;
    #1 check("power-up, reset asserted");
    pd = 1'b1; row_start = 1'b0; dec = 1'b0; gmode = 2'b00; cal = 1'b0;
    repeat (3) @(posedge clk);
    #10 rst_n = 1'b1;
    released = 1'b1;
    repeat (4) @(posedge clk);
    #1 check("power-up, released into power-down");
    // power-down
    reset_now("power-down");
    // wake-up
    @(negedge clk) pd = 1'b0;
    repeat (20) @(posedge clk);
    reset_now("wake-up");
    // idle after wake-up
    repeat (70) @(posedge clk);
    reset_now("idle");
    // rows, reset at several counts
    for (int i = 0; i < 7; i++) begin
      int unsigned n;
      n = stops[i];
      repeat (70) @(posedge clk);
      // each mode in turn: calibration rows at forced gains among them
      @(negedge clk) begin
        row_start = 1'b1;
        gmode = 2'(i);
        cal = i[0] ^ i[2];
      end
      @(negedge clk) row_start = 1'b0;
      repeat (n) @(posedge clk);
      dec = n[0];
      reset_now($sformatf("row count %0d", n));
    end
    // x_outputs: sampled output bits that were X or Z
    $display("samples = %0d", samples);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

endmodule
