// Spread-spectrum profile
`timescale 1ns/1ps

module txpll_ssc (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       run,
  input  logic [3:0] n_int,
  input  logic [8:0] k_frac,
  output logic [3:0] n_out,
  output logic [8:0] k_out,
  output logic       active
);

  // Triangle of 2 x 1587 reference cycles (31.506 kHz at 100 MHz). Each cycle
  // moves the fraction by 51 W / 2^24 of a unit, so the apex lies
  // 51 x 1587 / 2^24 = 4824 ppm below the programmed word W at every N and k.
  localparam logic [10:0] LAST_RISE = 11'd1586;
  localparam logic [23:0] MIDDLE = 24'h800000;
  localparam logic [17:0] RESET_STEP = 18'd233631;

  logic [3:0]  n_copy;
  logic [8:0]  k_copy;
  logic [12:0] word;
  logic [17:0] step, step_next;
  logic        settling, running, falling, moving, descending;
  logic [10:0] position;
  logic [23:0] fraction;
  logic [24:0] fraction_next;
  logic        crossing;
  logic [4:0]  offset;
  logic [9:0]  k_difference;
  logic        borrow;
  logic [2:0]  borrow_delay;
  logic        k_moved, n_moved;

  // Form W = 509 N + k and the step 51 W
  assign word = {n_copy, 9'd0} - 13'({n_copy, 1'b0}) - 13'(n_copy) + 13'(k_copy);
  assign step_next = {word, 5'd0} + {1'b0, word, 4'd0} + {4'd0, word, 1'b0} + {5'd0, word};

  // Move along the triangle while spread is asked for, and back to the top after it
  assign moving = !settling && (running || position != '0);
  assign descending = running && falling;

  // Add or take the step. Bit 24 is set by a carry on the way down and by a
  // borrow on the way up, because the step is below 2^24.
  assign fraction_next = descending ? {1'b0, fraction} + {7'd0, step}
                                    : {1'b0, fraction} - {7'd0, step};
  assign crossing = fraction_next[24];

  // Take the offset from k, and borrow from N below zero
  assign k_difference = {1'b0, k_copy} - {5'd0, offset};
  assign borrow = k_difference[9];

  // Report the profile busy while it runs and until N and k are back at
  // their programmed values, so the top of each period does not clear it
  assign active = running || position != '0 || offset != '0 || k_moved || n_moved || borrow_delay != '0;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_copy       <= 4'd9;
      k_copy       <= 9'd0;
      step         <= RESET_STEP;
      settling     <= 1'b0;
      running      <= 1'b0;
      falling      <= 1'b1;
      position     <= '0;
      fraction     <= MIDDLE;
      offset       <= '0;
      borrow_delay <= '0;
      k_moved      <= 1'b0;
      n_moved      <= 1'b0;
      n_out        <= 4'd9;
      k_out        <= 9'd0;
    end else begin
      n_copy  <= n_int;
      k_copy  <= k_frac;
      step    <= step_next;
      running <= run;

      // Hold the next cycle as well, while the step takes the new word
      settling <= clear;

      if (clear) begin
        falling      <= 1'b1;
        position     <= '0;
        fraction     <= MIDDLE;
        offset       <= '0;
        borrow_delay <= '0;
        k_moved      <= 1'b0;
        n_moved      <= 1'b0;
        n_out        <= n_int;
        k_out        <= k_frac;
      end else begin
        if (moving) begin
          fraction <= fraction_next[23:0];
          if (descending) begin
            position <= position + 11'd1;
            offset   <= offset + 5'(crossing);
            if (position == LAST_RISE) falling <= 1'b0;
          end else begin
            position <= position - 11'd1;
            offset   <= offset - 5'(crossing);
            if (position == 11'd1) falling <= 1'b1;
          end
        end

        // Lower N three edges after k wraps, because the modulator adds N at
        // once and k's carries three edges later; the two then reach the
        // divider together and the ratio takes no step of a whole unit.
        k_out        <= borrow ? k_difference[8:0] + 9'd509 : k_difference[8:0];
        k_moved      <= offset != '0;
        borrow_delay <= {borrow_delay[1:0], borrow};
        n_out        <= n_copy - 4'(borrow_delay[2]);
        n_moved      <= borrow_delay[2];
      end
    end
  end

endmodule
