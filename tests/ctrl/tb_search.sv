// Band search testbench
`timescale 1ns/1ps

module tb_search;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic        restart = 1'b0;
  logic [3:0]  n_int = 4'd9;
  logic [8:0]  k_frac = '0;
  logic [2:0]  edge_step = '0;
  logic        arith_busy;
  logic [12:0] arith_result;
  logic        en, lock, cal_fail;
  logic [2:0]  band;
  logic [6:0]  icp;
  logic [1:0]  cal;
  logic        start_fraction, start_product, start_divide;
  logic [9:0]  delta;
  logic        detect_clear, detect_window_end, monitor_end;

  txpll_seq seq (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .enable(enable),
    .restart(restart),
    .spread_active(1'b0),
    .n_int(n_int),
    .k_nonzero(k_frac != '0),
    .edge_step(edge_step),
    .arith_busy(arith_busy),
    .arith_result(arith_result),
    .slip(1'b0),
    .lock_found(1'b0),
    .en(en),
    .band(band),
    .icp(icp),
    .cal(cal),
    .lock(lock),
    .cal_fail(cal_fail),
    .start_fraction(start_fraction),
    .start_product(start_product),
    .start_divide(start_divide),
    .delta(delta),
    .detect_clear(detect_clear),
    .detect_window_end(detect_window_end),
    .monitor_end(monitor_end)
  );

  txpll_trim trim (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .start_fraction(start_fraction),
    .start_product(start_product),
    .start_divide(start_divide),
    .n_int(n_int),
    .k_frac(k_frac),
    .divisor(delta),
    .busy(arith_busy),
    .quotient(arith_result)
  );

  always #5 ref_clk = ~ref_clk;

  // Spread each band's count evenly, so any 64 cycles sum to it exactly.
  // With trim rates set, the 0.60 and 1.00 V levels take their own rates
  // over 256 cycles instead, so the trim's difference is theirs exactly.
  int counts [8];
  int phase = 0;
  int low_edges = 0;
  int high_edges = 0;

  always @(negedge ref_clk) begin
    if (cal == 2'b01 && low_edges > 0) begin
      phase = phase + low_edges;
      edge_step = 3'(phase / 256);
      phase = phase % 256;
    end else if (cal == 2'b11 && high_edges > 0) begin
      phase = phase + high_edges;
      edge_step = 3'(phase / 256);
      phase = phase % 256;
    end else begin
      phase = phase + counts[band];
      edge_step = 3'(phase / 64);
      phase = phase % 64;
    end
  end

  // Search rule written plainly
  function automatic int model_band(input int n, input int k);
    longint target = 8 * (509 * n + k);
    int chosen = 0;
    for (int bit_value = 4; bit_value >= 1; bit_value = bit_value / 2) begin
      if (509 * longint'(counts[chosen | bit_value]) <= target) chosen = chosen | bit_value;
    end
    if (chosen == 7) return chosen;
    if (abs_error(counts[chosen + 1], target) < abs_error(counts[chosen], target)) chosen++;
    return chosen;
  endfunction

  function automatic longint abs_error(input int count, input longint target);
    longint error = 509 * longint'(count) - target;
    return error < 0 ? -error : error;
  endfunction

  int passed = 0;
  int failed = 0;
  int cases = 0;
  int errors = 0;
  int expected;
  int waited;
  int n;
  int k;
  int start;
  int seed = 7;

  // Restart the search and wait for the trim to start at 0.60 V
  task automatic search(input int n_value, input int k_value);
    @(negedge ref_clk);
    n_int = 4'(n_value);
    k_frac = 9'(k_value);
    restart = 1'b1;
    @(negedge ref_clk);
    restart = 1'b0;
    waited = 0;
    while (cal != 2'b01 && waited < 1000) begin
      @(negedge ref_clk);
      waited++;
    end
    expected = model_band(n_value, k_value);
    cases++;
    if (cal != 2'b01 || int'(band) != expected) begin
      errors++;
      if (errors < 6) $display("  N %0d k %0d counts %0d %0d %0d %0d %0d %0d %0d %0d: band %0d, rule %0d", n_value, k_value,
                               counts[0], counts[1], counts[2], counts[3], counts[4], counts[5], counts[6], counts[7],
                               band, expected);
    end
  endtask

  // Trim with a difference of DELTA_VALUE counts and compare the code with the
  // formula. A code past 127 must fail the trim and leave icp alone.
  int trim_cases = 0;
  int trim_errors = 0;
  int previous;
  int formula;
  logic accepted, wrong;

  function automatic int trim_formula(input int delta_value, input int n_value, input int k_value);
    longint numerator = 2 * 182 * (509 * n_value + k_value) + 509 * delta_value;
    int code;
    if (delta_value <= 0) return -1;
    code = int'(numerator / (2 * 509 * delta_value));
    return code >= 1 && code <= 127 ? code : -1;
  endfunction

  task automatic trim_at(input int n_value, input int k_value, input int delta_value);
    @(negedge ref_clk);
    n_int = 4'(n_value);
    k_frac = 9'(k_value);
    low_edges = 300;
    high_edges = 300 + delta_value;
    previous = int'(icp);
    restart = 1'b1;
    @(negedge ref_clk);
    restart = 1'b0;
    waited = 0;
    while (cal != 2'b11 && waited < 2000) begin
      @(negedge ref_clk);
      waited++;
    end
    while (cal == 2'b11 && waited < 2500) begin
      @(negedge ref_clk);
      waited++;
    end
    trim_cases++;
    if (int'(delta) != delta_value) begin
      trim_errors++;
      $display("  N %0d k %0d: trim difference %0d, set %0d", n_value, k_value, delta, delta_value);
    end

    // Accepted codes release the filter after the hold, failed ones search again
    while (cal != 2'b00 && cal != 2'b01 && waited < 2700) begin
      @(negedge ref_clk);
      waited++;
    end
    accepted = cal == 2'b00;
    formula = trim_formula(delta_value, n_value, k_value);
    if (formula > 0) wrong = !accepted || int'(icp) != formula;
    else             wrong = accepted || int'(icp) != previous;
    if (wrong) begin
      trim_errors++;
      $display("  N %0d k %0d delta %0d: accepted %b, icp %0d, formula %0d", n_value, k_value, delta_value,
               accepted, icp, formula);
    end
    low_edges = 0;
    high_edges = 0;
  endtask

  // Counts placed about the target of N and k: threshold floor(8 (509 N + k) / 509)
  int offsets [8];

  task automatic around(input int n_value, input int k_value);
    int threshold = (8 * (509 * n_value + k_value)) / 509;
    foreach (offsets[b]) counts[b] = threshold + offsets[b];
    search(n_value, k_value);
  endtask

  initial begin
    counts = '{64, 66, 68, 70, 72, 74, 76, 78};
    #12 rst_n = 1'b1;
    @(negedge ref_clk);
    enable = 1'b1;
    repeat (150) @(negedge ref_clk);

    // Directed tables: thresholds met exactly, ties, both ends, unequal orders
    offsets = '{-9, -6, -3, -1, 0, 1, 3, 6};
    around(9, 0);
    offsets = '{-9, -6, -3, -1, 1, 2, 3, 6};
    around(9, 0);
    offsets = '{-9, -6, -3, -2, 1, 2, 3, 6};
    around(9, 0);
    offsets = '{-9, -6, -3, -2, 0, 1, 3, 6};
    around(8, 254);
    offsets = '{-9, -6, -3, -1, 1, 2, 3, 6};
    around(8, 254);
    offsets = '{-9, -6, -3, 0, 2, 3, 4, 6};
    around(8, 254);
    offsets = '{-9, -6, -3, 0, 1, 3, 4, 6};
    around(8, 1);
    offsets = '{-9, -6, -3, 0, 1, 3, 4, 6};
    around(9, 508);
    offsets = '{-9, -6, -3, -1, -1, 3, 4, 6};
    around(10, 0);
    offsets = '{1, 2, 3, 4, 5, 6, 7, 8};
    around(10, 0);
    offsets = '{-8, -7, -6, -5, -4, -3, -2, -1};
    around(8, 0);
    offsets = '{-8, -7, -6, -5, -4, -3, -2, 0};
    around(8, 0);
    offsets = '{-3, -2, 2, 0, 5, 6, 7, 8};
    around(9, 100);
    offsets = '{-3, 3, -1, 0, 5, 6, 7, 8};
    around(9, 100);
    offsets = '{-6, -4, -2, 3, 0, 4, 6, 8};
    around(9, 300);
    offsets = '{2, 4, 6, 8, 10, 12, 14, 16};
    around(9, 300);
    offsets = '{-4, -2, 1, 0, 2, 4, 6, 8};
    around(8, 400);
    offsets = '{-4, -2, 0, 1, 2, 4, 6, 8};
    around(8, 400);
    offsets = '{-4, -2, 0, 0, 2, 4, 6, 8};
    around(8, 400);

    // No band at or below the target, with band 0 counting above band 1
    offsets = '{5, 2, 3, 4, 5, 6, 7, 8};
    around(9, 0);
    offsets = '{3, 2, 3, 4, 5, 6, 7, 8};
    around(8, 300);
    offsets = '{2, 2, 3, 4, 5, 6, 7, 8};
    around(10, 0);

    // Random tables with steps of 0 to 6 counts, and a few out of order
    for (int trial = 0; trial < 150; trial++) begin
      n = 8 + $urandom(seed) % 3;
      seed = seed + 1;
      k = n == 10 ? 0 : $urandom % 509;
      start = (8 * (509 * n + k)) / 509 - 4 - $urandom % 24;
      counts[0] = start;
      for (int b = 1; b < 8; b++) counts[b] = counts[b - 1] + $urandom % 7;
      if (trial % 5 == 0) counts[1 + $urandom % 6] -= $urandom % 4;
      search(n, k);
    end

    if (errors == 0) begin
      passed++;
      $display("ok   band search against the rule (%0d cases)", cases);
    end else begin
      failed++;
      $display("FAIL band search against the rule (%0d of %0d cases wrong)", errors, cases);
    end

    // Codes about 63 and 127, each refused code after an accepted one
    trim_at(9, 0, 51);
    trim_at(9, 36, 26);
    trim_at(9, 37, 26);
    trim_at(10, 0, 29);
    trim_at(10, 0, 28);
    trim_at(9, 19, 13);
    trim_at(9, 55, 13);
    trim_at(9, 54, 13);
    trim_at(10, 0, 14);
    trim_at(10, 0, 15);
    trim_at(8, 0, 11);
    trim_at(9, 0, 0);
    if (trim_errors == 0) begin
      passed++;
      $display("ok   trim codes about 63 and 127 against the formula (%0d cases)", trim_cases);
    end else begin
      failed++;
      $display("FAIL trim codes about 63 and 127 (%0d of %0d cases wrong)", trim_errors, trim_cases);
    end
    $display("ctrl search and trim: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
