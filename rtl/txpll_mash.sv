// HK-MASH 1-1-1 modulator
`timescale 1ns/1ps

module txpll_mash (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic [3:0] n_int,
  input  logic [8:0] k_frac,
  output logic [3:0] ratio
);

  logic [8:0]  error1, error2, error3;
  logic [1:0]  carry1, carry2, carry3;
  logic [1:0]  carry1_d, carry2_d, carry3_d;
  logic [1:0]  carry1_d2, carry2_d2, carry3_d2;
  logic [10:0] sum1, sum2, sum3;
  logic [3:0]  ratio_next;

  // Add the stage's own carry times 3, so that one carry removes 509.
  // Stages 2 and 3 take the registered error of the stage before, and the
  // output adds registered carries only, so the ratio follows the equations
  // three reference cycles late and no path runs through two adders.
  assign sum1 = 11'(k_frac) + 11'(error1) + 11'({carry1, 1'b0}) + 11'(carry1);
  assign sum2 = 11'(error1) + 11'(error2) + 11'({carry2, 1'b0}) + 11'(carry2);
  assign sum3 = 11'(error2) + 11'(error3) + 11'({carry3, 1'b0}) + 11'(carry3);

  // Combine c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3 in four bits
  assign ratio_next = n_int + 4'(carry1_d2) + 4'(carry2_d) - 4'(carry2_d2)
                    + 4'(carry3) - 4'({carry3_d, 1'b0}) + 4'(carry3_d2);

  // Update on the falling edge, half a cycle ahead of the divider
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      {error1, error2, error3} <= '0;
      {carry1, carry2, carry3} <= '0;
      {carry1_d, carry2_d, carry3_d, carry1_d2, carry2_d2, carry3_d2} <= '0;
      ratio <= 4'd9;
    end else if (clear) begin
      // Start every stage from zero on a new N and k, so that k = 0 gives
      // a constant ratio whatever fraction ran before
      {error1, error2, error3} <= '0;
      {carry1, carry2, carry3} <= '0;
      {carry1_d, carry2_d, carry3_d, carry1_d2, carry2_d2, carry3_d2} <= '0;
      ratio <= ratio_next;
    end else begin
      error1    <= sum1[8:0];
      error2    <= sum2[8:0];
      error3    <= sum3[8:0];
      carry1    <= sum1[10:9];
      carry2    <= sum2[10:9];
      carry3    <= sum3[10:9];
      carry1_d  <= carry1;
      carry2_d  <= carry2;
      carry3_d  <= carry3;
      carry1_d2 <= carry1_d;
      carry2_d2 <= carry2_d;
      carry3_d2 <= carry3_d;
      ratio     <= ratio_next;
    end
  end

endmodule
