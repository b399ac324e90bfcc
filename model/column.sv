// Column real-number model
`timescale 1ns / 1ps
module column #(
    // fitted per corner by model_check
    parameter real G8   = 8.0,    // gain-8 gain, V/V
    parameter real G1   = 1.0,    // gain-1 gain, V/V
    parameter real VOS8 = 0.0,    // gain-8 output offset, V
    parameter real VOS1 = 0.0,    // gain-1 output offset, V
    parameter real THR  = 0.100,  // decision threshold at the column, V
    parameter real TAU8 = 80.0,   // gain-8 settling, ns
    parameter real TAU1 = 40.0,   // gain-1 settling, ns
    parameter real TDEC = 20.0,   // DEC after LAT, ns
    parameter real STEP = 2.0     // output update step, ns
) (
    input  real  col,
    input  real  vcm,
    input  logic tst,
    input  real  vtst,
    // phases, 1 = closed
    input  logic p1,
    input  logic p2,
    input  logic g1,
    input  logic az,
    input  logic ref_on,
    input  logic lat,
    input  logic sh,
    input  logic pd_a,
    // bank correction coefficients, per gain
    input  real  eg8,
    input  real  eo8,
    input  real  eg1,
    input  real  eo1,
    output real  out_a,
    output real  out,
    output logic dec,    // 1 = gain 8
    output logic g8_held,
    output real  yc      // corrected output from VCM, V
);

  real vr, vs, vr_cmp;   // reset level, signal level, comparator's sample
  real cin;
  always @* cin = tst ? vtst : col;
  real g, vos, tau, t0;
  logic amp;             // amplify phase running

  // comparator: sample at AZ's end, decide at LAT
  // with REF off, Cr stays on VTH and the threshold is zero
  always @(negedge az) vr_cmp <= cin;
  always @(posedge lat or posedge az or posedge pd_a)
    if (az || pd_a) dec <= 1'b0;
    else dec <= #(TDEC) (vr_cmp - cin) < (ref_on ? THR : 0.0);

  // CDS: VR frozen on Cin when P2 opens, VS read when it closes again
  always @(negedge p2) vr <= cin;
  always @(posedge p2 or posedge p1 or posedge pd_a)
    if (p1 || pd_a) amp <= 1'b0;
    else begin
      vs  <= cin;
      g   <= g1 ? G1 : G8;
      vos <= g1 ? VOS1 : VOS8;
      tau <= g1 ? TAU1 : TAU8;
      t0  <= $realtime;
      amp <= 1'b1;
    end

  // Vout = VCM + Vos_G + G (VR - VS)(1 - exp(-t / tau))
  // S/H tracks OUT_A, holds at SH's opening
  always #(STEP) begin
    if (amp) out_a = vcm + vos + g * (vr - vs) * (1.0 - $exp(-($realtime - t0) / tau));
    else if (p1 || pd_a) out_a = vcm;
    if (sh) out = out_a;
  end
  always @(negedge sh) g8_held <= !g1;

  // Yc = Y (1 - EG) - EO, Y taken from VCM
  always @*
    yc = g8_held ? (out - vcm) * (1.0 - eg8) - eo8
                 : (out - vcm) * (1.0 - eg1) - eo1;

  initial begin
    out_a = 0.0; out = 0.0; dec = 1'b0; g8_held = 1'b0; amp = 1'b0;
    vr = 0.0; vs = 0.0; vr_cmp = 0.0; g = G1; vos = 0.0; tau = TAU1; t0 = 0.0;
  end

endmodule
