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

  localparam int WINDOWS = 4;

  logic [3:0]        div_gray, div_sync, div_binary, div_last, div_edges;
  logic signed [1:0] difference;
  logic signed [4:0] difference_next;
  logic              slipped, window_good;
  logic [1:0]        good_windows;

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

  // Add one reference edge and take the divider edges of each sample
  assign difference_next = 5'(difference) + 5'sd1 - $signed({1'b0, div_edges});

  // Once locked, any change is a slip. Sampled on the falling edge, a locked loop gives
  // exactly one divider edge a cycle, and one swallowed divider edge moves the
  // difference by one only, because the detector pulls the lost cycle back.
  assign slipped = found ? difference_next != 5'sd0
                         : difference_next > 5'sd1 || difference_next < -5'sd1;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      div_last     <= '0;
      div_edges    <= '0;
      difference   <= '0;
      slip         <= 1'b0;
      window_good  <= 1'b0;
      good_windows <= '0;
      found        <= 1'b0;
    end else begin
      // Register the step at once, since the sample comes half a cycle late
      div_last  <= div_binary;
      div_edges <= div_binary - div_last;
      if (clear) begin
        difference   <= '0;
        slip         <= 1'b0;
        window_good  <= 1'b1;
        good_windows <= '0;
        found        <= 1'b0;
      end else begin
        // Start the difference again after a slip
        slip       <= slipped;
        difference <= slipped ? 2'sd0 : difference_next[1:0];

        // Declare lock after four good windows in a row
        if (window_end) begin
          window_good <= 1'b1;
          if (window_good && !slipped) begin
            if (good_windows == 2'(WINDOWS - 1)) begin
              found      <= 1'b1;
              difference <= '0;
            end else begin
              good_windows <= good_windows + 2'd1;
            end
          end else begin
            good_windows <= '0;
          end
        end else if (slipped) begin
          window_good <= 1'b0;
        end
      end
    end
  end

endmodule
