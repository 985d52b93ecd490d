// Lock and cycle-slip detector
`timescale 1ns/1ps

module txpll_lock_detect (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic div_clk,
  input  logic clear,
  input  logic window_end,
  output logic slip,
  output logic found
);

  localparam int WINDOWS = 8;

  logic [3:0] div_gray, div_sync, div_binary, div_last, div_edges;
  logic       changed, window_good;
  logic [2:0] good_windows;

  // Count divider edges in Gray code
  txpll_gray_count #(.WIDTH(4)) div_counter (
    .clk(div_clk),
    .rst_n(rst_n),
    .gray(div_gray)
  );

  // Sample on the falling edge, 5 ns from the divider edges in lock
  txpll_sync #(.WIDTH(4), .FALLING(1'b1)) div_sample (
    .clk(ref_clk),
    .rst_n(rst_n),
    .d(div_gray),
    .q(div_sync)
  );

  always_comb begin
    for (int i = 0; i < 4; i++) div_binary[i] = ^(div_sync >> i);
  end

  // The difference of reference and divider edges is zeroed on entry and
  // again after each change, so it changes exactly when a sample holds other
  // than one divider edge. Any change counts, in the search for lock as in
  // lock: a loop more than 1/256 off frequency moves its divider edge across
  // the falling edge within the eight windows.
  assign changed = div_edges != 4'd1;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      div_last     <= '0;
      div_edges    <= '0;
      slip         <= 1'b0;
      window_good  <= 1'b0;
      good_windows <= '0;
      found        <= 1'b0;
    end else begin
      // Register the step at once, since the sample comes half a cycle late
      div_last  <= div_binary;
      div_edges <= div_binary - div_last;
      if (clear) begin
        slip         <= 1'b0;
        window_good  <= 1'b1;
        good_windows <= '0;
        found        <= 1'b0;
      end else begin
        slip <= changed;

        // Declare lock after eight windows in a row without a change
        if (window_end) begin
          window_good <= 1'b1;
          if (window_good && !changed) begin
            if (good_windows == 3'(WINDOWS - 1)) found <= 1'b1;
            else                                 good_windows <= good_windows + 3'd1;
          end else begin
            good_windows <= '0;
          end
        end else if (changed) begin
          window_good <= 1'b0;
        end
      end
    end
  end

endmodule
