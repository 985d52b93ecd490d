// Frequency monitor
`timescale 1ns/1ps

module txpll_monitor (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        enabled,
  input  logic        locked,
  input  logic        window_end,
  input  logic [2:0]  rise_step,
  input  logic [3:0]  word_n,
  input  logic [8:0]  word_k,
  output logic [17:0] mon_count,
  output logic        mon_pass,
  output logic        mon_fail
);

  localparam logic [13:0] UNIT = 14'd8144;
  localparam logic signed [18:0] HIGHEST = 19'sd6;
  localparam logic signed [18:0] LOWEST = -19'sd6;

  logic [3:0]         n_sample;
  logic [35:0]        k_line;
  logic [12:0]        word, residue, residue_next;
  logic [13:0]        residue_sum;
  logic [17:0]        count, count_next, target, target_next, target_end;
  logic               carry, carry_last, carry_end, remainder_end;
  logic               summing, closing, judge, in_range;
  logic signed [18:0] error;

  // Divide the running sum S of the modulator's words 509 N + k by
  // 16 x 509 = 8144 as it grows, one word a cycle: the window's expected
  // count is target + residue / 8144. With a constant word that is
  // 8192 (509 N + k) / 509. Each carry reaches the target a cycle late.
  assign count_next = count + 18'(rise_step);
  assign residue_sum = 14'(residue) + 14'(word);
  assign carry = residue_sum >= UNIT;
  assign residue_next = 13'(carry ? residue_sum - UNIT : residue_sum);
  assign target_next = target + 18'(carry_last);

  // Pass when |509 c - S / 16| <= 6 x 509, which is c - target within
  // -6..6 and one count tighter below when a remainder is left
  assign error = $signed({1'b0, mon_count}) - $signed({1'b0, target_end}) - $signed(19'(carry_end));
  assign in_range = error <= HIGHEST && error >= (remainder_end ? LOWEST + 19'sd1 : LOWEST);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      n_sample      <= '0;
      k_line        <= '0;
      word          <= '0;
      count         <= '0;
      target        <= '0;
      residue       <= '0;
      carry_last    <= 1'b0;
      summing       <= 1'b0;
      closing       <= 1'b0;
      judge         <= 1'b0;
      mon_count     <= '0;
      target_end    <= '0;
      carry_end     <= 1'b0;
      remainder_end <= 1'b0;
      mon_pass      <= 1'b0;
      mon_fail      <= 1'b0;
    end else begin
      // Sample the modulator's falling-edge input, then form 509 N + k with
      // k three cycles late, because the modulator adds N at once and the
      // carries of k three edges later. The spread profile lowers N three
      // edges after k borrows, so this is the word that the ratio follows.
      n_sample <= word_n;
      k_line   <= {k_line[26:0], word_k};
      word     <= {n_sample, 9'b0} - {8'b0, n_sample, 1'b0} - {9'b0, n_sample} + {4'b0, k_line[35:27]};

      // Take the window's count and start the next window at once. The
      // first window opens on the edge that declares lock.
      count <= locked && !window_end ? count_next : '0;
      if (window_end) mon_count <= count_next;

      // Sum the words over a window one cycle behind the count's, and take
      // the expected count with the window's last word. A write at the
      // window's end thus meets the words of the window it cut.
      summing    <= locked;
      closing    <= locked && window_end;
      carry_last <= summing && !closing && carry;
      target     <= summing && !closing ? target_next : '0;
      residue    <= summing && !closing ? residue_next : '0;
      judge      <= closing;
      if (closing) begin
        target_end    <= target_next;
        carry_end     <= carry;
        remainder_end <= residue_next != '0;
      end

      // Judge a cycle later
      if (!locked) begin
        mon_pass <= 1'b0;
        mon_fail <= 1'b0;
      end else if (judge) begin
        mon_pass <= in_range;
        mon_fail <= !in_range;
      end

      if (!enabled) mon_count <= '0;
    end
  end

endmodule
