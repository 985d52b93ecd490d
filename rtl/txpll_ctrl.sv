// PLL controller
`timescale 1ns/1ps

module txpll_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        wr_en,
  input  logic [3:0]  wr_n,
  input  logic [8:0]  wr_k,
  input  logic        ssc_wr,
  input  logic        ssc_on,
  input  logic        pre_clk,
  input  logic        div_clk,
  output logic        en,
  output logic [2:0]  band,
  output logic [6:0]  icp,
  output logic [1:0]  cal,
  output logic [3:0]  ratio,
  output logic        lock,
  output logic        mon_pass,
  output logic        mon_fail,
  output logic [17:0] mon_count,
  output logic        cal_fail,
  output logic        cfg_err
);

  logic [1:0]  reset_sync;
  logic        reset_n, enable_sync, accepted, k_nonzero, ssc_en, spread_active, spread_busy;
  logic [3:0]  n_int, mash_n;
  logic [8:0]  k_frac, mash_k;
  logic [2:0]  rise_step, edge_step;
  logic [9:0]  delta;
  logic        start_fraction, start_product, start_divide, arith_busy;
  logic [12:0] arith_result;
  logic        slip, lock_found, detect_clear, detect_window_end;
  logic        monitor_end;

  // Assert the reset at once and release it on ref_clk
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  txpll_sync enable_sample (
    .clk(ref_clk),
    .rst_n(reset_n),
    .d(enable),
    .q(enable_sync)
  );

  txpll_regs regs (
    .ref_clk(ref_clk),
    .rst_n(reset_n),
    .wr_en(wr_en),
    .wr_n(wr_n),
    .wr_k(wr_k),
    .ssc_wr(ssc_wr),
    .ssc_on(ssc_on),
    .n_int(n_int),
    .k_frac(k_frac),
    .cfg_err(cfg_err),
    .accepted(accepted),
    .ssc_en(ssc_en)
  );

  assign k_nonzero = k_frac != '0;

  // Spread the ratio only in lock. The profile's falling-edge outputs give
  // the modulator's adders a whole cycle from their inputs.
  txpll_ssc ssc (
    .clk(ref_clk),
    .rst_n(reset_n),
    .clear(accepted),
    .run(ssc_en && lock),
    .n_int(n_int),
    .k_frac(k_frac),
    .n_out(mash_n),
    .k_out(mash_k),
    .active(spread_active)
  );

  // Take the profile's state on the rising edge, which the sequencer uses
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) spread_busy <= 1'b0;
    else          spread_busy <= spread_active;
  end

  txpll_mash mash (
    .ref_clk(ref_clk),
    .rst_n(reset_n),
    .clear(accepted),
    .n_int(mash_n),
    .k_frac(mash_k),
    .ratio(ratio)
  );

  txpll_pre_count pre_count (
    .ref_clk(ref_clk),
    .rst_n(reset_n),
    .pre_clk(pre_clk),
    .rise_step(rise_step),
    .edge_step(edge_step)
  );

  txpll_trim trim (
    .ref_clk(ref_clk),
    .rst_n(reset_n),
    .start_fraction(start_fraction),
    .start_product(start_product),
    .start_divide(start_divide),
    .n_int(n_int),
    .k_frac(k_frac),
    .divisor(delta),
    .busy(arith_busy),
    .quotient(arith_result)
  );

  txpll_lock_detect lock_detect (
    .ref_clk(ref_clk),
    .rst_n(reset_n),
    .div_clk(div_clk),
    .clear(detect_clear),
    .window_end(detect_window_end),
    .slip(slip),
    .found(lock_found)
  );

  txpll_seq seq (
    .ref_clk(ref_clk),
    .rst_n(reset_n),
    .enable(enable_sync),
    .restart(accepted),
    .spread_active(spread_busy),
    .n_int(n_int),
    .k_nonzero(k_nonzero),
    .edge_step(edge_step),
    .arith_busy(arith_busy),
    .arith_result(arith_result),
    .slip(slip),
    .lock_found(lock_found),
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

  txpll_monitor monitor (
    .ref_clk(ref_clk),
    .rst_n(reset_n),
    .enabled(en),
    .locked(lock),
    .window_end(monitor_end),
    .rise_step(rise_step),
    .word_n(mash_n),
    .word_k(mash_k),
    .mon_count(mon_count),
    .mon_pass(mon_pass),
    .mon_fail(mon_fail)
  );

endmodule
