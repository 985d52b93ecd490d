// Ratio registers
`timescale 1ns/1ps

module txpll_regs (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       wr_en,
  input  logic [3:0] wr_n,
  input  logic [8:0] wr_k,
  input  logic       ssc_wr,
  input  logic       ssc_on,
  output logic [3:0] n_int,
  output logic [8:0] k_frac,
  output logic       cfg_err,
  output logic       accepted,
  output logic       ssc_en
);

  logic legal;

  // Check the ratio lies in 8 to 10
  assign legal = wr_n >= 4'd8 && wr_n <= 4'd10 && wr_k <= 9'd508
              && !(wr_n == 4'd10 && wr_k != 9'd0);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      n_int    <= 4'd9;
      k_frac   <= 9'd0;
      cfg_err  <= 1'b0;
      accepted <= 1'b0;
      ssc_en   <= 1'b0;
    end else begin
      accepted <= wr_en && legal;
      if (wr_en) begin
        cfg_err <= !legal;
        if (legal) begin
          n_int  <= wr_n;
          k_frac <= wr_k;
        end
      end

      // Take the spread bit at any time, apart from N and k
      if (ssc_wr) ssc_en <= ssc_on;
    end
  end

endmodule
