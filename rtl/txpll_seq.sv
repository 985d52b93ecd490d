// Calibration sequencer and band search
`timescale 1ns/1ps

module txpll_seq (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        restart,
  input  logic        spread_active,
  input  logic [3:0]  n_int,
  input  logic        k_nonzero,
  input  logic [2:0]  edge_step,
  input  logic        arith_busy,
  input  logic [12:0] arith_result,
  input  logic        slip,
  input  logic        lock_found,
  output logic        en,
  output logic [2:0]  band,
  output logic [6:0]  icp,
  output logic [1:0]  cal,
  output logic        lock,
  output logic        cal_fail,
  output logic        start_fraction,
  output logic        start_product,
  output logic        start_divide,
  output logic [9:0]  delta,
  output logic        detect_clear,
  output logic        detect_window_end,
  output logic        monitor_end
);

  localparam int STARTUP_CYCLES = 100;
  localparam int PAUSE_CYCLES = 10;
  localparam int SETTLE_CYCLES = 30;
  localparam int SEARCH_CYCLES = 64;
  localparam int TRIM_CYCLES = 256;
  localparam int HOLD_CYCLES = 30;
  localparam int ACQUIRE_CYCLES = 1000;
  localparam int LOCK_WINDOW = 32;
  localparam int RETRIES = 3;
  localparam logic [6:0] NOMINAL_CODE = 7'd32;
  localparam logic [12:0] HIGHEST_QUOTIENT = 13'd254;

  localparam logic [1:0] CAL_RELEASE = 2'b00;
  localparam logic [1:0] CAL_LOW = 2'b01;
  localparam logic [1:0] CAL_MID = 2'b10;
  localparam logic [1:0] CAL_HIGH = 2'b11;

  typedef enum logic [3:0] {
    IDLE,
    STARTUP,
    PAUSE,
    SEARCH_SETTLE,
    SEARCH_COUNT,
    LOW_SETTLE,
    LOW_COUNT,
    HIGH_SETTLE,
    HIGH_COUNT,
    DIVIDE,
    ACQUIRE,
    DETECT,
    LOCKED,
    FAILED
  } state_t;

  state_t      state, state_next;
  logic [16:0] timer;
  logic [10:0] count, count_next;
  logic [7:0]  saved;
  logic [8:0]  pair_sum, pair_third, midpoint;
  logic [2:0]  search_bit;
  logic [1:0]  step, retries;
  logic [6:0]  code;
  logic        kept, delta_ok, at_or_below, upper_above, upper_below, upper_nearer, search_done;
  logic        window_done, code_ok, begin_search, restart_now, failed;

  function automatic logic [16:0] last(input int cycles);
    return 17'(cycles - 1);
  endfunction

  function automatic logic [1:0] cal_for(input state_t s);
    case (s)
      IDLE, DETECT, LOCKED:    return CAL_RELEASE;
      LOW_SETTLE, LOW_COUNT:   return CAL_LOW;
      HIGH_SETTLE, HIGH_COUNT: return CAL_HIGH;
      default:                 return CAL_MID;
    endcase
  endfunction

  // Count both edges of pre_clk since the window opened. The window at
  // 1.00 V starts from the inverted count at 0.60 V with a carry on its first
  // cycle, so it ends as the difference of the two.
  assign count_next = count + 11'(edge_step) + 11'(state == HIGH_COUNT && timer == '0);
  assign window_done = timer == last(state == SEARCH_COUNT ? SEARCH_CYCLES : TRIM_CYCLES);

  // 509 c <= 8 (509 N + k) holds exactly when c <= 8 N + floor(8 k / 509),
  // which is 8 N plus the top three bits of floor(8192 k / 509)
  assign at_or_below = count_next <= {4'b0000, n_int, arith_result[12:10]};

  // Of two unequal counts, the larger is strictly nearer 8 (509 N + k) / 509
  // when their sum lies below 16 (509 N + k) / 509, whose whole part is
  // 16 N + floor(16 k / 509) and whose fraction is zero only at k = 0.
  // The fourth window starts from the third count, so it ends as their sum,
  // and the fourth count exceeds the third when that sum exceeds twice the
  // third. A search count stays below 256 because pre_clk is at most 100 MHz.
  assign pair_sum = count_next[8:0];
  assign pair_third = {saved, 1'b0};
  assign midpoint = {1'b0, n_int, arith_result[12:9]};
  assign upper_above = kept ? pair_sum > pair_third : pair_sum < pair_third;
  assign upper_below = kept ? pair_sum < pair_third : pair_sum > pair_third;

  always_comb begin
    if (upper_above)      upper_nearer = k_nonzero ? pair_sum <= midpoint : pair_sum < midpoint;
    else if (upper_below) upper_nearer = pair_sum > midpoint;
    else                  upper_nearer = 1'b0;
  end

  assign search_bit = 3'b100 >> step;
  assign search_done = step == 2'd3 || (step == 2'd2 && at_or_below && band == 3'd7);

  // Round the halved quotient up, code = floor((floor(2 x) + 1) / 2). A
  // quotient past 254 would round to 128, so it fails the trim, never wraps.
  assign code_ok = arith_result != '0 && arith_result <= HIGHEST_QUOTIENT;
  assign code = 7'((arith_result[7:0] + 8'd1) >> 1);

  // Choose the next state
  assign restart_now = restart && state != IDLE && state != STARTUP;

  always_comb begin
    state_next = state;
    begin_search = 1'b0;
    failed = 1'b0;
    case (state)
      IDLE:          state_next = STARTUP;
      STARTUP:       if (timer == last(STARTUP_CYCLES)) begin_search = 1'b1;
      PAUSE:         if (timer == last(PAUSE_CYCLES)) begin_search = 1'b1;
      SEARCH_SETTLE: if (timer == last(SETTLE_CYCLES)) state_next = SEARCH_COUNT;
      SEARCH_COUNT: begin
        if (window_done && search_done) state_next = LOW_SETTLE;
        else if (window_done)           state_next = SEARCH_SETTLE;
      end
      LOW_SETTLE:    if (timer == last(SETTLE_CYCLES)) state_next = LOW_COUNT;
      LOW_COUNT:     if (window_done) state_next = HIGH_SETTLE;
      HIGH_SETTLE:   if (timer == last(SETTLE_CYCLES)) state_next = HIGH_COUNT;
      HIGH_COUNT:    if (window_done) state_next = DIVIDE;
      DIVIDE: begin
        if (!delta_ok)        failed = 1'b1;
        else if (!arith_busy) begin
          if (code_ok) state_next = ACQUIRE;
          else         failed = 1'b1;
        end
      end
      // Release the filter with the spread back at the programmed ratio
      ACQUIRE:       if (timer >= last(HOLD_CYCLES) && !spread_active) state_next = DETECT;
      DETECT: begin
        if (lock_found)                            state_next = LOCKED;
        else if (timer == last(ACQUIRE_CYCLES))    failed = 1'b1;
      end
      LOCKED:        if (slip) failed = 1'b1;
      FAILED:        ;
      default:       state_next = IDLE;
    endcase

    if (failed && retries == 2'(RETRIES - 1)) state_next = FAILED;
    else if (failed)                          state_next = PAUSE;
    if (restart_now) begin_search = 1'b1;
    if (begin_search) state_next = SEARCH_SETTLE;
    if (!enable) state_next = IDLE;
  end

  // Strobes for the lock detector and the monitor
  assign detect_clear = state != DETECT && state != LOCKED;
  assign detect_window_end = state == DETECT && timer[4:0] == 5'(LOCK_WINDOW - 1);
  assign monitor_end = state == LOCKED && timer == '1;
  assign delta = count[9:0];

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      timer          <= '0;
      en             <= 1'b0;
      cal            <= CAL_RELEASE;
      lock           <= 1'b0;
      cal_fail       <= 1'b0;
      band           <= '0;
      icp            <= NOMINAL_CODE;
      step           <= '0;
      kept           <= 1'b0;
      saved          <= '0;
      delta_ok       <= 1'b0;
      count          <= '0;
      retries        <= '0;
      start_fraction <= 1'b0;
      start_product  <= 1'b0;
      start_divide   <= 1'b0;
    end else begin
      state    <= state_next;
      timer    <= state_next != state || begin_search ? '0 : timer + 17'd1;
      en       <= state_next != IDLE;
      cal      <= cal_for(state_next);
      lock     <= state_next == LOCKED;
      cal_fail <= state_next == FAILED;

      // Run the arithmetic ahead of its use
      start_fraction <= begin_search;
      start_product  <= state_next == LOW_SETTLE && state != LOW_SETTLE;
      start_divide   <= state_next == DIVIDE && state != DIVIDE;

      // Open a count window
      if (state_next != state && state_next == SEARCH_COUNT) begin
        count <= step == 2'd3 ? 11'(saved) : '0;
      end else if (state_next != state && state_next == LOW_COUNT) begin
        count <= '0;
      end else if (state_next != state && state_next == HIGH_COUNT) begin
        count <= ~count;
      end else if (state == SEARCH_COUNT || state == LOW_COUNT || state == HIGH_COUNT) begin
        count <= count_next;
      end

      // Search three bits from band 4, then the neighbour of the band found
      if (begin_search) begin
        band <= 3'd4;
        step <= 2'd0;
      end else if (state == SEARCH_COUNT && window_done) begin
        case (step)
          2'd0, 2'd1: begin
            band <= (at_or_below ? band : band & ~search_bit) | (search_bit >> 1);
            step <= step + 2'd1;
          end
          2'd2: begin
            if (!search_done) begin
              saved <= count_next[7:0];
              kept  <= at_or_below;
              band  <= at_or_below ? band + 3'd1 : band - 3'd1;
              step  <= 2'd3;
            end
          end
          default: begin
            if (kept) band <= upper_nearer ? band : band - 3'd1;
            else      band <= upper_nearer ? band + 3'd1 : band;
          end
        endcase
      end

      // Accept a difference above zero
      if (state == HIGH_COUNT && window_done) delta_ok <= !count_next[10] && count_next != '0;

      if (state == DIVIDE && delta_ok && !arith_busy && code_ok) icp <= code;

      // Count failed calibrations until lock holds for one monitor window
      if (failed) retries <= retries + 2'd1;
      if (state_next == IDLE || restart_now || monitor_end) retries <= '0;
    end
  end

endmodule
