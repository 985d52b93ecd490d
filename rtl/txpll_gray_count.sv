// Gray-code edge counter
`timescale 1ns/1ps

module txpll_gray_count #(
  parameter int WIDTH = 4,
  parameter bit FALLING = 1'b0
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] binary, binary_next, gray_next;

  // Step through binary so that exactly one bit of the code changes per edge
  always_comb begin
    for (int i = 0; i < WIDTH; i++) binary[i] = ^(gray >> i);
  end

  assign binary_next = binary + 1'b1;
  assign gray_next = binary_next ^ (binary_next >> 1);

  // The reset is released without regard to this clock. That is safe
  // because the first edge out of zero changes only the lowest bit.
  generate
    if (FALLING) begin : falling
      always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) gray <= '0;
        else        gray <= gray_next;
      end
    end else begin : rising
      always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) gray <= '0;
        else        gray <= gray_next;
      end
    end
  endgenerate

endmodule
