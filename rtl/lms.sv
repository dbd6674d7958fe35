// ---------------------------------------------------------------------------
// lms.sv           Sign-sign trim of the DAC gain code
// ---------------------------------------------------------------------------

module lms #(
  // Block of strong samples, split in halves of equal length
  parameter int BLOCK        = 1024,
  parameter int HALF_WINDOW  = 2048,
  parameter int MIN_SIGNED   = 256,
  // Chop balance
  parameter int BOUND        = 4,
  // Search
  parameter int HISTORY      = 16,
  parameter int SETTLED      = 8,
  parameter int AVERAGE      = 16,
  parameter int PUSHES       = 16,
  // Check around the centre, sized from the sensor's signal and noise
  // (6 uV per code and unit p, 0.4 mV a sample, 5 mV feedback step). A block
  // 32 codes from balance decides wrong less than once in 3000 at that noise
  // and 2.8 % of the time at twice it. 18 of 24 blocks on each side then pass
  // a healthy sensor with a probability above 0.9999 at the estimated noise
  // and 0.9998 at twice it, and a random bit with 1.3e-4.
  parameter int CHECK_OFFSET = 32,
  parameter int CHECK_BLOCKS = 24,
  parameter int CHECK_VOTES  = 18,
  // Three failed checks in a row end the trim until run falls. A healthy
  // sensor gets there less than once in 1e11 tries, and a random bit with a
  // probability of 0.9996.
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

  localparam int SUM_WIDTH   = $clog2(2 * HALF_WINDOW + 1) + 1;
  localparam int HALF_WIDTH  = $clog2(HALF_WINDOW + 1);
  localparam int COUNT_WIDTH = $clog2(2 * HALF_WINDOW + 1);
  localparam int BOUND_WIDTH = $clog2(BOUND + 2) + 1;

  state_t state;
  logic   started, active, checking;

  assign checking = state == CHECK_HIGH || state == CHECK_LOW;
  assign active   = run && started && !freeze && !override_en && state != FAILED;

  // ---------------------------------------------------------------------------
  // Chop balance
  // ---------------------------------------------------------------------------
  // An offset ahead of the sensor's flip adds in every sample with the sign
  // that the chop and the half give it, so the running sum of those signs is
  // held within BOUND. A weak sample carries almost no signal and takes the
  // sign that pulls the sum back. A strong one keeps the sign of its word
  // unless that would leave the bound.

  logic signed [BOUND_WIDTH-1:0] balance;
  logic                          demod_word;

  assign demod_word = word_strong ? word_positive : (balance <= 0);

  always_comb begin
    demod_next = demod_word;
    if (word_strong && demod_word && balance >= BOUND_WIDTH'(BOUND))
      demod_next = 1'b0;
    if (word_strong && !demod_word && balance <= -BOUND_WIDTH'(BOUND))
      demod_next = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)          balance <= '0;
    else if (demod_next) balance <= balance + 1'b1;
    else                 balance <= balance - 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Block accumulation
  // ---------------------------------------------------------------------------
  // Every sample of the block is counted, weak or strong, because the
  // sensor's delta-sigma stage spreads each sample over the bits that follow
  // it. The second half runs exactly as long as the first, so an offset after
  // the flip cancels.

  logic signed [SUM_WIDTH-1:0]   total, total_next;
  logic        [COUNT_WIDTH-1:0] strong_count, strong_next;
  logic        [HALF_WIDTH-1:0]  length, length_next, first_length;
  logic                          second, half_end, block_end, block_idle;

  assign total_next  = (bit_in ^ sample_invert) ? total + 1'b1 : total - 1'b1;
  assign strong_next = strong_count + COUNT_WIDTH'(sample_strong);
  assign length_next = length + 1'b1;

  assign half_end   = active && !second
                   && (strong_next == COUNT_WIDTH'(BLOCK / 2) || length_next == HALF_WIDTH'(HALF_WINDOW));
  assign block_end  = active && second && length_next == first_length;
  assign block_idle = strong_next < COUNT_WIDTH'(MIN_SIGNED);

  // The sample issued at this edge is read at the next one, so it belongs
  // to the half that follows this edge's count.
  assign invert_next = active && !block_end && (second || half_end);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      total        <= '0;
      strong_count <= '0;
      length       <= '0;
      first_length <= '0;
      second       <= 1'b0;
    end else if (!active || block_end) begin
      total        <= '0;
      strong_count <= '0;
      length       <= '0;
      second       <= 1'b0;
    end else if (half_end) begin
      total        <= total_next;
      strong_count <= strong_next;
      length       <= '0;
      first_length <= length_next;
      second       <= 1'b1;
    end else begin
      total        <= total_next;
      strong_count <= strong_next;
      length       <= length_next;
    end
  end

  // ---------------------------------------------------------------------------
  // Decision
  // ---------------------------------------------------------------------------

  logic       decide, up, down, push;
  logic [7:0] code, code_step, center;

  assign decide = block_end && !block_idle;
  assign up     = total_next > 0;
  assign down   = total_next < 0;
  assign push   = (up && code == 8'd255) || (down && code == 8'd0);

  always_comb begin
    code_step = code;
    if (up && code != 8'd255) code_step = code + 8'd1;
    if (down && code != 8'd0) code_step = code - 8'd1;
  end

  // Settling: a held decision counts beside a reversal, so a stuck bit,
  // which the chop turns into Y = 0, reaches the check and fails there.
  logic [HISTORY-2:0] history;
  logic [HISTORY-1:0] history_next;
  logic [4:0]         seen;
  logic               last_up, last_valid, settling, settled;

  assign settling     = !(up || down) || (last_valid && up != last_up);
  assign history_next = {history[HISTORY-2:0], settling};
  assign settled      = seen >= 5'(HISTORY - 1) && $countones(history_next) >= SETTLED;

  // Centre of the dither and the check codes
  logic [11:0] code_sum;
  logic [4:0]  averaged;
  logic [7:0]  average_code, check_high, check_low;

  assign average_code = 8'((code_sum + 12'(code_step) + 12'(AVERAGE / 2)) >> $clog2(AVERAGE));
  assign check_high   = center > 8'(255 - CHECK_OFFSET) ? 8'd255 : center + 8'(CHECK_OFFSET);
  assign check_low    = center < 8'(CHECK_OFFSET)       ? 8'd0   : center - 8'(CHECK_OFFSET);

  // Check votes
  logic [4:0] blocks, votes, misses;
  logic       vote, check_failed, check_complete;
  logic [1:0] failures;
  logic [4:0] pushes;

  assign vote           = state == CHECK_HIGH ? down : up;
  assign misses         = blocks - votes + 5'(!vote);
  assign check_failed   = misses > 5'(CHECK_BLOCKS - CHECK_VOTES);
  assign check_complete = blocks == 5'(CHECK_BLOCKS - 1);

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

    end else if (block_end && block_idle) begin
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
        blocks <= blocks + 5'd1;
        votes  <= votes + 5'(vote);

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
          if (averaged == 5'(AVERAGE - 1)) begin
            state  <= CHECK_HIGH;
            center <= average_code;
            code   <= average_code > 8'(255 - CHECK_OFFSET) ? 8'd255 : average_code + 8'(CHECK_OFFSET);
            blocks <= '0;
            votes  <= '0;
          end
        end
      end
    end
  end

  assign gain = override_en ? override_code : (started ? code : gain_preset);

endmodule
