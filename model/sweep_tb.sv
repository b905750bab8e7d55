`timescale 1ps/1fs

// Transfer sweep of the column model under tdc_ctrl, one conversion a slot

module sweep_tb;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        MODE = 1'b0;
  logic [7:0]  SLOT = 8'd20;
  logic        START = 1'b0;
  logic        STOP = 1'b0;

  wire        ARM, FRST, TM, TM_SAME, WIN, VALID, HIT, TVALID, TERR, DONE;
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

  tdc_ctrl dut (.*);
  tdc_column column (.*);

  always #5000 CLK = ~CLK;

  // The slot of 20 cycles holds the capture of a STOP up to 60 ns after START.
  localparam real StartAfterArm = 20000.0;
  localparam real PulseWidth    = 3000.0;
  localparam real LongestInterval = 60000.0;

  int failures = 0;
  bit planned = 1'b0;

  // interval file, one interval in ps a line

  real   intervals [$];
  string labels [$];

  task automatic read_intervals(input string path);
    int    handle, line_number, fields;
    string line, label, rest;
    real   interval;

    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "sweep: cannot open interval file '%s'", path);
    line_number = 0;
    while ($fgets(line, handle) != 0 && line_number < 1000000) begin
      line_number++;
      label = "";
      fields = $sscanf(line, "%s %s", label, rest);
      if (fields <= 0 || label == "")
        continue;
      if (fields != 1 || $sscanf(label, "%f%s", interval, rest) != 1)
        $fatal(1, "sweep: %s line %0d is not one interval in ps: %s", path, line_number, line);
      if (interval < 0.0 || interval > LongestInterval)
        $fatal(1, "sweep: %s line %0d: interval %s ps is outside 0 to %.0f ps", path, line_number, label, LongestInterval);
      intervals.push_back(interval);
      labels.push_back(label);
    end
    $fclose(handle);
    if (intervals.size() == 0)
      $fatal(1, "sweep: %s holds no interval", path);
  endtask

  // +steps=K0,..,K7,F0 in mean fine codes, held as the controller holds
  // them, four times the mean

  logic [63:0] kq_given;
  logic [6:0]  f0q_given;

  task automatic read_steps(input string text);
    real   step [9];
    string rest;
    int    fields, scaled;
    fields = $sscanf(text, "%f,%f,%f,%f,%f,%f,%f,%f,%f%s", step[0], step[1], step[2], step[3],
                     step[4], step[5], step[6], step[7], step[8], rest);
    if (fields != 9)
      $fatal(1, "sweep: +steps=%s is not nine numbers K0,..,K7,F0", text);
    for (int k = 0; k < 9; k++) begin
      scaled = $rtoi($floor(4.0 * step[k] + 0.5));
      if (scaled < 0 || scaled > (k < 8 ? 255 : 127))
        $fatal(1, "sweep: step count %0d of +steps is out of the controller's range", k);
      if (k < 8)
        kq_given[8*k +: 8] = scaled[7:0];
      else
        f0q_given = scaled[6:0];
    end
  endtask

  // stimulus: START a fixed time after each normal ARM

  real next_interval = -1.0;

  always @(posedge ARM)
    if (!TM && next_interval >= 0.0) begin
      real interval;
      interval = next_interval;
      next_interval = -1.0;
      #(StartAfterArm) START = 1'b1;
      fork
        #(PulseWidth) START = 1'b0;
        begin
          #(interval) STOP = 1'b1;
          #(PulseWidth) STOP = 1'b0;
        end
      join
    end

  event converted;
  logic       last_hit;
  logic [14:0] last_code;
  logic [12:0] last_crs;
  logic [4:0]  last_fine;

  always @(posedge CLK)
    if (VALID) begin
      last_hit  = HIT;
      last_code = CODE;
      last_crs  = CRS;
      last_fine = FINE;
      -> converted;
    end

  task automatic convert(input real interval, output logic ok);
    logic [32:0] result;
    next_interval = interval;
    @converted;
    result = {last_code, last_crs, last_fine};
    ok = last_hit && !$isunknown(result);
  endtask

  // code edges of the model's static transfer, coded as the controller codes

  real edge_at [$];
  int  edge_code [$];

  function automatic int weighted_code(input int c, input int f);
    int weight [8];
    int total, code;
    total = 0;
    for (int k = 0; k < 8; k++) begin
      weight[k] = (KQ[8*k +: 8] + 2) / 4;
      total += weight[k];
    end
    code = (c / 8) * total - f + (F0Q + 2) / 4;
    for (int j = 0; j < c % 8; j++)
      code += weight[j];
    return (code < 0) ? 0 : (code > 32767) ? 32767 : code;
  endfunction

  // Within the span of one SP1 tick the code changes only where a Vernier
  // threshold is crossed, so those points and the tick edges are all we visit.
  task automatic find_edges(input real from, input real to);
    int  n, f, code;
    real start, point;
    n = 0;
    while (n < 100000 && column.coarse_edge(n) <= from)
      n++;
    for (int segment = 0; segment < 100000; segment++) begin
      start = (n == 0) ? from : column.coarse_edge(n - 1);
      if (start < from)
        start = from;
      if (start > to)
        break;
      for (int k = 24; k >= 0; k--) begin
        point = (k == 24) ? start : column.fine_edge(n, k);
        if (k < 24 && (point <= start || point >= column.coarse_edge(n) || point > to))
          continue;
        f = 0;
        for (int j = 0; j < 24; j++)
          f += (point < column.fine_edge(n, j));
        code = weighted_code(n, f);
        if (edge_code.size() == 0 || code != edge_code[$]) begin
          edge_at.push_back(point);
          edge_code.push_back(code);
        end
      end
      n++;
    end
  endtask

  initial begin
    string path, text;
    bit    given, with_points, with_edges;
    real   from, to;
    logic  ok;
    int    checks, step, wrong;

    with_points = $value$plusargs("intervals=%s", path);
    if (with_points)
      read_intervals(path);
    with_edges = $value$plusargs("edges=%s", text);
    if (with_edges && ($sscanf(text, "%f,%f%s", from, to, path) != 2 || from < 0.0 ||
                       to <= from || to > LongestInterval))
      $fatal(1, "sweep: +edges=%s is not FROM,TO in ps within 0 to %.0f", text, LongestInterval);
    if (!with_points && !with_edges)
      $fatal(1, "sweep: give +intervals=PATH, +edges=FROM,TO or both");
    given = $value$plusargs("steps=%s", text);
    if (given)
      read_steps(text);
    planned = 1'b1;

    // reset

    #22000 RST_N = 1'b1;

    // step counts: the model's own test mode, or the given ones

    if (given) begin
      force dut.KQ = kq_given;
      force dut.F0Q = f0q_given;
    end else begin
      MODE = 1'b1;
      wait (TVALID);
      @(negedge CLK);
      MODE = 1'b0;
      $display("nwin %0d", NWIN);
      if (TERR) begin
        failures++;
        $display("FAIL test mode: a step timed out or a weight fell below F0");
      end
    end
    for (int k = 0; k < 8; k++)
      $display("k %0d %.2f", k, KQ[8*k +: 8] / 4.0);
    $display("f0 %.2f", F0Q / 4.0);

    // one conversion a slot

    foreach (intervals[i]) begin
      convert(intervals[i], ok);
      if (!ok) begin
        failures++;
        $display("FAIL interval %s ps: HIT %b, CODE %b", labels[i], last_hit, last_code);
      end else
        $display("point %s %0d %0d %0d", labels[i], last_crs, last_fine, last_code);
    end
    if (with_points)
      $display("points = %0d", intervals.size());

    // Edges come from the static transfer, so a spread of them is converted
    // 0.01 ps either side, well clear of its neighbours, through the timed path.
    if (with_edges) begin
      find_edges(from, to);
      foreach (edge_at[i])
        $display("edge %.4f %0d", edge_at[i], edge_code[i]);
      $display("edges = %0d", edge_at.size());

      checks = 0;
      wrong = 0;
      step = (edge_at.size() + 39) / 40;
      for (int i = 1; i < edge_at.size(); i += step) begin
        if (edge_at[i] - edge_at[i-1] < 0.05 || (i + 1 < edge_at.size() && edge_at[i+1] - edge_at[i] < 0.05))
          continue;
        checks++;
        convert(edge_at[i] - 0.01, ok);
        wrong += !ok || last_code != edge_code[i-1];
        convert(edge_at[i] + 0.01, ok);
        wrong += !ok || last_code != edge_code[i];
      end
      $display("edge_checks = %0d", checks);
      if (checks == 0 && edge_at.size() > 1)
        wrong++;
      if (wrong > 0) begin
        failures++;
        $display("FAIL %0d conversions beside the listed edges disagree with them", wrong);
      end
    end

    if (failures > 0)
      $fatal(1, "sweep: %0d failures", failures);
    $finish;
  end

  // test mode takes about 800 cycles, a conversion one slot, and the edge
  // checks at most 80 slots
  initial begin
    wait (planned);
    #((1000.0 + 2.0 * SLOT * (intervals.size() + 80)) * 10000.0);
    $fatal(1, "sweep: timed out");
  end

endmodule
