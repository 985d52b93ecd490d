// Controller arithmetic testbench
`timescale 1ns/1ps

module tb_arith;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start_fraction = 1'b0;
  logic        start_product = 1'b0;
  logic        start_divide = 1'b0;
  logic [3:0]  n_int = 4'd9;
  logic [8:0]  k_frac = '0;
  logic [9:0]  divisor = 10'd1;
  logic        busy;
  logic [12:0] quotient;

  logic        locked = 1'b0;
  logic        window_end = 1'b0;
  logic [2:0]  rise_step = '0;
  logic [3:0]  word_n = 4'd9;
  logic [8:0]  word_k = '0;
  logic [17:0] mon_count;
  logic        mon_pass, mon_fail;

  txpll_trim trim (.*);

  txpll_monitor monitor (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .enabled(1'b1),
    .locked(locked),
    .window_end(window_end),
    .rise_step(rise_step),
    .word_n(word_n),
    .word_k(word_k),
    .mon_count(mon_count),
    .mon_pass(mon_pass),
    .mon_fail(mon_fail)
  );

  always #5 ref_clk = ~ref_clk;

  int passed = 0;
  int failed = 0;
  int cases;
  int errors;

  task automatic tally(input string name);
    if (errors == 0) begin
      passed++;
      $display("ok   %s (%0d cases)", name, cases);
    end else begin
      failed++;
      $display("FAIL %s (%0d of %0d cases wrong)", name, errors, cases);
    end
  endtask

  // Pulse one start input and wait until the result is ready
  task automatic run(input int which);
    @(negedge ref_clk);
    start_fraction = which == 0;
    start_product = which == 1;
    start_divide = which == 2;
    @(negedge ref_clk);
    {start_fraction, start_product, start_divide} = '0;
    while (busy) @(negedge ref_clk);
  endtask

  // Plain formulas
  function automatic longint ratio_target(input int n, input int k);
    return 509 * n + k;
  endfunction

  function automatic int trim_code(input int delta, input int n, input int k);
    longint numerator = 2 * 182 * ratio_target(n, k) + 509 * delta;
    longint denominator = 2 * 509 * delta;
    int code = int'(numerator / denominator);
    return code >= 1 && code <= 127 ? code : -1;
  endfunction

  function automatic int engine_code(input logic [12:0] q);
    return q >= 1 && q <= 254 ? int'((q + 1) >> 1) : -1;
  endfunction

  function automatic logic monitor_pass(input longint count, input int n, input int k);
    longint error = 509 * count - 8192 * ratio_target(n, k);
    return error <= 6 * 509 && error >= -6 * 509;
  endfunction

  int n_values [3] = '{8, 9, 10};

  // N, k, delta and the code they must give, -1 for a failed trim
  int edges [12][4] = '{'{9, 36, 26, 63}, '{9, 37, 26, 64}, '{10, 0, 29, 63}, '{10, 0, 28, 65},
                        '{9, 18, 13, 126}, '{9, 19, 13, 127}, '{9, 54, 13, 127}, '{9, 55, 13, -1},
                        '{10, 0, 15, 121}, '{10, 0, 14, -1}, '{8, 0, 11, -1}, '{8, 0, 1000, 1}};
  int k_values [6] = '{0, 1, 6, 254, 300, 508};
  int delta_values [12] = '{1, 2, 28, 29, 46, 51, 52, 102, 203, 400, 700, 1023};
  longint expected, word_sum, total, lowest, highest, count_end;
  logic summing = 1'b0;
  int k;

  // Add up the words the monitor takes while a window runs
  always @(posedge ref_clk) if (summing && monitor.summing) word_sum += longint'(monitor.word);

  initial begin
    #12 rst_n = 1'b1;

    // Fraction floor(8192 k / 509) for every k
    cases = 0;
    errors = 0;
    for (int value = 0; value <= 508; value++) begin
      k_frac = 9'(value);
      run(0);
      cases++;
      if (quotient != 13'((8192 * value) / 509)) errors++;
    end
    tally("fraction for every k");

    // Trim quotient and code against the formula
    cases = 0;
    errors = 0;
    foreach (n_values[i]) begin
      foreach (k_values[j]) begin
        if (n_values[i] == 10 && k_values[j] > 0) continue;
        n_int = 4'(n_values[i]);
        k_frac = 9'(k_values[j]);
        for (int delta = 1; delta <= 140; delta++) begin
          divisor = 10'(delta);
          run(1);
          run(2);
          cases++;
          expected = (2 * 182 * ratio_target(n_values[i], k_values[j])) / (509 * delta);
          if (engine_code(quotient) != trim_code(delta, n_values[i], k_values[j])
              || (expected <= 254 && quotient != 13'(expected))) begin
            errors++;
            if (errors < 5) $display("  N %0d k %0d delta %0d: quotient %0d, formula %0d",
                                     n_values[i], k_values[j], delta, quotient, expected);
          end
        end
        foreach (delta_values[m]) begin
          divisor = 10'(delta_values[m]);
          run(1);
          run(2);
          cases++;
          if (engine_code(quotient) != trim_code(delta_values[m], n_values[i], k_values[j])) errors++;
        end
      end
    end
    tally("trim code against round(182 (509 N + k) / (509 delta))");

    // Codes about 63 and 127, and quotients that round past 127
    cases = 0;
    errors = 0;
    foreach (edges[i]) begin
      n_int = 4'(edges[i][0]);
      k_frac = 9'(edges[i][1]);
      divisor = 10'(edges[i][2]);
      run(1);
      run(2);
      cases++;
      if (engine_code(quotient) != edges[i][3]
          || trim_code(edges[i][2], edges[i][0], edges[i][1]) != edges[i][3]) begin
        errors++;
        $display("  N %0d k %0d delta %0d: quotient %0d, code %0d, expected %0d",
                 edges[i][0], edges[i][1], edges[i][2], quotient, engine_code(quotient), edges[i][3]);
      end
    end
    tally("codes about 63 and 127, none past 127");

    // Monitor verdict on counts about the expected value. The count and the
    // word sum of all but the window's last two cycles are set in place, and
    // the verdict follows two cycles after the window's end.
    cases = 0;
    errors = 0;
    locked = 1'b1;
    foreach (n_values[i]) begin
      for (int step = 0; step < 40; step++) begin
        k = step == 0 ? 0 : (step * 13) % 509;
        if (n_values[i] == 10 && k > 0) continue;
        @(negedge ref_clk);
        word_n = 4'(n_values[i]);
        word_k = 9'(k);
        repeat (6) @(negedge ref_clk);
        expected = 8192 * ratio_target(n_values[i], k) / 509;
        for (longint count = expected - 9; count <= expected + 9; count++) begin
          monitor.count = 18'(count);
          monitor.target = 18'(131070 * ratio_target(n_values[i], k) / 8144);
          monitor.residue = 13'(131070 * ratio_target(n_values[i], k) % 8144);
          monitor.carry_last = 1'b0;
          window_end = 1'b1;
          @(negedge ref_clk);
          window_end = 1'b0;
          repeat (2) @(negedge ref_clk);
          cases++;
          if (mon_count != 18'(count) || mon_pass != monitor_pass(count, n_values[i], k)
              || mon_fail == mon_pass) begin
            errors++;
            if (errors < 5) $display("  N %0d k %0d count %0d: pass %b fail %b", n_values[i], k, count, mon_pass, mon_fail);
          end
        end
      end
    end
    tally("monitor verdict against |509 c - 8192 (509 N + k)| <= 6 x 509");

    // Monitor windows of 300 cycles with a word that moves every cycle: the
    // steps alone, then counts at each end of the passing range
    cases = 0;
    errors = 0;
    for (int trial = 0; trial < 5; trial++) begin
      cases++;
      locked = 1'b0;
      repeat (2) @(negedge ref_clk);
      word_sum = 0;
      summing = 1'b1;
      locked = 1'b1;
      rise_step = 3'd3;
      for (int cycle = 0; cycle < 300; cycle++) begin
        word_n = 4'(8 + cycle % 3);
        word_k = cycle % 3 == 2 ? '0 : 9'((cycle * 37) % 509);
        if (cycle == 299) begin
          // The window's last two words are the one in the register and the one sampled
          total = word_sum + longint'(monitor.word) + ratio_target(monitor.n_sample, monitor.k_line[35:27]);
          lowest = (total - 48864 + 8143) / 8144;
          highest = (total + 48864) / 8144;
          case (trial)
            1: count_end = highest;
            2: count_end = highest + 1;
            3: count_end = lowest;
            4: count_end = lowest - 1;
            default: count_end = 900;
          endcase
          if (trial > 0) monitor.count = 18'(count_end - 3);
          window_end = 1'b1;
        end
        @(negedge ref_clk);
      end
      window_end = 1'b0;
      rise_step = '0;
      @(negedge ref_clk);
      summing = 1'b0;
      @(negedge ref_clk);
      if (word_sum != total || mon_count != 18'(count_end) || mon_fail == mon_pass
          || mon_pass != (count_end >= lowest && count_end <= highest)) begin
        errors++;
        $display("  trial %0d: sum %0d of %0d, count %0d in %0d..%0d, pass %b fail %b",
                 trial, word_sum, total, mon_count, lowest, highest, mon_pass, mon_fail);
      end
    end
    locked = 1'b0;
    @(negedge ref_clk);
    @(negedge ref_clk);
    if (mon_pass || mon_fail) errors++;
    tally("monitor sums its steps and moving words, and clears on loss of lock");

    $display("ctrl arithmetic: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
