// Sequencer bench around the column model
`timescale 1ns / 1ps
module seq_bench;
  localparam real THR = 0.100;     // model's decision threshold, V
  localparam real VCM = 0.9;
  localparam real TOL = 1.0e-3;    // held OUT against VCM + G x drop, V
  localparam int W = 60;           // wake-up counts
  localparam int ROW_OVER = 104;   // count that ends a row
  localparam int STREAM = 12000;   // clocks of the random request stream
  localparam int WATCHDOG = 100000;  // clocks before the bench gives up
  localparam real TDEC = 20.0;     // model's DEC after LAT, ns
  // bench delays on DEC: LAT rises at count 55's edge, count 57's is 100 ns on
  localparam int NDLY = 4;
  real dec_dlys[NDLY] = '{1.0, 70.0, 90.0, 140.0};  // DEC at 21, 90, 110, 160 ns
  localparam real LATE = 100.0 - TDEC;              // a longer delay misses count 57

  typedef enum int {R_OFF, R_WAKE, R_IDLE, R_ROW} rstate_t;

  logic clk = 1'b0, rst_n = 1'b1, pd = 1'b1, row_start = 1'b0, cal = 1'b0;
  logic [1:0] gmode = 2'b00;
  logic p1, p2, g1, az, ref_on, lat, sh, pd_a, pix_rst, pix_tx, gain, valid, ready, miss, tst, ovr;
  logic dec, dec_m, g8_held;
  real col = 1.6, vtst = 1.6, vcm = VCM, out_a, out, yc;
  real dec_dly = 1.0;             // this row's delay on DEC, ns

  int unsigned failures = 0;
  int unsigned edge_no = 0;       // CLK rising edges so far
  bit checking = 1'b0;

  always #25 clk = ~clk;

  seq u_seq (
      .clk, .rst_n, .pd, .row_start, .dec, .gmode, .cal,
      .p1, .p2, .g1, .az, .ref_on, .lat, .sh, .pd_a,
      .pix_rst, .pix_tx, .gain, .valid, .ready, .miss, .tst, .ovr
  );
  column #(.THR(THR), .TDEC(TDEC)) u_col (
      .col, .vcm, .tst, .vtst, .p1, .p2, .g1, .az, .ref_on, .lat, .sh, .pd_a,
      .eg8(0.0), .eo8(0.0), .eg1(0.0), .eo1(0.0),
      .out_a, .out, .dec(dec_m), .g8_held, .yc
  );

  // DEC reaches the sequencer late by the row's delay
  /* verilator lint_off ZERODLY */
  always @(dec_m) dec <= #(dec_dly) dec_m;
  /* verilator lint_on ZERODLY */

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0t: %s", $time, what);
  endtask

  // xorshift32: the same stream in every simulator
  function automatic logic [31:0] xs(input logic [31:0] s);
    s = s ^ (s << 13);
    s = s ^ (s >> 17);
    s = s ^ (s << 5);
    return s;
  endfunction

  // ---- row input: a pixel, or VTST in a calibration row ---------------------
  localparam int NFIXED = 12;
  real fixed_drop[NFIXED] = '{0.0, 0.020, 0.050, 0.095, 0.105, 0.300, 0.500, 1.000,
                              1.300, 0.011, 0.099, 0.700};
  real px_vr = 1.6, px_vs = 1.6;
  int unsigned px_rows = 0;
  logic [31:0] px_s = 32'h0BAD_5EED;
  real next_drop = -1.0;          // a directed case's drop, once
  real next_dly = -1.0;           // a directed case's DEC delay, once
  bit rand_dly = 1'b0;            // the stream's rows draw a DEC delay

  // pick the row's drop and DEC delay at its first edge
  task automatic new_row_input();
    real drop;
    if (next_drop >= 0.0) begin
      drop = next_drop;
      next_drop = -1.0;
    end else if (px_rows < NFIXED) drop = fixed_drop[px_rows];
    else begin
      // 0 to 1.3 V in 1 mV steps, kept 2 mV clear of the threshold
      px_s = xs(px_s);
      drop = real'(px_s % 1301) / 1000.0;
      if (drop > THR - 0.002 && drop < THR + 0.002) drop = THR + 0.010;
    end
    px_s = xs(px_s);
    px_vr = 1.5 + real'(px_s % 201) / 1000.0;
    px_vs = px_vr - drop;
    px_rows++;
    if (next_dly >= 0.0) begin
      dec_dly = next_dly;
      next_dly = -1.0;
    end else if (rand_dly) begin
      px_s = xs(px_s);
      dec_dly = dec_dlys[px_s % NDLY];
    end else dec_dly = 1.0;
  endtask

  always @(posedge pix_rst) col = px_vr;
  always @(posedge pix_tx) col = px_vs;

  // ---- observed counts ------------------------------------------------------
  int unsigned n_req = 0;       // ROW_STARTs sampled outside reset
  int unsigned n_rows = 0;      // rows served: the sequencer's count 0 in a row
  int unsigned n_pix = 0;       // PIX_RST rising
  int unsigned n_miss = 0;      // clocks with MISS high
  int unsigned n_held = 0;      // rows that reached VALID
  int unsigned row_edge = 0;    // edge of the last row start
  int unsigned n_cmp = 0;       // clocks compared
  bit live = 1'b0;              // the last edge was outside reset

  // a row served: the sequencer's count 0 in a row, seen at the next edge
  always @(posedge clk) begin
    edge_no++;
    if (u_seq.state == u_seq.S_ROW && u_seq.cnt == 7'd0) begin
      n_rows++;
      row_edge = edge_no - 1;
    end
  end
  always @(posedge pix_rst) n_pix++;
  always @(posedge miss) if (!live) fail("MISS rose at an edge inside reset");

  // ---- reference: the architecture's rules, edge by edge ---------------------
  rstate_t m_state = R_OFF;
  int m_n = 0;                  // row count, or wake-up count
  bit m_pend = 1'b0, m_owe = 1'b0, m_miss = 1'b0, m_valid = 1'b0, m_gain = 1'b0, m_g8 = 1'b0;
  bit m_r1 = 1'b0, m_r2 = 1'b0; // the two release flops
  // a request's mode: the row's, and the one waiting through wake-up
  logic [1:0] m_gm = 2'b00, m_pgm = 2'b00;
  bit m_cal = 1'b0, m_pcal = 1'b0;
  bit m_dec57 = 1'b0, m_over = 1'b0, m_ovr = 1'b0;
  int unsigned n_cal_rows = 0;  // calibration rows started
  int unsigned cov_wake_extra = 0, cov_last_two = 0, cov_pd_two = 0, cov_pd_pend = 0;
  int unsigned cov_row_miss = 0, cov_off_miss = 0, cov_wake_served = 0;
  int unsigned cov_mode[8] = '{0, 0, 0, 0, 0, 0, 0, 0};  // rows held, by {CAL, GMODE}
  int unsigned cov_late = 0, cov_late_g1 = 0; // held rows with DEC past count 57

  task automatic start_row(input logic [1:0] gm, input bit c);
    m_state = R_ROW;
    m_n = 0;
    m_pend = 1'b0;
    m_gm = gm;
    m_cal = c;
    if (c) n_cal_rows++;
    new_row_input();
    vtst = px_vr;  // the bank's test line at the reset level
  endtask

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      m_r1 = 1'b0; m_r2 = 1'b0; live = 1'b0;
      m_state = R_OFF; m_n = 0; m_pend = 1'b0; m_owe = 1'b0;
      m_miss = 1'b0; m_valid = 1'b0; m_gain = 1'b0; m_g8 = 1'b0;
      m_gm = 2'b00; m_cal = 1'b0; m_pgm = 2'b00; m_pcal = 1'b0; m_over = 1'b0; m_ovr = 1'b0;
    end else if (!m_r2) begin
      // release: two edges still in reset, each request missed
      live = 1'b1;
      m_r2 = m_r1; m_r1 = 1'b1;
      if (row_start) n_req++;
      m_miss = row_start;
      m_owe = 1'b0;
    end else begin
      int lost;
      live = 1'b1;
      lost = 0;
      if (row_start) n_req++;
      if (pd) begin
        // power-down: a request now and one pending are each missed
        lost = int'(row_start) + int'(m_pend);
        if (row_start && m_pend) cov_pd_two++;
        else if (m_pend) cov_pd_pend++;
        else if (row_start) cov_off_miss++;
        m_state = R_OFF; m_n = 0; m_pend = 1'b0; m_valid = 1'b0; m_ovr = 1'b0; m_cal = 1'b0;
      end else begin
        case (m_state)
          R_OFF: begin
            m_state = R_WAKE; m_n = 0; m_pend = row_start;
            m_pgm = gmode; m_pcal = cal;
          end
          R_WAKE: begin
            if (m_n == W - 1) begin
              // this edge is wake-up count W: READY, or the request served
              // with the mode it came with
              if (m_pend && row_start) begin lost = 1; cov_last_two++; end
              if (m_pend) begin start_row(m_pgm, m_pcal); cov_wake_served++; end
              else if (row_start) begin start_row(gmode, cal); cov_wake_served++; end
              else m_state = R_IDLE;
            end else begin
              m_n++;
              if (row_start && m_pend) begin lost = 1; cov_wake_extra++; end
              else if (row_start) begin m_pend = 1'b1; m_pgm = gmode; m_pcal = cal; end
            end
          end
          R_IDLE: if (row_start) start_row(gmode, cal);
          R_ROW: begin
            if (m_n == ROW_OVER - 1) begin
              if (row_start) start_row(gmode, cal);
              else begin m_state = R_IDLE; m_cal = 1'b0; end
            end else begin
              m_n++;
              if (row_start) begin lost = 1; cov_row_miss++; end
              // the decision is DEC as it stands at count 57's edge
              if (m_n == 45) vtst = px_vs;  // the known input, before count 50
              if (m_n == 57) m_dec57 = dec;
              if (m_n == 59) begin
                m_g8 = (m_gm == 2'b01) ? 1'b0 : (m_gm == 2'b10) ? 1'b1 : m_dec57;
                m_over = (m_gm == 2'b10) && !m_dec57;
              end
              if (m_n == 61) begin m_valid = 1'b0; m_ovr = 1'b0; end
              if (m_n == 101) begin m_valid = 1'b1; m_gain = m_g8; m_ovr = m_over; end
            end
          end
        endcase
      end
      // one MISS a clock; a second lost request pulses a clock later
      lost += int'(m_owe);
      m_miss = lost > 0;
      m_owe = lost > 1;
    end
  end

  // outputs that the reference asks for
  localparam int NO = 16;
  string onames[NO] = '{"P1", "P2", "G1", "AZ", "REF", "LAT", "SH", "PD_A",
                        "PIX_RST", "PIX_TX", "GAIN", "VALID", "READY", "MISS", "TST", "OVR"};

  function automatic logic [NO-1:0] expected();
    logic e_p1, e_p2, e_g1, e_az, e_ref, e_lat, e_sh, e_pda, e_prst, e_ptx, e_rdy, e_tst;
    int n;
    n = m_n;
    // power-down, reset and wake-up
    e_p1 = 1; e_g1 = 1; e_az = 1; e_p2 = 0; e_sh = 0; e_lat = 0; e_ref = 0;
    e_prst = 0; e_ptx = 0; e_rdy = 0; e_tst = 0;
    e_pda = (m_state == R_OFF);
    if (m_state == R_IDLE) begin
      e_p2 = 1; e_rdy = 1;
    end else if (m_state == R_ROW) begin
      e_prst = n < 10 && !m_cal;          // on at 0, off at 10; none in calibration
      e_p1 = n < 30 || n >= 102;          // off at 30, back at 102
      e_az = n < 28 || n >= 102;          // off at 28, back at 102
      e_p2 = n < 31 || n >= 61;           // off at 31, on at 61
      e_ptx = n >= 32 && n < 42 && !m_cal; // 32 to 42
      e_tst = m_cal;                      // the whole calibration row
      e_ref = n >= 50 && n < 60;          // on at 50, off at 60
      e_lat = n >= 55 && n < 60;          // on at 55, off at 60
      e_g1 = n < 59 || n >= 102 || !m_g8; // off at 59 if gain 8
      e_sh = n >= 61 && n < 101;          // on at 61, off at 101
    end
    return {e_p1, e_p2, e_g1, e_az, e_ref, e_lat, e_sh, e_pda, e_prst, e_ptx,
            m_gain, m_valid, e_rdy, m_miss, e_tst, m_ovr};
  endfunction

  function automatic string where();
    case (m_state)
      R_OFF:  return "power-down";
      R_WAKE: return $sformatf("wake-up count %0d", m_n);
      R_IDLE: return "idle";
      default: return $sformatf("row count %0d", m_n);
    endcase
  endfunction

  // compare every output once a clock, half a clock after the edge
  wire [NO-1:0] outs = {p1, p2, g1, az, ref_on, lat, sh, pd_a, pix_rst, pix_tx,
                        gain, valid, ready, miss, tst, ovr};
  always @(negedge clk) if (checking) begin
    logic [NO-1:0] e;
    e = expected();
    n_cmp++;
    for (int i = 0; i < NO; i++)
      if (outs[NO-1-i] !== e[NO-1-i])
        fail($sformatf("%s: %s is %b, expected %b", where(), onames[i],
                       outs[NO-1-i], e[NO-1-i]));
    if (az === 1'b1 && ref_on === 1'b1) fail($sformatf("%s: R4, REF high with AZ high", where()));
    if (miss === 1'b1) n_miss++;
    // held sample: gain, decision and OUT
    if (m_state == R_ROW && m_n == 101) begin
      real drop, want;
      bit g8, adaptive, late;
      drop = px_vr - px_vs;
      adaptive = m_gm == 2'b00 || m_gm == 2'b11;
      late = dec_dly > LATE;
      g8 = m_g8;
      want = VCM + (g8 ? 8.0 : 1.0) * drop;
      n_held++;
      cov_mode[{m_cal, m_gm}]++;
      if (late) cov_late++;
      if (late && adaptive && drop < THR) cov_late_g1++;
      // adaptive, DEC in time: the gain follows the drop and the model's DEC
      if (adaptive && !late && gain !== (drop < THR))
        fail($sformatf("row with drop %.4f V: GAIN %b, expected %b", drop, gain, drop < THR));
      if (adaptive && !late && gain !== dec)
        fail($sformatf("row with drop %.4f V: GAIN %b, model's DEC %b", drop, gain, dec));
      // forced gain 8: OVR exactly when the drop is above the threshold (DEC in time)
      if (m_gm == 2'b10 && !late && ovr !== (drop >= THR))
        fail($sformatf("gain-8 row with drop %.4f V: OVR %b", drop, ovr));
      if (g8_held !== g8)
        fail($sformatf("row with drop %.4f V: model held gain-8 flag %b, expected %b",
                       drop, g8_held, g8));
      // an over-range row may be clipped, never above its line
      if (m_over ? out > want + TOL : (out > want + TOL || out < want - TOL))
        fail($sformatf("row with drop %.4f V, GMODE %b, CAL %b: OUT %.6f V, expected %.6f V",
                       drop, m_gm, m_cal, out, want));
    end
  end

  // R4 on every edge of AZ or REF (1 ps later, past any same-time ordering)
  always @(az or ref_on) if (checking) begin
    #0.001;
    if (az === 1'b1 && ref_on === 1'b1) fail("R4: REF high with AZ high (edge)");
  end

  // ---- stimulus ---------------------------------------------------------------
  // inputs change 1 ns after CLK's falling edge, past the checker; each call
  // is one rising edge
  task automatic cyc(input logic p, input logic r);
    pd = p;
    row_start = r;
    @(negedge clk);
    #1;
  endtask

  // a request with its mode; the mode pins then take other values
  task automatic cyc_m(input logic p, input logic [1:0] gm, input logic c);
    gmode = gm;
    cal = c;
    cyc(p, 1'b1);
    gmode = ~gm;
    cal = ~c;
  endtask

  task automatic run(input int k);
    repeat (k) cyc(pd, 1'b0);
  endtask

  // to idle or power-down with nothing pending or owed
  task automatic settle();
    int k;
    k = 0;
    do begin
      cyc(pd, 1'b0);
      k++;
    end while (!((m_state == R_IDLE || m_state == R_OFF) && !m_pend && !m_owe) && k < 400);
    if (k >= 400) fail("settle: the reference never came to rest");
    cyc(pd, 1'b0);
  endtask

  task automatic to_off();
    repeat (3) cyc(1'b1, 1'b0);
  endtask

  task automatic to_idle();
    if (m_state == R_ROW || m_state == R_IDLE) settle();
    else begin
      cyc(1'b0, 1'b0);
      run(W + 1);
    end
    if (ready !== 1'b1) fail("to_idle: READY low after wake-up");
  endtask

  int unsigned c_req, c_rows, c_miss, n_cases = 0;
  string c_name;

  task automatic case_begin(string name);
    c_name = name;
    c_req = n_req;
    c_rows = n_rows;
    c_miss = n_miss;
  endtask

  // want_edge: the edge of the last row start, 0 for none checked
  task automatic case_end(input int want_rows, input int want_miss,
                          input int unsigned want_edge = 0);
    int unsigned dr, dm, dq;
    settle();
    dq = n_req - c_req;
    dr = n_rows - c_rows;
    dm = n_miss - c_miss;
    n_cases++;
    $display("case %s: requests %0d, rows %0d, MISS %0d", c_name, dq, dr, dm);
    if (dr != want_rows) fail($sformatf("case %s: %0d rows, expected %0d", c_name, dr, want_rows));
    if (dm != want_miss) fail($sformatf("case %s: %0d MISS, expected %0d", c_name, dm, want_miss));
    if (want_edge != 0 && row_edge != want_edge)
      fail($sformatf("case %s: row started at edge %0d, expected %0d", c_name, row_edge, want_edge));
    if (dq != dr + dm)
      fail($sformatf("case %s: %0d requests against %0d rows and %0d MISS", c_name, dq, dr, dm));
  endtask

  // R9: PD falls at offset clocks after the ROW_START (negative: before)
  task automatic pd_fall_case(input int offset);
    int unsigned e0;
    to_off();
    case (offset)
      -1: case_begin("R9 PD falling a clock before a ROW_START");
      0: case_begin("R9 PD falling with a ROW_START");
      1: case_begin("R9 PD falling a clock after a ROW_START");
      default: case_begin($sformatf("R9 PD falling %0d clocks after a ROW_START", offset));
    endcase
    if (offset < 0) begin
      cyc(1'b0, 1'b0); e0 = edge_no;
      run(-offset - 1);
      cyc(1'b0, 1'b1);
    end else if (offset == 0) begin
      cyc(1'b0, 1'b1); e0 = edge_no;
    end else begin
      cyc(1'b1, 1'b1);
      repeat (offset - 1) cyc(1'b1, 1'b0);
      cyc(1'b0, 1'b0); e0 = edge_no;
    end
    run(W + 2);
    if (offset <= 0) case_end(1, 0, e0 + W);
    else case_end(0, 1);
  endtask

  // reset asserted now, with requests through it and its release
  task automatic reset_case(string name);
    int unsigned m0;
    case_begin({"R9 RST_N in ", name});
    m0 = n_miss;
    #7 rst_n = 1'b0;
    @(negedge clk);
    cyc(pd, 1'b1);
    cyc(pd, 1'b0);
    cyc(pd, 1'b1);
    #10 rst_n = 1'b1;
    @(negedge clk);      // release edge 1, a request held high: missed
    cyc(pd, 1'b1);       // release edge 2: missed
    if (n_miss - m0 != 2) fail($sformatf("%s: %0d MISS in the release, expected 2", name, n_miss - m0));
    row_start = 1'b0;
    case_end(0, 2);
    to_idle();
  endtask

  int unsigned row_counts[7] = '{5, 31, 56, 59, 62, 101, 103};

  // one row in a mode, from idle: drop in V, DEC's delay in ns
  task automatic mode_row(input logic [1:0] gm, input logic c, input real drop, input real dly,
                          input string what);
    int unsigned e0;
    to_idle();
    case_begin($sformatf("GMODE %b, CAL %b, %s", gm, c, what));
    next_drop = drop;
    next_dly = dly;
    cyc_m(1'b0, gm, c); e0 = edge_no;
    run(ROW_OVER - 1);
    case_end(1, 0, e0);
  endtask

  initial begin
    int unsigned e0, s_req, s_rows, s_miss;
    int unsigned cov0[7], cov[7];
    logic [31:0] s;
    int pd_left;
    int rate;
    $timeformat(-9, 0, " ns", 0);

    // power-up reset, released into power-down
    #5 rst_n = 1'b0;
    checking = 1'b1;
    repeat (3) @(negedge clk);
    #10 rst_n = 1'b1;
    @(negedge clk);
    run(4);

    case_begin("R9 ROW_START while PD is high");
    cyc(1'b1, 1'b1);
    cyc(1'b1, 1'b0);
    cyc(1'b1, 1'b1);
    case_end(0, 2);

    // PD falling a clock before, with, and one and two clocks after a ROW_START
    pd_fall_case(-1);
    pd_fall_case(0);
    pd_fall_case(1);
    pd_fall_case(2);

    to_off();
    case_begin("R9 PD rising with a request pending");
    cyc(1'b0, 1'b1);
    run(20);
    cyc(1'b1, 1'b0);
    case_end(0, 1);

    to_idle();
    case_begin("R9 ROW_START at count 103");
    cyc(1'b0, 1'b1); e0 = edge_no;
    run(102);
    cyc(1'b0, 1'b1);
    case_end(1, 1, e0);

    to_idle();
    case_begin("R9 ROW_START at count 104");
    cyc(1'b0, 1'b1); e0 = edge_no;
    run(103);
    cyc(1'b0, 1'b1);
    case_end(2, 0, e0 + ROW_OVER);

    to_idle();
    case_begin("ROW_START during a row at counts 1, 60, 101");
    cyc(1'b0, 1'b1);
    cyc(1'b0, 1'b1);
    run(58);
    cyc(1'b0, 1'b1);
    run(40);
    cyc(1'b0, 1'b1);
    case_end(1, 3);

    // R24
    to_off();
    case_begin("R24 second ROW_START during wake-up");
    cyc(1'b0, 1'b1); e0 = edge_no;
    run(19);
    cyc(1'b0, 1'b1);
    case_end(1, 1, e0 + W);

    to_off();
    case_begin("R24 pending and a ROW_START at wake-up's last count");
    cyc(1'b0, 1'b1); e0 = edge_no;
    run(W - 1);
    cyc(1'b0, 1'b1);
    case_end(1, 1, e0 + W);

    to_off();
    case_begin("R24 pending and a ROW_START a clock before wake-up's end");
    cyc(1'b0, 1'b1); e0 = edge_no;
    run(W - 2);
    cyc(1'b0, 1'b1);
    case_end(1, 1, e0 + W);

    to_off();
    case_begin("ROW_START alone at wake-up's last count");
    cyc(1'b0, 1'b0); e0 = edge_no;
    run(W - 1);
    cyc(1'b0, 1'b1);
    case_end(1, 0, e0 + W);

    to_off();
    case_begin("R24 three ROW_STARTs during wake-up");
    cyc(1'b0, 1'b1); e0 = edge_no;
    run(9);
    cyc(1'b0, 1'b1);
    run(19);
    cyc(1'b0, 1'b1);
    case_end(1, 2, e0 + W);

    to_off();
    case_begin("R24 PD rising with a request pending and a new one");
    cyc(1'b0, 1'b1);
    run(19);
    cyc(1'b1, 1'b1);
    case_end(0, 2);

    to_off();
    case_begin("R24 PD rising with two, more requests while PD is high");
    cyc(1'b0, 1'b1);
    run(19);
    cyc(1'b1, 1'b1);
    cyc(1'b1, 1'b1);
    cyc(1'b1, 1'b1);
    cyc(1'b1, 1'b0);
    case_end(0, 4);

    to_off();
    case_begin("R24 PD rising with two, then falling with a request");
    cyc(1'b0, 1'b1);
    run(19);
    cyc(1'b1, 1'b1);
    cyc(1'b0, 1'b1); e0 = edge_no;
    run(W + 2);
    case_end(1, 2, e0 + W);

    // RST_N in each phase: power-down, wake-up, idle, a row at several counts
    to_off();
    pd = 1'b1;
    reset_case("power-down");
    to_off();
    cyc(1'b0, 1'b0);
    run(20);
    reset_case("wake-up");
    run(5);
    reset_case("idle");
    foreach (row_counts[i]) begin
      cyc(1'b0, 1'b1);
      run(row_counts[i]);
      reset_case($sformatf("row count %0d", row_counts[i]));
    end

    // every mode: a small and a large drop
    for (int m = 0; m < 8; m++) begin
      mode_row(2'(m), m[2], 0.050, 1.0, "50 mV");
      mode_row(2'(m), m[2], 0.500, 1.0, "500 mV");
    end
    // R5: DEC before count 57 serves, after it falls back to gain 1
    foreach (dec_dlys[i]) begin
      mode_row(2'b00, 1'b0, 0.050, dec_dlys[i], $sformatf("50 mV, DEC %0.0f ns late", dec_dlys[i]));
      mode_row(2'b10, 1'b1, 0.050, dec_dlys[i], $sformatf("50 mV, DEC %0.0f ns late", dec_dlys[i]));
    end
    // a forced gain-8 row on a large drop, then a row that must recover
    to_idle();
    case_begin("forced gain 8 on 1.0 V, then an adaptive 20 mV row");
    next_drop = 1.0;
    cyc_m(1'b0, 2'b10, 1'b0);
    run(ROW_OVER - 1);
    next_drop = 0.020;
    cyc_m(1'b0, 2'b00, 1'b0); e0 = edge_no;
    run(ROW_OVER - 1);
    case_end(2, 0, e0);
    // a calibration request waits through wake-up with its mode
    to_off();
    case_begin("a calibration request at gain 1 through wake-up");
    next_drop = 0.500;
    cyc_m(1'b0, 2'b01, 1'b1); e0 = edge_no;
    run(W + ROW_OVER);
    case_end(1, 0, e0 + W);
    to_off();
    case_begin("a gain-8 request during wake-up, other modes after it");
    cyc(1'b0, 1'b0); e0 = edge_no;
    run(9);
    next_drop = 0.300;
    cyc_m(1'b0, 2'b10, 1'b0);
    run(5);
    cyc_m(1'b0, 2'b01, 1'b1);
    run(W);
    case_end(1, 1, e0 + W);

    // scoreboard over a seeded random request stream
    to_off();
    rand_dly = 1'b1;
    s_req = n_req; s_rows = n_rows; s_miss = n_miss;
    cov0 = '{cov_wake_extra, cov_last_two, cov_pd_two, cov_pd_pend, cov_row_miss,
             cov_off_miss, cov_wake_served};
    s = 32'h5EED_0024;
    pd_left = 10;
    rate = 40;
    for (int i = 0; i < STREAM; i++) begin
      logic p, r;
      p = pd;
      if (pd_left == 0) begin
        p = !pd;
        s = xs(s);
        // PD low: half the spans short, most ending inside wake-up
        if (p) pd_left = 1 + int'(s % 30);
        else if (s[31]) pd_left = 1 + int'(s % 70);
        else pd_left = W + int'(s % 600);
      end
      pd_left--;
      if (i % 250 == 0) begin
        s = xs(s);
        case (s % 5)
          0: rate = 2;
          1: rate = 5;
          2: rate = 20;
          3: rate = 60;
          default: rate = 300;
        endcase
      end
      s = xs(s);
      r = (s % rate) == 0;
      // each clock a new mode on the pins: only a request's counts
      gmode = s[9:8];
      cal = s[10];
      cyc(p, r);
    end
    cyc(1'b0, 1'b0);
    settle();
    run(10);
    begin
      int unsigned dq, dr, dm;
      dq = n_req - s_req;
      dr = n_rows - s_rows;
      dm = n_miss - s_miss;
      $display("scoreboard: %0d clocks, requests %0d, rows served %0d, MISS pulses %0d",
               STREAM, dq, dr, dm);
      if (dq != dr + dm)
        fail($sformatf("scoreboard: %0d requests against %0d rows and %0d MISS", dq, dr, dm));
    end
    // every request rule reached by the stream
    cov = '{cov_wake_extra, cov_last_two, cov_pd_two, cov_pd_pend, cov_row_miss,
            cov_off_miss, cov_wake_served};
    foreach (cov[i]) cov[i] -= cov0[i];
    $display("stream cover: wake-up extra %0d, pending and a request at wake-up's end %0d, PD rising with two %0d, PD rising with one pending %0d, MISS in a row %0d, MISS in power-down %0d, served at wake-up's end %0d",
             cov[0], cov[1], cov[2], cov[3], cov[4], cov[5], cov[6]);
    foreach (cov[i])
      if (cov[i] == 0) fail($sformatf("stream cover: case %0d never reached", i));
    $display("mode cover (rows held, CAL GMODE 000 to 111): %0d %0d %0d %0d %0d %0d %0d %0d; DEC past count 57: %0d, of them adaptive below the threshold %0d",
             cov_mode[0], cov_mode[1], cov_mode[2], cov_mode[3], cov_mode[4], cov_mode[5],
             cov_mode[6], cov_mode[7], cov_late, cov_late_g1);
    foreach (cov_mode[i])
      if (cov_mode[i] == 0) fail($sformatf("mode cover: CAL GMODE %b never held", 3'(i)));
    if (cov_late_g1 == 0) fail("cover: no adaptive row with a late DEC");
    if (n_pix + n_cal_rows != n_rows)
      fail($sformatf("%0d PIX_RST and %0d calibration rows against %0d rows", n_pix, n_cal_rows, n_rows));
    $display("checked: %0d cases, %0d clocks, %0d held rows, %0d requests in all",
             n_cases, n_cmp, n_held, n_req);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    repeat (WATCHDOG) @(posedge clk);
    fail("watchdog: the bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
