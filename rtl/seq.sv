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
    // switch phases, 1 = closed / active, each to a 1.2 -> 3.3 V shifter
    output logic p1,
    output logic p2,
    output logic g1,
    output logic az,
    output logic ref_on,
    output logic lat,
    output logic sh,
    output logic pd_a,       // analog power-down, to the bias
    // row driver requests and status
    output logic pix_rst,
    output logic pix_tx,
    output logic gain,       // 1 = the held sample was taken at gain 8
    output logic valid,      // a sample is held
    output logic ready,      // powered, woken and idle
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

  // next state and the requests
  always_comb begin
    state_d   = state;
    cnt_d     = cnt;
    pending_d = pending;
    gain8_d   = gain8;
    lost      = 2'd0;
    gain_d    = gain;
    valid_d   = valid;
    if (pd) begin
      // power-down wins: a request now, and one still pending, are each missed
      state_d   = S_OFF;
      cnt_d     = '0;
      pending_d = 1'b0;
      lost      = {1'b0, row_start} + {1'b0, pending};
      valid_d   = 1'b0;  // a row is abandoned; a held sample droops unbiased
    end else begin
      unique case (state)
        S_OFF: begin
          state_d   = S_WAKE;
          cnt_d     = '0;
          pending_d = row_start;  // a request in the clock that PD falls is kept
        end
        S_WAKE: begin
          if (cnt == 7'(W - 1)) begin
            if (pending | row_start) begin
              state_d   = S_ROW;
              cnt_d     = '0;
              pending_d = 1'b0;
              gain8_d   = 1'b0;
              lost      = {1'b0, pending & row_start};  // serve one, miss the other
            end else begin
              state_d = S_IDLE;
            end
          end else begin
            cnt_d     = cnt + 7'd1;
            pending_d = pending | row_start;
            lost      = {1'b0, pending & row_start};  // one request waits, not two
          end
        end
        S_IDLE: begin
          if (row_start) begin
            state_d = S_ROW;
            cnt_d   = '0;
            gain8_d = 1'b0;
          end
        end
        S_ROW: begin
          if (cnt == 7'(ROW_LAST)) begin
            if (row_start) begin
              cnt_d   = '0;
              gain8_d = 1'b0;
            end else begin
              state_d = S_IDLE;
            end
          end else begin
            cnt_d = cnt + 7'd1;
            lost  = {1'b0, row_start};
          end
          if (cnt_d == 7'd59 && state_d == S_ROW) gain8_d = dec_s2;
          if (cnt_d == 7'd61 && state_d == S_ROW) valid_d = 1'b0;
          if (cnt_d == 7'd101 && state_d == S_ROW) begin
            valid_d = 1'b1;
            gain_d  = gain8_d;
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
  logic p1_d, p2_d, g1_d, az_d, ref_d, lat_d, sh_d, pda_d, prst_d, ptx_d;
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
    pda_d  = (state_d == S_OFF);
    if (state_d == S_IDLE) begin
      p2_d = 1'b1;  // idle auto-zero with Cin on the column
    end else if (state_d == S_ROW) begin
      p1_d   = (cnt_d < 7'd30) || (cnt_d >= 7'd102);
      az_d   = p1_d;
      p2_d   = (cnt_d < 7'd31) || (cnt_d >= 7'd61);
      g1_d   = (cnt_d < 7'd59) || (cnt_d >= 7'd102) || !gain8_d;
      ref_d  = (cnt_d >= 7'd50) && (cnt_d < 7'd60);
      lat_d  = (cnt_d >= 7'd55) && (cnt_d < 7'd60);
      sh_d   = (cnt_d >= 7'd61) && (cnt_d < 7'd101);
      prst_d = (cnt_d < 7'd10);
      ptx_d  = (cnt_d >= 7'd32) && (cnt_d < 7'd42);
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
      miss    <= 1'b0;
      gain    <= 1'b0;
      valid   <= 1'b0;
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
    end else if (!rst_q) begin
      // reset still being released: hold the reset values, miss nothing
      state   <= S_OFF;
      cnt     <= '0;
      pending <= 1'b0;
      owe     <= 1'b0;
      miss    <= 1'b0;
    end else begin
      state   <= state_d;
      cnt     <= cnt_d;
      pending <= pending_d;
      owe     <= owe_d;
      gain8   <= gain8_d;
      miss    <= miss_d;
      gain    <= gain_d;
      valid   <= valid_d;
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
    end
  end

endmodule
