// Prescaled ring counters
`timescale 1ns/1ps

module txpll_pre_count (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       pre_clk,
  output logic [2:0] rise_step,
  output logic [2:0] edge_step
);

  logic [2:0] rise_gray, rise_sync, rise_binary, rise_last;
  logic [1:0] fall_gray, fall_sync, fall_binary, lead;
  logic [2:0] edges, edges_last;

  // Count rising edges modulo 8 and falling edges modulo 4
  txpll_gray_count #(.WIDTH(3)) rise_counter (
    .clk(pre_clk),
    .rst_n(rst_n),
    .gray(rise_gray)
  );

  txpll_gray_count #(.WIDTH(2), .FALLING(1'b1)) fall_counter (
    .clk(pre_clk),
    .rst_n(rst_n),
    .gray(fall_gray)
  );

  // Bring both codes into ref_clk on the same edge
  txpll_sync #(.WIDTH(3)) rise_sample (
    .clk(ref_clk),
    .rst_n(rst_n),
    .d(rise_gray),
    .q(rise_sync)
  );

  txpll_sync #(.WIDTH(2)) fall_sample (
    .clk(ref_clk),
    .rst_n(rst_n),
    .d(fall_gray),
    .q(fall_sync)
  );

  assign rise_binary = {rise_sync[2], ^rise_sync[2:1], ^rise_sync};
  assign fall_binary = {fall_sync[1], ^fall_sync};

  // Add both edges as 2 rise + (fall - rise). The falling count stays within
  // one of the rising count, and the two never move within one sample
  // because they change half a pre_clk period apart, so each sum is the
  // true edge count just before or just after the sampling edge.
  assign lead = fall_binary - rise_binary[1:0];
  assign edges = {rise_binary[1:0], 1'b0} + {lead[1], lead};

  // Give the edges since the last sample. A window's count is the sum of
  // its steps, which is exactly its last sample less its first.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_last  <= '0;
      edges_last <= '0;
      rise_step  <= '0;
      edge_step  <= '0;
    end else begin
      rise_last  <= rise_binary;
      edges_last <= edges;
      rise_step  <= rise_binary - rise_last;
      edge_step  <= edges - edges_last;
    end
  end

endmodule
