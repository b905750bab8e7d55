`timescale 1ps/1fs

// Timed real-number model of tdc_column, with the column's ports as logic.
// Every ring tick is placed in time from the measured tick of each phase, and
// PH, CNT and the STOP sample follow from the index of the last tick. The
// residue is a time, which the amplifier maps through its gain and offset and
// the Vernier quantises with its step and offset. The parameters of one corner
// are read at time 0 from the file named by +params=PATH, all times in ps.

module tdc_column (
  input  logic        START,
  input  logic        STOP,
  input  logic        ARM,
  input  logic        FRST,
  input  logic        TM,
  input  logic [2:0]  TM_SEL,
  input  logic        TM_SAME,
  input  logic [1:0]  TM_DITHER,
  input  logic        WIN,
  output logic [7:0]  PH,
  output logic [4:0]  CNT,
  output logic [7:0]  SMP,
  output logic [23:0] VT,
  output logic        DONE
);

  // parameters

  real tick [8];
  real ring_start, win_start, sample, residue_offset, freeze;
  real tm_offset, tm_pair_offset, dither_step;
  real ta_gain, ta_offset, ta_delay;
  real vernier_step, vernier_offset, done_delay;

  real period;
  real rise_offset [8];

  localparam int NameCount = 22;
  string Names [NameCount] = '{
    "tick_0", "tick_1", "tick_2", "tick_3", "tick_4", "tick_5", "tick_6", "tick_7",
    "ring_start", "win_start", "sample", "residue_offset", "freeze",
    "tm_offset", "tm_pair_offset", "dither_step",
    "ta_gain", "ta_offset", "ta_delay",
    "vernier_step", "vernier_offset", "done"};

  task automatic load_parameters(input string path);
    real   value [NameCount];
    bit    given [NameCount];
    int    handle, line_number, fields, index;
    string line, text, name, rest;
    byte   character;
    real   number;

    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "model parameters: cannot open '%s'", path);

    foreach (given[i])
      given[i] = 1'b0;
    line_number = 0;
    while ($fgets(line, handle) != 0 && line_number < 10000) begin
      line_number++;

      // strip comment
      text = line;
      for (int i = 0; i < line.len(); i++) begin
        character = line[i];
        if (character == "#") begin
          if (i == 0)
            text = "";
          else
            text = line.substr(0, i - 1);
          break;
        end
      end

      name = "";
      fields = $sscanf(text, "%s %f %s", name, number, rest);
      if (fields <= 0 || name == "")
        continue;
      if (fields != 2)
        $fatal(1, "model parameters: %s line %0d does not read as 'name value': %s", path, line_number, line);
      index = -1;
      foreach (Names[i])
        if (Names[i] == name)
          index = i;
      if (index < 0)
        $fatal(1, "model parameters: %s line %0d: unknown name '%s'", path, line_number, name);
      if (given[index])
        $fatal(1, "model parameters: %s line %0d: '%s' given twice", path, line_number, name);
      value[index] = number;
      given[index] = 1'b1;
    end
    $fclose(handle);

    foreach (Names[i])
      if (!given[i])
        $fatal(1, "model parameters: %s gives no '%s'", path, Names[i]);

    // in the order of Names
    for (int k = 0; k < 8; k++)
      tick[k] = value[k];
    ring_start     = value[8];
    win_start      = value[9];
    sample         = value[10];
    residue_offset = value[11];
    freeze         = value[12];
    tm_offset      = value[13];
    tm_pair_offset = value[14];
    dither_step    = value[15];
    ta_gain        = value[16];
    ta_offset      = value[17];
    ta_delay       = value[18];
    vernier_step   = value[19];
    vernier_offset = value[20];
    done_delay     = value[21];

    // Edge times are placed in order, and tick searches step one tick at a
    // time, so these must be positive.
    for (int k = 0; k < 8; k++)
      if (tick[k] <= 0.0)
        $fatal(1, "model parameters: tick_%0d must be positive", k);
    if (ta_gain <= 0.0 || vernier_step <= 0.0 || done_delay <= 0.0 || ring_start <= 0.0 ||
        win_start <= 0.0 || ta_delay < 0.0 || sample < 0.0 || freeze < 0.0)
      $fatal(1, "model parameters: ta_gain, vernier_step, done, ring_start and win_start must be positive, ta_delay, sample and freeze not negative");

    // PH[k] rises rise_offset[k] after PH0 within one period
    rise_offset[0] = 0.0;
    for (int k = 1; k < 8; k++)
      rise_offset[k] = rise_offset[k-1] + tick[k];
    period = rise_offset[7] + tick[0];
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model parameters: no +params=PATH given");
    load_parameters(path);
  end

  // ring and counter

  int  last = -1;                  // index of the last tick, -1 while reset
  real first_tick;                 // time of tick 0, the first rise of PH0
  real hold_after = 1.0e30;        // no tick later than this
  bit  running = 1'b0;

  function automatic real tick_time(input int n);
    return first_tick + (n / 8) * period + rise_offset[n % 8];
  endfunction

  // PH0 rises first after reset, so tick n is a rise of PH[n mod 8] and the
  // three phases before it are still high.
  function automatic logic [7:0] ring_state(input int n);
    logic [7:0] state;
    if (n < 0)
      return 8'hf0;
    state = '0;
    for (int i = 0; i < 4; i++)
      state[(n - i + 8) % 8] = 1'b1;
    return state;
  endfunction

  logic [7:0] after_rise [8];

  initial
    for (int k = 0; k < 8; k++)
      after_rise[k] = ring_state(k);

  // first tick after a time
  function automatic int tick_after(input real t);
    int n;
    n = 0;
    if (t > first_tick)
      n = 8 * ($rtoi((t - first_tick) / period) - 1);
    if (n < 0)
      n = 0;
    for (int i = 0; i < 24 && tick_time(n) <= t; i++)
      n++;
    return n;
  endfunction

  always begin : ring
    real next;
    wait (running);
    next = tick_time(last + 1);
    while (next <= hold_after) begin
      #(next - $realtime);
      if (next > hold_after)
        break;
      last = last + 1;
      PH = after_rise[last % 8];
      if (last % 8 == 0)
        CNT = CNT + 5'd1;
      if (TM)
        injection(1'b1);
      next = tick_time(last + 1);
    end
    wait (!running);
  end

  // Static transfer of a normal conversion with STOP an interval after START,
  // for benches that place code edges without a slot for every interval. The
  // timed path above uses the same equations.

  // SP1 moves on from tick n once the interval reaches this
  function automatic real coarse_edge(input int n);
    return ring_start + (n / 8) * period + rise_offset[n % 8] - sample;
  endfunction

  // with SP1 on tick n, VT[k] falls once the interval reaches this
  function automatic real fine_edge(input int n, input int k);
    return ring_start + (n / 8) * period + rise_offset[n % 8] + residue_offset
           - (vernier_offset + k * vernier_step - ta_offset) / ta_gain;
  endfunction

  // START latch and ring release

  bit  started = 1'b0;
  real start_time;

  always @(START or ARM or FRST or TM or WIN) begin
    if (START && ARM && !FRST && !started) begin
      started    = 1'b1;
      start_time = $realtime;
    end
    if (!FRST && !running && last < 0 && (TM ? WIN : started)) begin
      first_tick = $realtime + (TM ? win_start : ring_start);
      running    = 1'b1;
    end
  end

  // The fall of WIN goes through the same RUN gates as its rise, so the ring
  // is held win_start after it.
  always @(negedge WIN)
    if (TM && running && $realtime + win_start < hold_after)
      hold_after = $realtime + win_start;

  // conversion

  bit   stopped = 1'b0;
  event launch;
  real  residue, amplified;
  bit   sample_ring;
  logic [7:0] sampled;

  function automatic logic [23:0] thermometer(input real interval);
    logic [23:0] word;
    for (int k = 0; k < 24; k++)
      word[k] = (interval > vernier_offset + k * vernier_step);
    return word;
  endfunction

  // The dither loads the STOP line in either mode.
  task automatic convert(input int sp1, input real undithered, input bit normal);
    residue     = undithered + TM_DITHER * dither_step;
    amplified   = ta_offset + ta_gain * residue;
    sample_ring = normal;
    sampled     = ring_state(sp1 - 1);
    if (tick_time(sp1) + freeze < hold_after)
      hold_after = tick_time(sp1) + freeze;
    -> launch;
  endtask

  // The parameters give no delay from STOP to ST1, so ST1 is placed at the
  // sampling point. It moves DONE by a fraction of a clock cycle at most.
  always @(launch) begin : fine_path
    real st2_time, vt_time;
    #(sample);
    if (sample_ring)
      SMP = sampled;
    #(ta_delay);
    if (ARM) begin
      st2_time = $realtime;
      vt_time  = st2_time + ((amplified > 0.0) ? amplified : 0.0);
      if (vt_time < st2_time + done_delay) begin
        #(vt_time - $realtime) VT = thermometer(amplified);
        #(st2_time + done_delay - $realtime) DONE = 1'b1;
      end else begin
        #(done_delay) DONE = 1'b1;
        #(vt_time - $realtime) VT = thermometer(amplified);
      end
    end
  end

  // normal STOP, taken only after START
  always @(STOP or started or TM or FRST)
    if (STOP && started && !TM && !FRST && !stopped) begin
      int sp1;
      stopped = 1'b1;
      sp1 = tick_after($realtime + sample);
      convert(sp1, tick_time(sp1) - $realtime + residue_offset, 1'b1);
    end

  // Test-mode injection. The enable arms once CNT1 is high and the injected
  // phase is high, opens when that phase falls, and its next rise is the STOP.
  // For a pair SP1 is the tick of the next phase, with TM_SAME the same tick.
  bit armed = 1'b0, enabled = 1'b0;

  task automatic injection(input bit at_tick);
    logic [2:0] source;
    source = TM_SAME ? 3'(TM_SEL + 3'd1) : TM_SEL;
    if (at_tick && TM && enabled && !stopped && !FRST && last % 8 == source) begin
      stopped = 1'b1;
      if (TM_SAME)
        convert(last, tm_offset, 1'b0);
      else
        convert(last + 1, tick_time(last + 1) - tick_time(last) + tm_offset + tm_pair_offset, 1'b0);
    end
    if (!armed && CNT[1] && ARM && TM && !FRST && PH[source])
      armed = 1'b1;
    if (armed && !enabled && !PH[source])
      enabled = 1'b1;
  endtask

  always @(posedge ARM or posedge TM)
    injection(1'b0);

  // reset

  initial begin
    PH   = ring_state(-1);
    CNT  = '0;
    SMP  = '0;
    VT   = '0;
    DONE = 1'b0;
  end

  // The Vernier's lines drain through all their stages after the amplifier is
  // reset, so DONE and VT clear done_delay after FRST.
  always @(posedge FRST) begin
    disable ring;
    disable fine_path;
    running    = 1'b0;
    last       = -1;
    PH         = ring_state(-1);
    CNT        = '0;
    hold_after = 1.0e30;
    started    = 1'b0;
    stopped    = 1'b0;
    armed      = 1'b0;
    enabled    = 1'b0;
    SMP        = '0;
    DONE      <= #(done_delay) 1'b0;
    VT        <= #(done_delay) '0;
  end

endmodule
