// Spread-spectrum profile into the modulator
`timescale 1ns/1ps

module txpll_ssc_chain (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       run,
  input  logic [3:0] n_int,
  input  logic [8:0] k_frac,
  output logic [3:0] n_out,
  output logic [8:0] k_out,
  output logic       active,
  output logic [3:0] ratio
);

  txpll_ssc ssc (
    .clk(ref_clk),
    .rst_n(rst_n),
    .clear(clear),
    .run(run),
    .n_int(n_int),
    .k_frac(k_frac),
    .n_out(n_out),
    .k_out(k_out),
    .active(active)
  );

  // The controller also clears the modulator on a write. This chain keeps it
  // running, as txpll.model.ssc.ratio does.
  txpll_mash mash (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .clear(1'b0),
    .n_int(n_out),
    .k_frac(k_out),
    .ratio(ratio)
  );

endmodule
