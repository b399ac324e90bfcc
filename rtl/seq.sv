// Sakavel sequencer
`timescale 1ns / 1ps
module seq #(
    parameter int unsigned W = 60  // wake-up counts
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,         // 1 = power down (synchronous)
    input  logic row_start,  // one-clock request (synchronous)
    input  logic dec,        // comparator decision, 1 = gain 8 (asynchronous)
    input  logic [1:0] gmode,  // with ROW_START: 00, 11 adaptive; 01 gain 1; 10 gain 8
    input  logic cal,        // with ROW_START: 1 = calibration row from VTST
    // switch phases, 1 = closed / active, each to a 1.2 -> 3.3 V shifter
    output logic p1,
    output logic p2,
    output logic g1,
    output logic az,
    output logic ref_on,
    output logic lat,
    output logic sh,
    output logic pd_a,       // analog power-down, to the bias
    output logic tst,        // VTST to COL, closed for a whole calibration row
    // row driver requests and status
    output logic pix_rst,
    output logic pix_tx,
    output logic gain,       // 1 = the held sample was taken at gain 8
    output logic valid,      // a sample is held
    output logic ready,      // powered, woken and idle
    output logic ovr,        // with VALID: forced gain 8 on a drop above VTH
    output logic miss        // high one clock for each ROW_START dropped
);

  typedef enum logic [1:0] {
    S_OFF  = 2'd0,  // powered down (also the reset state)
    S_WAKE = 2'd1,
    S_IDLE = 2'd2,
    S_ROW  = 2'd3
  } state_t;

  localparam int unsigned ROW_LAST = 103;

  // reset: asynchronous assert, synchronous release
  logic rst_s1, rst_q;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_s1 <= 1'b0;
      rst_q  <= 1'b0;
    end else begin
      rst_s1 <= 1'b1;
      rst_q  <= rst_s1;
    end
  end

  state_t state, state_d;
  logic [6:0] cnt, cnt_d;      // row count, or wake-up count
  logic pending, pending_d;    // a request held through wake-up
  logic dec_s1, dec_s2;        // decision synchroniser (counts 57, 58)
  logic gain8, gain8_d;        // decision taken for the current row
  logic miss_d, gain_d, valid_d;
  logic owe, owe_d;            // a second MISS still to pulse
  logic [1:0] lost;            // requests dropped at this edge
  // a request's mode: the row's, and the one waiting through wake-up
  logic [1:0] gm, gm_d, pgm, pgm_d;
  logic rcal, rcal_d, pcal, pcal_d;
  logic over, over_d, ovr_d;   // this row's over-range, and the flag held

  // next state and the requests
  always_comb begin
    state_d   = state;
    cnt_d     = cnt;
    pending_d = pending;
    gain8_d   = gain8;
    lost      = 2'd0;
    gain_d    = gain;
    valid_d   = valid;
    ovr_d     = ovr;
    gm_d      = gm;
    rcal_d    = rcal;
    pgm_d     = pgm;
    pcal_d    = pcal;
    over_d    = over;
    if (pd) begin
      // power-down wins: a request now, and one still pending, are each missed
      state_d   = S_OFF;
      cnt_d     = '0;
      pending_d = 1'b0;
      lost      = {1'b0, row_start} + {1'b0, pending};
      valid_d   = 1'b0;  // a row is abandoned; a held sample droops unbiased
      ovr_d     = 1'b0;
      rcal_d    = 1'b0;
    end else begin
      unique case (state)
        S_OFF: begin
          state_d   = S_WAKE;
          cnt_d     = '0;
          pending_d = row_start;  // a request in the clock that PD falls is kept
          pgm_d     = gmode;
          pcal_d    = cal;
        end
        S_WAKE: begin
          if (cnt == 7'(W - 1)) begin
            if (pending | row_start) begin
              state_d   = S_ROW;
              cnt_d     = '0;
              pending_d = 1'b0;
              gain8_d   = 1'b0;
              gm_d      = pending ? pgm : gmode;
              rcal_d    = pending ? pcal : cal;
              lost      = {1'b0, pending & row_start};  // serve one, miss the other
            end else begin
              state_d = S_IDLE;
            end
          end else begin
            cnt_d     = cnt + 7'd1;
            pending_d = pending | row_start;
            if (!pending) begin
              pgm_d  = gmode;
              pcal_d = cal;
            end
            lost      = {1'b0, pending & row_start};  // one request waits, not two
          end
        end
        S_IDLE: begin
          if (row_start) begin
            state_d = S_ROW;
            cnt_d   = '0;
            gain8_d = 1'b0;
            gm_d    = gmode;
            rcal_d  = cal;
          end
        end
        S_ROW: begin
          if (cnt == 7'(ROW_LAST)) begin
            if (row_start) begin
              cnt_d   = '0;
              gain8_d = 1'b0;
              gm_d    = gmode;
              rcal_d  = cal;
            end else begin
              state_d = S_IDLE;
              rcal_d  = 1'b0;
            end
          end else begin
            cnt_d = cnt + 7'd1;
            lost  = {1'b0, row_start};
          end
          // gain at count 59: forced, or the synchronised decision
          if (cnt_d == 7'd59 && state_d == S_ROW) begin
            unique case (gm)
              2'b01:   gain8_d = 1'b0;
              2'b10:   gain8_d = 1'b1;
              default: gain8_d = dec_s2;
            endcase
            over_d = (gm == 2'b10) && !dec_s2;
          end
          if (cnt_d == 7'd61 && state_d == S_ROW) begin
            valid_d = 1'b0;
            ovr_d   = 1'b0;
          end
          if (cnt_d == 7'd101 && state_d == S_ROW) begin
            valid_d = 1'b1;
            gain_d  = gain8_d;
            ovr_d   = over_d;
          end
        end
        default: state_d = S_OFF;
      endcase
    end
    // one MISS pulse a lost request: a second one waits a clock
    miss_d = (lost != 2'd0) | owe;
    owe_d  = ({1'b0, lost} + {2'b00, owe}) > 3'd1;
  end

  // the phases that the next count (or state) asks for
  logic p1_d, p2_d, g1_d, az_d, ref_d, lat_d, sh_d, pda_d, prst_d, ptx_d, tst_d;
  always_comb begin
    // power-down, reset and wake-up: bias off (or starting), OTA and comparator
    // in auto-zero, Cin floating, hold cap held
    p1_d   = 1'b1;
    g1_d   = 1'b1;
    az_d   = 1'b1;
    p2_d   = 1'b0;
    sh_d   = 1'b0;
    lat_d  = 1'b0;
    ref_d  = 1'b0;
    prst_d = 1'b0;
    ptx_d  = 1'b0;
    tst_d  = 1'b0;
    pda_d  = (state_d == S_OFF);
    if (state_d == S_IDLE) begin
      p2_d = 1'b1;  // idle auto-zero with Cin on the column
    end else if (state_d == S_ROW) begin
      p1_d   = (cnt_d < 7'd30) || (cnt_d >= 7'd102);
      // AZ releases two counts before P1: its kick on COL has settled
      // through the pixel's follower by the time P2 opens at count 31
      az_d   = (cnt_d < 7'd28) || (cnt_d >= 7'd102);
      p2_d   = (cnt_d < 7'd31) || (cnt_d >= 7'd61);
      g1_d   = (cnt_d < 7'd59) || (cnt_d >= 7'd102) || !gain8_d;
      ref_d  = (cnt_d >= 7'd50) && (cnt_d < 7'd60);
      lat_d  = (cnt_d >= 7'd55) && (cnt_d < 7'd60);
      sh_d   = (cnt_d >= 7'd61) && (cnt_d < 7'd101);
      // a calibration row selects no pixel: VTST drives COL
      prst_d = (cnt_d < 7'd10) && !rcal_d;
      ptx_d  = (cnt_d >= 7'd32) && (cnt_d < 7'd42) && !rcal_d;
      tst_d  = rcal_d;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dec_s1 <= 1'b0;
      dec_s2 <= 1'b0;
    end else begin
      dec_s1 <= dec;
      dec_s2 <= dec_s1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= S_OFF;
      cnt     <= '0;
      pending <= 1'b0;
      owe     <= 1'b0;
      gain8   <= 1'b0;
      gm      <= 2'b00;
      rcal    <= 1'b0;
      pgm     <= 2'b00;
      pcal    <= 1'b0;
      over    <= 1'b0;
      miss    <= 1'b0;
      gain    <= 1'b0;
      valid   <= 1'b0;
      ovr     <= 1'b0;
      ready   <= 1'b0;
      p1      <= 1'b1;
      p2      <= 1'b0;
      g1      <= 1'b1;
      az      <= 1'b1;
      ref_on  <= 1'b0;
      lat     <= 1'b0;
      sh      <= 1'b0;
      pd_a    <= 1'b1;
      pix_rst <= 1'b0;
      pix_tx  <= 1'b0;
      tst     <= 1'b0;
    end else if (!rst_q) begin
      // reset still being released: hold the reset values, miss a request
      state   <= S_OFF;
      cnt     <= '0;
      pending <= 1'b0;
      owe     <= 1'b0;
      miss    <= row_start;
    end else begin
      state   <= state_d;
      cnt     <= cnt_d;
      pending <= pending_d;
      owe     <= owe_d;
      gain8   <= gain8_d;
      gm      <= gm_d;
      rcal    <= rcal_d;
      pgm     <= pgm_d;
      pcal    <= pcal_d;
      over    <= over_d;
      miss    <= miss_d;
      gain    <= gain_d;
      valid   <= valid_d;
      ovr     <= ovr_d;
      ready   <= (state_d == S_IDLE);
      p1      <= p1_d;
      p2      <= p2_d;
      g1      <= g1_d;
      az      <= az_d;
      ref_on  <= ref_d;
      lat     <= lat_d;
      sh      <= sh_d;
      pd_a    <= pda_d;
      pix_rst <= prst_d;
      pix_tx  <= ptx_d;
      tst     <= tst_d;
    end
  end

endmodule
