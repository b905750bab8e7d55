`timescale 1ns/1ps

// Self-check of tdc_ctrl against a behavioural column (ring, counter, STOP
// sampler, Vernier). Prints failures and reset_unknowns.

module ctrl_tb;

  logic        CLK = 1'b0;
  logic        RST_N;
  logic        MODE = 1'b0;
  logic [7:0]  SLOT = 8'd20;
  logic        DONE = 1'b0;
  logic [7:0]  PH;
  logic [4:0]  CNT;
  logic [7:0]  SMP = 8'hf0;
  logic [23:0] VT = '0;

  wire        ARM, FRST, TM, TM_SAME, WIN, VALID, HIT, TVALID, TERR;
  wire [2:0]  TM_SEL;
  wire [1:0]  TM_DITHER;
  wire [14:0] CODE;
  wire [12:0] CRS;
  wire [4:0]  FINE;
  wire [13:0] NWIN;
  wire [63:0] KQ;
  wire [6:0]  F0Q;

  tdc_ctrl dut (.*);

  always #5 CLK = ~CLK;

  int failures = 0;
  int reset_unknowns = 0;

  task automatic check(input string what, input longint got, input longint want);
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %0d, want %0d", what, got, want);
    end else
      $display("ok   %s: %0d", what, got);
  endtask

  // behavioural ring and counter

  realtime tau = 0.156;
  int      tick = -1;
  bit      running = 1'b0;

  function automatic logic [7:0] ring_state(input int n);
    int p = (n < 0) ? 7 : n % 8;
    logic [7:0] s = '0;
    for (int i = 0; i < 4; i++)
      s[(p - i + 8) % 8] = 1'b1;
    return s;
  endfunction

  always_comb begin
    PH  = ring_state(tick);
    CNT = (tick < 0) ? 5'd0 : 5'((tick / 8 + 1) % 32);
  end

  always begin
    wait (running);
    #(tau);
    if (running)
      tick++;
  end

  always @(posedge FRST) begin
    running = 1'b0;
    tick = -1;
    DONE = 1'b0;
    VT = '0;
    SMP = 8'hf0;
  end

  // Vernier result with one bubble, so the count of ones is what matters
  function automatic logic [23:0] thermometer(input int f);
    logic [23:0] v = '0;
    for (int i = 0; i < f; i++)
      v[i] = 1'b1;
    if (f >= 3) begin
      v[f-2] = 1'b0;
      v[f]   = 1'b1;
    end
    return v;
  endfunction

  // normal conversions: intervals queued by the test, none means no START

  realtime shots[$];
  int      fine_shot[$];
  int      freeze_shot[$];
  int      sp1_tick;

  always @(posedge ARM) begin
    realtime interval;
    int f, freeze;
    if (!TM && shots.size() > 0) begin
      interval = shots.pop_front();
      f = fine_shot.pop_front();
      freeze = freeze_shot.pop_front();
      #5 running = 1'b1;
      #(interval);
      SMP = ring_state(tick);
      sp1_tick = tick + 1;
      wait (tick == sp1_tick + freeze);
      running = 1'b0;
      #10 VT = thermometer(f);
      DONE = 1'b1;
    end
  end

  // test mode: window count and pair conversions

  int      f_pair [9][4];
  int      window_ticks;
  int      silent_pair = -1;
  realtime win_rise;
  realtime win_width;

  always @(posedge WIN) win_rise = $realtime;

  always @(posedge WIN) begin
    #0.01;
    if (TM && !ARM) begin
      running = 1'b1;
      @(negedge WIN);
      win_width = $realtime - win_rise;
      #0.3 running = 1'b0;
      window_ticks = tick + 1;
    end else if (TM) begin
      int k;
      k = TM_SAME ? 8 : TM_SEL;
      running = 1'b1;
      if (k != silent_pair || TM_DITHER != 2'd2) begin
        wait (tick == 16 + TM_SEL + 3);
        running = 1'b0;
        SMP = ring_state(16 + TM_SEL - 1);
        #8 VT = thermometer(f_pair[k][TM_DITHER]);
        DONE = 1'b1;
      end
    end
  end

  // ordering rules on the column's control pins

  int order_errors = 0;
  bit started = 1'b0;

  always @(TM_SEL or TM_SAME or TM_DITHER or TM)
    if (started && !FRST) begin
      order_errors++;
      $display("FAIL test selects changed outside FRST at %0t", $time);
    end

  // In test mode ARM may stay high through FRST, which resets the column on its own.
  always @(posedge CLK)
    if (started && FRST && (WIN || (ARM && !TM))) begin
      order_errors++;
      $display("FAIL WIN, or ARM outside test mode, high during FRST at %0t", $time);
    end

  // conversion results

  int last_hit, last_code, last_crs, last_fine;
  event converted;

  always @(posedge CLK)
    if (VALID) begin
      last_hit  = HIT;
      last_code = CODE;
      last_crs  = CRS;
      last_fine = FINE;
      -> converted;
    end

  // reference arithmetic

  int weight [8];
  int offset;

  function automatic int ref_code(input int c, input int f);
    int w = 0;
    for (int j = 0; j < c; j++)
      w += weight[j % 8];
    return w - f + offset;
  endfunction

  // The ring freezes 1 to 7 ticks after SP1; the code must not depend on it.
  task automatic convert(input string name, input realtime interval, input int f, input int freeze);
    shots.push_back(interval);
    fine_shot.push_back(f);
    freeze_shot.push_back(freeze);
    @converted;
    check({name, " HIT"}, last_hit, 1);
    check({name, " CRS"}, last_crs, sp1_tick);
    check({name, " FINE"}, last_fine, f);
    check({name, " CODE"}, last_code, ref_code(sp1_tick, f));
  endtask

  task automatic check_known(input string when);
    logic [131:0] outs;
    outs = {ARM, FRST, TM, TM_SEL, TM_SAME, TM_DITHER, WIN, CODE, VALID, HIT,
            CRS, FINE, NWIN, KQ, F0Q, TVALID, TERR};
    if ($isunknown(outs)) begin
      reset_unknowns++;
      $display("FAIL unknown output %s: %b", when, outs);
    end
  endtask

  int kq_want [8] = '{64, 62, 61, 66, 67, 58, 70, 63};
  int f0_dither [4] = '{2, 2, 3, 3};

  initial begin
    int f0q, nwin_want;

    for (int k = 0; k < 8; k++) begin
      weight[k] = 16;
      for (int d = 0; d < 4; d++)
        f_pair[k][d] = f0_dither[d] + kq_want[k] / 4 + (d < kq_want[k] % 4 ? 1 : 0);
    end
    for (int d = 0; d < 4; d++)
      f_pair[8][d] = f0_dither[d];
    offset = 0;

    // reset

    RST_N = 1'bx;
    #0.5 RST_N = 1'b0;
    #1 check_known("during reset");
    #21.5 RST_N = 1'b1;
    started = 1'b1;
    repeat (5) begin
      @(negedge CLK);
      check_known("after reset");
    end

    // conversions with reset weights

    convert("first", 45.0, 9, 3);
    convert("short", 0.9, 12, 1);
    convert("near tick", 10 * tau + 0.001, 20, 7);

    // no START in this slot
    @converted;
    check("timeout HIT", last_hit, 0);

    // test mode

    MODE = 1'b1;
    wait (TVALID);
    @(negedge CLK);
    f0q = 0;
    for (int d = 0; d < 4; d++)
      f0q += f0_dither[d];
    nwin_want = window_ticks;
    check("window width ps", longint'(win_width * 1000), 400000);
    check("NWIN", NWIN, nwin_want);
    check("F0Q", F0Q, f0q);
    for (int k = 0; k < 8; k++)
      check($sformatf("KQ%0d", k), KQ[8*k +: 8], kq_want[k]);
    check("TERR", TERR, 0);
    check("TM after test", TM, 0);
    MODE = 1'b0;

    for (int k = 0; k < 8; k++)
      weight[k] = (kq_want[k] + 2) / 4;
    offset = (f0q + 2) / 4;

    // conversions with measured weights, ring at the fast corner

    tau = 0.098;
    convert("after test", 37.3, 7, 5);
    convert("after test wrap", 39.9, 15, 6);
    tau = 0.156;
    convert("slow ring", 23.45, 3, 2);

    // test mode again, one pair conversion never answers

    silent_pair = 3;
    SLOT = 8'd15;
    MODE = 1'b1;
    @(negedge TVALID);
    wait (TVALID);
    @(negedge CLK);
    check("time-out TERR", TERR, 1);
    check("time-out KQ3", KQ[31:24], kq_want[3] - f_pair[3][2]);
    check("time-out KQ4", KQ[39:32], kq_want[4]);
    check("time-out F0Q", F0Q, f0q);
    MODE = 1'b0;

    check("order errors", order_errors, 0);
    check_known("at end");

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL bench timed out");
    $display("failures = %0d", failures + 1);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
