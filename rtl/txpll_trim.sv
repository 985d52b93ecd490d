// Ratio arithmetic for the band search, trim and monitor
`timescale 1ns/1ps

module txpll_trim (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start_fraction,
  input  logic        start_product,
  input  logic        start_divide,
  input  logic [3:0]  n_int,
  input  logic [8:0]  k_frac,
  input  logic [9:0]  divisor,
  output logic        busy,
  output logic [12:0] quotient
);

  localparam logic [9:0] MODULUS = 10'd509;
  localparam int TRIM_GAIN = 182;
  localparam logic [15:0] PRODUCT = 16'(2 * TRIM_GAIN);
  localparam int FRACTION_STEPS = $clog2(8192);

  typedef enum logic [1:0] {FREE, FRACTION, MULTIPLY, DIVIDE} mode_t;

  mode_t       mode;
  logic [9:0]  remainder;
  logic [3:0]  step;
  logic        adding;
  logic [10:0] partial, difference;
  logic [9:0]  modulus;
  logic        borrow, take, product_bit;

  // Take one restoring step a cycle on a remainder below the divisor, so
  // that the constant products need no multiplier:
  //   fraction  quotient = floor(8192 k / 509), 13 doublings of k modulo 509
  //   product   quotient = floor(364 (509 N + k) / 509), 364 = 2 x 182, by
  //             Horner over the bits of 364 with N in the quotient and k in
  //             the remainder
  //   divide    quotient = floor(quotient / delta), restoring long division
  // Because floor(floor(a / b) / c) = floor(a / (b c)), product then divide
  // gives floor(364 (509 N + k) / (509 delta)) exactly. Each step doubles
  // the remainder with the next quotient bit, or adds k to it.
  assign partial = adding ? 11'(remainder) + 11'(k_frac) : {remainder, quotient[12]};
  assign modulus = mode == DIVIDE ? divisor : MODULUS;
  assign {borrow, difference} = {1'b0, partial} - {2'b00, modulus};
  assign take = !borrow;

  assign product_bit = mode == MULTIPLY && PRODUCT[step - 4'd1];

  assign busy = mode != FREE || start_fraction || start_product || start_divide;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      mode      <= FREE;
      remainder <= '0;
      quotient  <= '0;
      step      <= '0;
      adding    <= 1'b0;
    end else if (start_fraction) begin
      mode      <= FRACTION;
      remainder <= 10'(k_frac);
      quotient  <= '0;
      step      <= 4'(FRACTION_STEPS);
      adding    <= 1'b0;
    end else if (start_product) begin
      mode      <= MULTIPLY;
      remainder <= 10'(k_frac);
      quotient  <= 13'(n_int);
      step      <= 4'd8;
      adding    <= 1'b0;
    end else if (start_divide) begin
      mode      <= DIVIDE;
      remainder <= '0;
      step      <= 4'd13;
      adding    <= 1'b0;
    end else if (mode != FREE) begin
      remainder <= 10'(take ? difference : partial);

      // Add N and the carry after a doubling whose bit of 364 is set
      if (adding) begin
        quotient <= quotient + 13'(n_int) + 13'(take);
        adding   <= 1'b0;
      end else begin
        quotient <= {quotient[11:0], take};
        adding   <= product_bit;
      end

      if (adding || !product_bit) begin
        step <= step - 4'd1;
        if (step == 4'd1) mode <= FREE;
      end
    end
  end

endmodule
