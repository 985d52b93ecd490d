// Frequency monitor
`timescale 1ns/1ps

module txpll_monitor (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        enabled,
  input  logic        locked,
  input  logic        window_end,
  input  logic [2:0]  rise_step,
  input  logic [3:0]  n_int,
  input  logic [12:0] fraction,
  input  logic        k_nonzero,
  output logic [17:0] mon_count,
  output logic        mon_pass,
  output logic        mon_fail
);

  localparam logic signed [18:0] HIGHEST = 19'sd6;
  localparam logic signed [18:0] LOWEST = -19'sd6;

  logic [17:0]        count, count_next;
  logic               judge, in_range;
  logic signed [18:0] error;

  assign count_next = count + 18'(rise_step);

  // Compare |509 c - 8192 (509 N + k)| <= 6 x 509 as c against
  // 8192 N + floor(8192 k / 509). The remainder of that division is zero
  // only at k = 0, so the lower bound is one count tighter for k > 0.
  assign error = $signed({1'b0, mon_count}) - $signed({2'b00, n_int, fraction});
  assign in_range = error <= HIGHEST && error >= (k_nonzero ? LOWEST + 19'sd1 : LOWEST);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      count     <= '0;
      mon_count <= '0;
      mon_pass  <= 1'b0;
      mon_fail  <= 1'b0;
      judge     <= 1'b0;
    end else begin
      judge <= 1'b0;

      // Take the window's count and start the next window at once. The
      // first window opens on the edge that declares lock.
      count <= locked && !window_end ? count_next : '0;
      if (window_end) begin
        mon_count <= count_next;
        judge     <= 1'b1;
      end

      // Judge the count a cycle later
      if (!locked) begin
        mon_pass <= 1'b0;
        mon_fail <= 1'b0;
      end else if (judge) begin
        mon_pass <= in_range;
        mon_fail <= !in_range;
      end

      if (!enabled) mon_count <= '0;
    end
  end

endmodule
