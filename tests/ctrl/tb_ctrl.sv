// Controller smoke testbench
`timescale 1ns/1ps

module tb_ctrl;

  localparam real STEP = 0.05;
  localparam real GAIN_MHZ_PER_V = 400.0;
  localparam real UNIT_CURRENT = 1.25e-6;
  localparam real FILTER_R = 7.5e3;
  localparam real FILTER_C = 61e-12;
  localparam int  TEST_N = 8;
  localparam int  TEST_K = 254;
  localparam int  TEST_BAND = 2;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic        wr_en = 1'b0;
  logic [3:0]  wr_n = '0;
  logic [8:0]  wr_k = '0;
  logic        ssc_wr = 1'b0;
  logic        ssc_on = 1'b0;
  logic        pre_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        en, lock, mon_pass, mon_fail, cal_fail, cfg_err;
  logic [2:0]  band;
  logic [6:0]  icp;
  logic [1:0]  cal;
  logic [3:0]  ratio;
  logic [17:0] mon_count;

  txpll_ctrl dut (.*);

  always #5 ref_clk = ~ref_clk;

  // Ring stand-in: frequency at 0.80 V for each band, in MHz
  real band_mhz [8] = '{760.0, 805.0, 850.0, 895.0, 940.0, 985.0, 1030.0, 1075.0};
  real gain = GAIN_MHZ_PER_V;
  real vctrl = 0.8;
  real phase = 0.0;
  int  prescale = 0;
  int  div_left = 9;
  int  div_taken = 9;
  int  swallow = 0;
  logic up = 1'b0;
  logic down = 1'b0;

  // Tri-state detector with a zero-width reset
  always @(posedge ref_clk) begin
    up = 1'b1;
    if (down) begin
      up = 1'b0;
      down = 1'b0;
    end
  end

  always @(posedge div_clk) begin
    down = 1'b1;
    if (up) begin
      up = 1'b0;
      down = 1'b0;
    end
  end

  // Prescaler by 16 and divider taking the ratio on its own output edge
  task automatic ring_edge();
    prescale = prescale + 1;
    if (prescale == 8) begin
      prescale = 0;
      pre_clk = ~pre_clk;
    end
    div_left = div_left - 1;
    if (div_left == 0) begin
      div_taken = ratio;
      div_left = div_taken;
      if (swallow > 0) swallow = swallow - 1;
      else             div_clk = 1'b1;
    end else if (div_left == div_taken / 2) begin
      div_clk = 1'b0;
    end
  endtask

  // Pump into R and C1, forced by the calibration switches
  always #(STEP) begin
    real pump, drive, mhz;
    if (!en) begin
      vctrl = 0.8;
    end else begin
      pump = (real'(up) - real'(down)) * UNIT_CURRENT * real'(icp);
      case (cal)
        2'b01:   vctrl = 0.6;
        2'b10:   vctrl = 0.8;
        2'b11:   vctrl = 1.0;
        default: vctrl = vctrl + pump / FILTER_C * STEP * 1e-9;
      endcase
      drive = cal == 2'b00 ? vctrl + pump * FILTER_R : vctrl;
      mhz = band_mhz[band] + gain * (drive - 0.8);
      phase = phase + mhz * 1e-3 * STEP;
      while (phase >= 1.0) begin
        phase = phase - 1.0;
        ring_edge();
      end
    end
  end

  // Checks
  int passed = 0;
  int failed = 0;

  task automatic check(input logic condition, input string name);
    if (condition === 1'b1) begin
      passed++;
      $display("ok   %s", name);
    end else begin
      failed++;
      $display("FAIL %s: en %b band %0d icp %0d cal %b ratio %0d lock %b pass %b fail %b count %0d cal_fail %b cfg_err %b",
               name, en, band, icp, cal, ratio, lock, mon_pass, mon_fail, mon_count, cal_fail, cfg_err);
    end
  endtask

  // Test each output alone, because Icarus misjudges $isunknown of this concatenation
  function automatic logic outputs_known();
    return !($isunknown(en) || $isunknown(band) || $isunknown(icp) || $isunknown(cal)
             || $isunknown(ratio) || $isunknown(lock) || $isunknown(mon_pass) || $isunknown(mon_fail)
             || $isunknown(mon_count) || $isunknown(cal_fail) || $isunknown(cfg_err));
  endfunction

  function automatic logic outputs_at_reset();
    return en == 1'b0 && band == 3'd0 && icp == 7'd32 && cal == 2'b00 && ratio == 4'd9
        && lock == 1'b0 && mon_pass == 1'b0 && mon_fail == 1'b0 && mon_count == '0
        && cal_fail == 1'b0 && cfg_err == 1'b0;
  endfunction

  function automatic logic status_low();
    return en == 1'b0 && cal == 2'b00 && lock == 1'b0 && mon_pass == 1'b0 && mon_fail == 1'b0
        && mon_count == '0 && cal_fail == 1'b0;
  endfunction

  task automatic write(input int n, input int k);
    @(negedge ref_clk);
    wr_en = 1'b1;
    wr_n = 4'(n);
    wr_k = 9'(k);
    @(negedge ref_clk);
    wr_en = 1'b0;
    repeat (2) @(negedge ref_clk);
  endtask

  function automatic int trim_formula(input int delta, input int n, input int k);
    longint numerator = 2 * 182 * (509 * n + k) + 509 * delta;
    longint denominator = 2 * 509 * delta;
    if (delta <= 0) return -1;
    return int'(numerator / denominator);
  endfunction

  int cycles;
  int waited;
  int enable_cycle;
  int lock_cycle;
  int delta;
  int expected;
  string scenario;

  always @(posedge ref_clk) cycles++;

  // Wait for a condition for at most LIMIT reference cycles
  `define WAIT_FOR(condition, limit, what) \
    begin \
      waited = 0; \
      while (!(condition) && waited < (limit)) begin \
        @(posedge ref_clk); \
        waited++; \
      end \
      #1; \
      if (!(condition)) $display("timed out waiting for %s", what); \
    end

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "lock";
    $display("scenario %s", scenario);

    // Reset with enable low, then high
    #2 rst_n = 1'b0;
    #1;
    check(outputs_known() && outputs_at_reset(), "reset values with enable low");
    enable = 1'b1;
    repeat (3) @(posedge ref_clk);
    #1;
    check(outputs_known() && outputs_at_reset(), "reset values with enable high");
    enable = 1'b0;
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (5) @(posedge ref_clk);
    #1;
    check(outputs_known() && outputs_at_reset(), "idle after reset");

    // Refuse illegal ratios and keep N and k
    write(11, 0);
    check(cfg_err && dut.n_int == 4'd9 && dut.k_frac == 9'd0, "N = 11 refused");
    write(10, 1);
    check(cfg_err && dut.n_int == 4'd9 && dut.k_frac == 9'd0, "N = 10, k = 1 refused");
    write(9, 509);
    check(cfg_err && dut.n_int == 4'd9 && dut.k_frac == 9'd0, "k = 509 refused");
    write(TEST_N, TEST_K);
    check(!cfg_err && dut.n_int == 4'(TEST_N) && dut.k_frac == 9'(TEST_K), "N = 8, k = 254 taken");

    if (scenario == "calfail") gain = 0.0;

    // Enable and follow the start-up
    @(negedge ref_clk);
    enable = 1'b1;
    enable_cycle = cycles;
    repeat (4) @(posedge ref_clk);
    #1;
    check(en && cal == 2'b10 && !lock, "enabled, v(ctrl) forced to 0.80 V");

    if (scenario == "calfail") begin
      // Fail three trims in a row, then recover on a write
      `WAIT_FOR(cal_fail, 5000, "cal_fail")
      $display("cal_fail after %0d cycles from enable", cycles - enable_cycle);
      check(cal_fail && en && cal == 2'b10 && !lock, "cal_fail after three failed trims");
      repeat (2000) @(posedge ref_clk);
      #1;
      check(cal_fail && cal == 2'b10 && !lock, "loop stays open");
      write(TEST_N, TEST_K);
      check(!cal_fail && en, "valid write clears cal_fail");
      enable = 1'b0;
      repeat (4) @(posedge ref_clk);
      #1;
      check(outputs_known() && status_low(), "enable low, status low");
    end else begin
      // Band search ends when the trim forces 0.60 V
      `WAIT_FOR(cal == 2'b01, 2000, "trim")
      $display("band %0d chosen after %0d cycles from enable", band, cycles - enable_cycle);
      check(band == 3'(TEST_BAND), "band search picks band 2");

      // Trim code from the measured difference
      `WAIT_FOR(cal == 2'b11, 1000, "1.00 V")
      `WAIT_FOR(cal == 2'b10, 1000, "acquisition")
      repeat (20) @(posedge ref_clk);
      #1;
      delta = int'($signed(dut.seq.count));
      expected = trim_formula(delta, TEST_N, TEST_K);
      $display("delta %0d, icp %0d, formula %0d", delta, icp, expected);
      check(delta >= 50 && delta <= 53, "delta near 51.2 counts at 400 MHz/V");
      check(int'(icp) == expected && icp == 7'd30, "icp as the formula gives");
      `WAIT_FOR(cal == 2'b00, 100, "release")
      check(cal == 2'b00, "filter released");

      // Lock
      `WAIT_FOR(lock, 2000, "lock")
      lock_cycle = cycles;
      $display("lock after %0d cycles from enable", lock_cycle - enable_cycle);
      check(lock, "lock asserted");
      repeat (500) @(posedge ref_clk);
      #1;
      check(lock && !mon_pass && !mon_fail, "lock holds, monitor not yet judged");

      // Swallow two divider edges
      swallow = 2;
      `WAIT_FOR(!lock, 200, "loss of lock")
      check(!lock, "forced slip drops lock");
      #1;
      check(cal == 2'b10 && !mon_pass && !mon_fail, "restart at 0.80 V after the slip");

      enable = 1'b0;
      repeat (4) @(posedge ref_clk);
      #1;
      check(outputs_known() && status_low(), "enable low, status low");
    end

    $display("simulated %0d reference cycles", cycles);
    $display("ctrl smoke: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
