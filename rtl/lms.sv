// ---------------------------------------------------------------------------
// lms.sv           Sign-sign trim of the DAC gain code
// ---------------------------------------------------------------------------

module lms #(
  // Block of strong samples, split in halves of equal length
  parameter int BLOCK        = 1024,
  parameter int HALF_WINDOW  = 2048,
  parameter int MIN_SIGNED   = 256,
  // Chop balance within a half
  parameter int BOUND        = 16,
  // Search
  parameter int HISTORY      = 16,
  parameter int SETTLED      = 8,
  parameter int DRIFT        = 2,
  parameter int AVERAGE      = 16,
  parameter int PUSHES       = 16,
  // Check around the centre, sized from the measured sensor (6 uV per code
  // and unit p, 0.755 mV rms a sample, 3.229 mV feedback step). A block 48
  // codes from balance at F = 1/64 decides wrong below 1e-3 of the time at
  // that noise and 0.026 at twice it, so 18 of 24 blocks on each side pass
  // a healthy sensor. A random bit passes with 1.3e-4.
  parameter int CHECK_OFFSET = 48,
  parameter int CHECK_BLOCKS = 24,
  parameter int CHECK_VOTES  = 18,
  // Three failures in a row end the trim until run falls
  parameter int FAIL_LIMIT   = 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       freeze,
  input  logic       override_en,
  input  logic [7:0] override_code,
  input  logic [7:0] gain_preset,
  input  logic       bit_in,
  input  logic       word_positive,
  input  logic       word_strong,
  input  logic       sample_strong,
  input  logic       sample_invert,
  output logic [7:0] gain,
  output logic       invert_next,
  output logic       demod_next,
  output logic       cal_idle,
  output logic       cal_done,
  output logic       cal_fail
);

  typedef enum logic [2:0] {
    SEARCH,
    AVERAGING,
    CHECK_HIGH,
    CHECK_LOW,
    RESTART,
    TRACK,
    FAILED
  } state_t;

  localparam int LONGEST     = HALF_WINDOW + BOUND + 2;
  localparam int SUM_WIDTH   = $clog2(2 * LONGEST + 1) + 1;
  localparam int HALF_WIDTH  = $clog2(LONGEST + 1);
  localparam int COUNT_WIDTH = $clog2(2 * LONGEST + 1);
  localparam int BOUND_WIDTH = $clog2(BOUND + 2) + 2;
  localparam int VOTE_WIDTH  = $clog2(CHECK_BLOCKS + 1) + 1;

  state_t state;
  logic   started, active, checking;

  assign checking = state == CHECK_HIGH || state == CHECK_LOW;
  assign active   = run && started && !freeze && !override_en && state != FAILED;

  // ---------------------------------------------------------------------------
  // Chop signs
  // ---------------------------------------------------------------------------
  // A strong sample takes the sign of its word, and a weak one the sign that
  // pulls the running sum of signs back to zero. A strong sample is turned
  // over when its own sign would take the sum beyond BOUND. Outside a block
  // the sum runs free under the same rule.

  logic signed [BOUND_WIDTH-1:0] balance, level, level_next;
  logic                          opening, in_block, second, closing;
  logic        [HALF_WIDTH-1:0]  length, issued, first_length, remaining;
  logic        [COUNT_WIDTH-1:0] strong_half, strong_half_next;
  logic                          demod_word, demod_free, forced;
  logic                          target, last_first, last_second;

  // A block opens at the first active edge, and its sign sum counts from
  // zero whatever the free-running balance held before.
  assign opening = active && !in_block;
  assign level   = opening ? '0 : balance;
  assign issued  = opening ? '0 : length;

  assign demod_word = word_strong ? word_positive : (level <= 0);

  always_comb begin
    demod_free = demod_word;
    if (word_strong && demod_word && level >= BOUND_WIDTH'(BOUND))
      demod_free = 1'b0;
    if (word_strong && !demod_word && level <= -BOUND_WIDTH'(BOUND))
      demod_free = 1'b1;
  end

  // Close each half with its sign sum at zero, so that an offset ahead of
  // the flip cancels within the half. The second half is as long as the
  // first and forces the signs home over its last samples.
  assign remaining = first_length - length;
  assign forced    = active && !opening
                  && ((!second && closing)
                   || (second && (level < 0 ? HALF_WIDTH'(-level) : HALF_WIDTH'(level)) >= remaining));

  assign demod_next = forced ? (level < 0) : demod_free;
  assign level_next = demod_next ? level + 1'b1 : level - 1'b1;

  assign strong_half_next = (opening ? '0 : strong_half) + COUNT_WIDTH'(word_strong);

  assign target      = strong_half_next >= COUNT_WIDTH'(BLOCK / 2) || issued + 1'b1 >= HALF_WIDTH'(HALF_WINDOW);
  assign last_first  = active && !second && target && level_next == 0;
  assign last_second = active && second && !opening && issued + 1'b1 == first_length;

  assign invert_next = active && second && !opening;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      balance      <= '0;
      in_block     <= 1'b0;
      second       <= 1'b0;
      closing      <= 1'b0;
      length       <= '0;
      first_length <= '0;
      strong_half  <= '0;
    end else if (!active) begin
      balance      <= level_next;
      in_block     <= 1'b0;
      second       <= 1'b0;
      closing      <= 1'b0;
    end else begin
      balance      <= level_next;
      in_block     <= !last_second;
      if (last_first) begin
        second       <= 1'b1;
        closing      <= 1'b0;
        length       <= '0;
        first_length <= issued + 1'b1;
      end else if (last_second) begin
        second       <= 1'b0;
        length       <= '0;
      end else begin
        closing      <= !second && target;
        length       <= issued + 1'b1;
        strong_half  <= strong_half_next;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Block count
  // ---------------------------------------------------------------------------
  // The bit of the sample issued at one edge is read at the next, so the
  // count runs one sample behind the signs.

  logic                          counted, counted_last, seen_high, seen_low;
  logic signed [SUM_WIDTH-1:0]   total, total_next;
  logic        [COUNT_WIDTH-1:0] strong_count, strong_next;
  logic                          block_end, block_idle, block_stuck;

  assign total_next  = (bit_in ^ sample_invert) ? total + 1'b1 : total - 1'b1;
  assign strong_next = strong_count + COUNT_WIDTH'(sample_strong);
  assign block_end   = active && counted && counted_last;
  assign block_idle  = strong_next < COUNT_WIDTH'(MIN_SIGNED);
  assign block_stuck = !(seen_high || bit_in) || !(seen_low || !bit_in);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counted      <= 1'b0;
      counted_last <= 1'b0;
      total        <= '0;
      strong_count <= '0;
      seen_high    <= 1'b0;
      seen_low     <= 1'b0;
    end else begin
      counted      <= active;
      counted_last <= last_second;
      if (!active || !counted || block_end) begin
        total        <= '0;
        strong_count <= '0;
        seen_high    <= 1'b0;
        seen_low     <= 1'b0;
      end else begin
        total        <= total_next;
        strong_count <= strong_next;
        seen_high    <= seen_high || bit_in;
        seen_low     <= seen_low || !bit_in;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Decision
  // ---------------------------------------------------------------------------
  // The block's verdict is registered and acted on one edge later, so the
  // sensor bit only reaches the count within its own cycle. The next block
  // has then taken one sample with the old code.

  logic       judged, judged_idle, judged_stuck, up, down;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      judged       <= 1'b0;
      judged_idle  <= 1'b0;
      judged_stuck <= 1'b0;
      up           <= 1'b0;
      down         <= 1'b0;
    end else begin
      judged       <= block_end;
      judged_idle  <= block_idle;
      judged_stuck <= block_stuck;
      up           <= total_next > 0;
      down         <= total_next < 0;
    end
  end

  logic       decide, held, coasting, step_up, step_down, push;
  logic [7:0] code, code_step, center;
  logic       last_up, last_valid;

  assign decide = judged && !judged_idle;
  assign held   = !up && !down;

  // In the search a held decision repeats the last step, so that a quiet
  // sensor crosses a dead band of its delta-sigma stage and reverses on its
  // far side instead of resting at the near edge.
  assign coasting  = state == SEARCH && held && last_valid;
  assign step_up   = up   || (coasting && last_up);
  assign step_down = down || (coasting && !last_up);
  assign push      = (step_up && code == 8'd255) || (step_down && code == 8'd0);

  always_comb begin
    code_step = code;
    if (step_up && code != 8'd255) code_step = code + 8'd1;
    if (step_down && code != 8'd0) code_step = code - 8'd1;
  end

  // Settling: a reversal, or a held decision right after a settling one. A
  // held decision alone never counts, so a quiet sensor resting in a dead
  // band cannot end the search there. Without noise the code can keep a
  // limit cycle with fewer reversals than SETTLED, so half as many also
  // settle when the code has come back to within DRIFT codes of where it
  // was HISTORY decisions before.
  logic [HISTORY-2:0] history, rises, falls;
  logic [HISTORY-1:0] history_next, rises_next, falls_next;
  logic [4:0]         seen;
  logic signed [5:0]  drift;
  logic               settling, settled, reversal, returned;

  assign reversal     = (up || down) && last_valid && up != last_up;
  assign settling     = reversal || (held && history[0]);
  assign history_next = {history[HISTORY-2:0], settling};
  assign rises_next   = {rises[HISTORY-2:0], step_up};
  assign falls_next   = {falls[HISTORY-2:0], step_down};
  assign drift        = 6'($countones(rises_next)) - 6'($countones(falls_next));
  assign returned     = drift <= 6'(DRIFT) && drift >= -6'(DRIFT) && $countones(history_next) >= SETTLED / 2;
  assign settled      = seen >= 5'(HISTORY - 1) && ($countones(history_next) >= SETTLED || returned);

  // Centre of the dither and the check codes
  logic [11:0] code_sum;
  logic [4:0]  averaged;
  logic [7:0]  average_code, check_high, check_low;

  assign average_code = 8'((code_sum + 12'(code_step) + 12'(AVERAGE / 2)) >> $clog2(AVERAGE));
  assign check_high   = center > 8'(255 - CHECK_OFFSET) ? 8'd255 : center + 8'(CHECK_OFFSET);
  assign check_low    = center < 8'(CHECK_OFFSET)       ? 8'd0   : center - 8'(CHECK_OFFSET);

  // Check votes
  logic [VOTE_WIDTH-1:0] blocks, votes, misses;
  logic                  vote, check_failed, check_complete;
  logic [1:0]            failures;
  logic [4:0]            pushes;

  assign vote           = state == CHECK_HIGH ? down : up;
  assign misses         = blocks - votes + VOTE_WIDTH'(!vote);
  assign check_failed   = misses > VOTE_WIDTH'(CHECK_BLOCKS - CHECK_VOTES);
  assign check_complete = blocks == VOTE_WIDTH'(CHECK_BLOCKS - 1);

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= SEARCH;
      started    <= 1'b0;
      code       <= '0;
      center     <= '0;
      history    <= '0;
      rises      <= '0;
      falls      <= '0;
      seen       <= '0;
      last_up    <= 1'b0;
      last_valid <= 1'b0;
      code_sum   <= '0;
      averaged   <= '0;
      blocks     <= '0;
      votes      <= '0;
      failures   <= '0;
      pushes     <= '0;
      cal_idle   <= 1'b0;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
    end else if (!started) begin
      code    <= gain_preset;
      started <= run;

    // Freeze, override or a fall of run puts a check on hold at the centre,
    // and the check starts again from its first block on release.
    end else if (!active) begin
      if (checking || state == RESTART) begin
        state <= RESTART;
        code  <= center;
      end
      if (!run && state == FAILED) begin
        state    <= SEARCH;
        failures <= '0;
      end

    end else if (state == RESTART) begin
      state  <= CHECK_HIGH;
      code   <= check_high;
      blocks <= '0;
      votes  <= '0;

    // A block whose bits never change carries no sign at all, as from a
    // stuck bit, and fails like a check.
    end else if (judged && judged_stuck) begin
      failures   <= failures + 2'd1;
      seen       <= '0;
      last_valid <= 1'b0;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b1;
      state      <= SEARCH;
      if (checking) code <= center;
      if (failures == 2'(FAIL_LIMIT - 1)) begin
        state <= FAILED;
        code  <= gain_preset;
      end

    end else if (judged && judged_idle) begin
      cal_idle <= 1'b1;
      if (checking) begin
        state      <= SEARCH;
        code       <= center;
        seen       <= '0;
        last_valid <= 1'b0;
      end

    end else if (decide) begin
      cal_idle <= 1'b0;

      if (checking) begin
        blocks <= blocks + 1'b1;
        votes  <= votes + VOTE_WIDTH'(vote);

        if (check_failed) begin
          failures   <= failures + 2'd1;
          seen       <= '0;
          last_valid <= 1'b0;
          cal_done   <= 1'b0;
          cal_fail   <= 1'b1;
          if (failures == 2'(FAIL_LIMIT - 1)) begin
            state <= FAILED;
            code  <= gain_preset;
          end else begin
            state <= SEARCH;
            code  <= center;
          end
        end else if (check_complete && state == CHECK_HIGH) begin
          state  <= CHECK_LOW;
          code   <= check_low;
          blocks <= '0;
          votes  <= '0;
        end else if (check_complete) begin
          state      <= TRACK;
          code       <= center;
          failures   <= '0;
          seen       <= '0;
          last_valid <= 1'b0;
          cal_done   <= 1'b1;
          cal_fail   <= 1'b0;
        end

      end else begin
        code    <= code_step;
        history <= history_next[HISTORY-2:0];
        rises   <= rises_next[HISTORY-2:0];
        falls   <= falls_next[HISTORY-2:0];
        if (seen != 5'(HISTORY)) seen <= seen + 5'd1;
        if (up || down) begin
          last_up    <= up;
          last_valid <= 1'b1;
        end
        pushes <= push ? pushes + 5'd1 : '0;

        if (push && pushes == 5'(PUSHES - 1)) begin
          state      <= SEARCH;
          pushes     <= '0;
          seen       <= '0;
          last_valid <= 1'b0;
          cal_done   <= 1'b0;
          cal_fail   <= 1'b1;
        end else if (state == SEARCH && settled) begin
          state    <= AVERAGING;
          code_sum <= '0;
          averaged <= '0;
        end else if (state == AVERAGING) begin
          code_sum <= code_sum + 12'(code_step);
          averaged <= averaged + 5'd1;
          // The centre is registered here and RESTART moves the code to the
          // first check one edge later, to keep the average off that path.
          if (averaged == 5'(AVERAGE - 1)) begin
            state  <= RESTART;
            center <= average_code;
          end
        end
      end
    end
  end

  assign gain = override_en ? override_code : (started ? code : gain_preset);

endmodule
