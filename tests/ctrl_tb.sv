`timescale 1ps/1fs

// Self-check of tdc_ctrl driving the column model

module ctrl_tb;

  logic        CLK = 1'b0;
  logic        RST_N;
  logic        MODE = 1'b0;
  logic [7:0]  SLOT = 8'd20;
  logic        START = 1'b0;
  logic        STOP = 1'b0;

  wire        ARM, FRST, TM, TM_SAME, WIN, VALID, HIT, TVALID, TERR;
  wire [2:0]  TM_SEL;
  wire [1:0]  TM_DITHER;
  wire [14:0] CODE;
  wire [12:0] CRS;
  wire [4:0]  FINE;
  wire [13:0] NWIN;
  wire [63:0] KQ;
  wire [6:0]  F0Q;
  wire [7:0]  PH, SMP;
  wire [4:0]  CNT;
  wire [23:0] VT;
  wire        column_done;

  // one pair conversion can be silenced to check the test-mode time-out
  bit  silence = 1'b0;
  wire mute = silence && TM && !TM_SAME && TM_SEL == 3'd3 && TM_DITHER == 2'd2;
  wire DONE = column_done && !mute;

  tdc_ctrl dut (.*);
  tdc_column column (.*, .DONE(column_done));

  always #5000 CLK = ~CLK;

  int failures = 0;
  int reset_unknowns = 0;

  task automatic check(input string what, input longint got, input longint want);
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %0d, want %0d", what, got, want);
    end else
      $display("ok   %s: %0d", what, got);
  endtask

  // reference arithmetic from the model's parameters

  // time of tick n after tick 0
  function automatic real tick_offset(input int n);
    real t = 0.0;
    for (int j = 1; j <= n; j++)
      t += column.tick[j % 8];
    return t;
  endfunction

  function automatic int fine_of(input real residue);
    real amplified;
    int  f;
    amplified = column.ta_offset + column.ta_gain * residue;
    f = $rtoi($ceil((amplified - column.vernier_offset) / column.vernier_step));
    return (f < 0) ? 0 : (f > 24) ? 24 : f;
  endfunction

  // SP1 is the first tick later than STOP by more than the sampling delay
  function automatic int coarse_of(input real interval);
    int n = 0;
    while (n < 8191 && column.ring_start + tick_offset(n) <= interval + column.sample)
      n++;
    return n;
  endfunction

  function automatic int normal_fine(input real interval);
    int c = coarse_of(interval);
    return fine_of(column.ring_start + tick_offset(c) - interval + column.residue_offset);
  endfunction

  function automatic int pair_fine(input int k, input int d);
    return fine_of(column.tick[(k + 1) % 8] + column.tm_offset + column.tm_pair_offset + d * column.dither_step);
  endfunction

  function automatic int same_fine(input int d);
    return fine_of(column.tm_offset + d * column.dither_step);
  endfunction

  int weight [8];
  int offset;

  function automatic int ref_code(input int c, input int f);
    int w = 0;
    for (int j = 0; j < c; j++)
      w += weight[j % 8];
    w = w - f + offset;
    return (w < 0) ? 0 : (w > 32767) ? 32767 : w;
  endfunction

  // slot stimulus: what the next normal slot gets, queued by the test

  typedef enum {Interval, StartOnly, StopBeforeStart, DarkThenReturn, StopHeld} shot_t;

  int    shot_kind [$];
  real   shot_interval [$];

  localparam real StartAfterArm = 5000.0;
  localparam real PulseWidth    = 3000.0;

  always @(posedge ARM)
    if (!TM && shot_kind.size() > 0) begin
      shot_t kind;
      real   interval;
      kind = shot_t'(shot_kind.pop_front());
      interval = shot_interval.pop_front();
      case (kind)
        Interval: begin
          #(StartAfterArm) START = 1'b1;
          fork
            #(PulseWidth) START = 1'b0;
            begin
              #(interval) STOP = 1'b1;
              #(PulseWidth) STOP = 1'b0;
            end
          join
        end
        StartOnly: begin
          #(StartAfterArm) START = 1'b1;
          #(PulseWidth) START = 1'b0;
        end
        StopBeforeStart, DarkThenReturn: begin
          #1000 STOP = 1'b1;
          #(PulseWidth) STOP = 1'b0;
          #(StartAfterArm - 1000 - PulseWidth) START = 1'b1;
          #(PulseWidth) START = 1'b0;
          if (kind == DarkThenReturn) begin
            #(interval - PulseWidth) STOP = 1'b1;
            #(PulseWidth) STOP = 1'b0;
          end
        end
        StopHeld: begin
          #1000 STOP = 1'b1;
          #(StartAfterArm - 1000) START = 1'b1;
          #(PulseWidth) START = 1'b0;
          STOP = 1'b0;
        end
      endcase
    end

  // test mode: window width

  realtime win_rise, win_width;

  always @(posedge WIN)
    if (TM && !ARM)
      win_rise = $realtime;

  always @(negedge WIN)
    if (TM && !ARM)
      win_width = $realtime - win_rise;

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

  task automatic slot(input shot_t kind, input real interval);
    shot_kind.push_back(kind);
    shot_interval.push_back(interval);
    @converted;
  endtask

  task automatic convert(input string name, input real interval);
    int c, f;
    c = coarse_of(interval);
    f = normal_fine(interval);
    slot(Interval, interval);
    check({name, " HIT"}, last_hit, 1);
    check({name, " CRS"}, last_crs, c);
    check({name, " FINE"}, last_fine, f);
    check({name, " CODE"}, last_code, ref_code(c, f));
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

  // expected test-mode record
  int kq_want [8];
  int f0q_want;
  int window_ticks;

  task automatic test_mode_expectations();
    real elapsed;
    f0q_want = 0;
    for (int d = 0; d < 4; d++)
      f0q_want += same_fine(d);
    for (int k = 0; k < 8; k++) begin
      kq_want[k] = -f0q_want;
      for (int d = 0; d < 4; d++)
        kq_want[k] += pair_fine(k, d);
    end

    // ticks of the window, which the ring keeps win_start after each edge of WIN
    window_ticks = 1;
    elapsed = column.tick[1];
    while (window_ticks < 16383 && elapsed <= 400000.0) begin
      window_ticks++;
      elapsed += column.tick[window_ticks % 8];
    end
  endtask

  initial begin
    int    c;
    real   boundary, true_step;

    for (int k = 0; k < 8; k++)
      weight[k] = 16;
    offset = 0;

    // reset

    RST_N = 1'bx;
    #500 RST_N = 1'b0;
    #1000 check_known("during reset");
    #21500 RST_N = 1'b1;
    started = 1'b1;
    repeat (5) begin
      @(negedge CLK);
      check_known("after reset");
    end

    // conversions with reset weights

    convert("first", 45000.0);
    convert("short", 900.0);

    // either side of the threshold of tick 10
    boundary = column.ring_start + tick_offset(10) - column.sample;
    convert("before tick 10", boundary - 0.5);
    convert("after tick 10", boundary + 0.5);
    c = coarse_of(boundary - 0.5);
    check("tick 10 threshold", c, 10);

    // missing STOP, no START, and STOPs before START

    slot(StartOnly, 0.0);
    check("missing STOP HIT", last_hit, 0);
    @converted;
    check("no START HIT", last_hit, 0);
    slot(StopBeforeStart, 0.0);
    check("STOP before START HIT", last_hit, 0);
    slot(DarkThenReturn, 10000.0);
    check("return after dark count HIT", last_hit, 1);
    check("return after dark count CRS", last_crs, coarse_of(10000.0));
    check("return after dark count FINE", last_fine, normal_fine(10000.0));

    // A STOP still high when START arrives is taken at START.
    slot(StopHeld, 0.0);
    check("held STOP HIT", last_hit, 1);
    check("held STOP CRS", last_crs, coarse_of(0.0));
    check("held STOP FINE", last_fine, normal_fine(0.0));

    // test mode

    test_mode_expectations();
    MODE = 1'b1;
    wait (TVALID);
    @(negedge CLK);
    check("window width ps", longint'(win_width), 400000);
    check("NWIN", NWIN, window_ticks);
    check("F0Q", F0Q, f0q_want);
    for (int k = 0; k < 8; k++)
      check($sformatf("KQ%0d", k), KQ[8*k +: 8], kq_want[k]);
    check("TERR", TERR, 0);
    check("TM after test", TM, 0);
    MODE = 1'b0;

    for (int k = 0; k < 8; k++)
      weight[k] = (kq_want[k] + 2) / 4;
    offset = (f0q_want + 2) / 4;

    // The dither rounds each weight to within 0.75 LSB of the true step.
    for (int k = 0; k < 8; k++) begin
      true_step = column.tick[(k + 1) % 8] * column.ta_gain / column.vernier_step;
      check($sformatf("weight %0d within 0.75 of %.2f", k, true_step),
            (weight[k] - true_step) * (weight[k] - true_step) <= 0.5625, 1);
    end

    // conversions with measured weights

    convert("after test", 37300.0);
    convert("after test wrap", 44100.0);
    convert("after test short", 451.0);
    boundary = column.ring_start + tick_offset(93) - column.sample;
    convert("before tick 93", boundary - 0.3);
    convert("after tick 93", boundary + 0.3);

    // test mode again, one pair conversion never answers

    silence = 1'b1;
    SLOT = 8'd15;
    MODE = 1'b1;
    @(negedge TVALID);
    wait (TVALID);
    @(negedge CLK);
    check("time-out TERR", TERR, 1);
    check("time-out KQ3", KQ[31:24], kq_want[3] - pair_fine(3, 2));
    check("time-out KQ4", KQ[39:32], kq_want[4]);
    check("time-out F0Q", F0Q, f0q_want);
    MODE = 1'b0;
    silence = 1'b0;

    check("order errors", order_errors, 0);
    check_known("at end");

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  initial begin
    #200000000;
    $display("FAIL bench timed out");
    $display("failures = %0d", failures + 1);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
