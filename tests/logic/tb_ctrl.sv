// Controller testbench
`timescale 1ns/1fs

module tb_ctrl;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic        wr_en = 1'b0;
  logic [3:0]  wr_n = 4'd0;
  logic [8:0]  wr_k = 9'd0;
  logic        ssc_wr = 1'b0;
  logic        ssc_on = 1'b0;
  logic        pre_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        div_toggle = 1'b0;
  real         div_delay = 0.0;
  real         pre_to = 0.0;
  real         pre_last = 0.0;
  real         pre_from, pre_end, pre_next, pre_at, pre_due;
  integer      pre_edges = 0;

  logic        en, lock, mon_pass, mon_fail, cal_fail, cfg_err;
  logic [2:0]  band;
  logic [6:0]  icp;
  logic [1:0]  cal;
  logic [3:0]  ratio;
  logic [17:0] mon_count;
  logic [17:0] status;

  txpll_ctrl ctrl (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .enable(enable),
    .wr_en(wr_en),
    .wr_n(wr_n),
    .wr_k(wr_k),
    .ssc_wr(ssc_wr),
    .ssc_on(ssc_on),
    .pre_clk(pre_clk),
    .div_clk(div_clk),
    .en(en),
    .band(band),
    .icp(icp),
    .cal(cal),
    .ratio(ratio),
    .lock(lock),
    .mon_pass(mon_pass),
    .mon_fail(mon_fail),
    .mon_count(mon_count),
    .cal_fail(cal_fail),
    .cfg_err(cfg_err)
  );

  // Pack the status outputs so that the model reads them once a cycle
  assign status = {cfg_err, cal_fail, mon_fail, mon_pass, lock, cal, icp, band, en};

  // Reference, rising at 5 ns and every 10 ns after
  always #5 ref_clk = ~ref_clk;

  // Divider output, one pulse on each toggle from the model, reaching the
  // controller div_delay ns later
  always @(div_toggle) begin
    div_clk <= #(div_delay) 1'b1;
    div_clk <= #(div_delay + 1.2) 1'b0;
  end

  // Prescaler output. At the start of each cycle the model writes the
  // prescaler's phase, in half periods, at the end of the cycle it has just
  // stepped, and the edges up to that phase are spread over the next 9.99 ns.
  // pre_clk thus runs one cycle behind the model, and no edge is gained or lost.
  always @(pre_to) begin
    pre_from = pre_last;
    pre_end = pre_to;
    pre_last = pre_end;
    pre_at = 0.0;
    pre_next = $floor(pre_from) + 1.0;
    while (pre_next <= pre_end) begin
      pre_due = (pre_next - pre_from) / (pre_end - pre_from) * 9.99;
      #(pre_due - pre_at);
      pre_at = pre_due;
      pre_clk = ~pre_clk;
      pre_edges = pre_edges + 1;
      pre_next = pre_next + 1.0;
    end
  end

endmodule
