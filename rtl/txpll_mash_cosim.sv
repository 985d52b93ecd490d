// MASH wrapper for ngspice d_cosim
`timescale 1ns/1ps

module txpll_mash_cosim #(
  parameter int N_INT = 9,
  parameter int K_FRAC = 0
) (
  input  logic       ref_clk,
  output logic [3:0] ratio
);

  logic rst_n;

  // Pulse the reset 1 ps into the run and release it on the first rising
  // edge, so that a deck drives the clock alone.
  initial begin
    rst_n = 1'b1;
    #0.001 rst_n = 1'b0;
    @(posedge ref_clk) rst_n = 1'b1;
  end

  txpll_mash mash (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .clear(1'b0),
    .n_int(4'(N_INT)),
    .k_frac(9'(K_FRAC)),
    .ratio(ratio)
  );

endmodule
