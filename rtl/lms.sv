// ---------------------------------------------------------------------------
// lms.sv           Sign-sign trim of the DAC gain code
// ---------------------------------------------------------------------------

module lms #(
  parameter int BLOCK         = 1024,
  parameter int MIN_SIGNED    = 256,
  parameter int WINDOW        = 4096,
  parameter int DECISIONS     = 16,
  parameter int SETTLED       = 8,
  parameter int PUSHES        = 16,
  parameter int VERIFY_OFFSET = 8,
  // Four blocks on each side must point back, so a sensor that gives coin
  // flips passes the check once in 256 tries.
  parameter int VERIFY_BLOCKS = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       freeze,
  input  logic       override_en,
  input  logic [7:0] override_code,
  input  logic [7:0] gain_preset,
  input  logic       bit_in,
  input  logic       sample_signed,
  input  logic       sample_invert,
  output logic [7:0] gain,
  output logic       invert_next,
  output logic       cal_idle,
  output logic       cal_done,
  output logic       cal_fail
);

  typedef enum logic [2:0] {
    SEARCH,
    CHECK_HIGH,
    CHECK_LOW,
    TRACK,
    FAILED
  } state_t;

  state_t               state;
  logic                 started;
  logic [7:0]           code;
  logic [7:0]           center;
  logic [10:0]          count;
  logic [11:0]          cycles;
  logic signed [11:0]   total;
  logic [DECISIONS-2:0] history;
  logic [4:0]           seen;
  logic                 last_up;
  logic                 last_valid;
  logic [4:0]           pushes;
  logic [1:0]           verified;

  // Block accumulation
  logic                 active;
  logic [10:0]          count_next;
  logic signed [11:0]   total_next;
  logic                 block_full;
  logic                 block_short;
  logic                 block_end;
  logic [10:0]          count_after;

  assign active = run && started && !freeze && !override_en && state != FAILED;

  always_comb begin
    count_next = count;
    total_next = total;
    if (sample_signed) begin
      count_next = count + 11'd1;
      if (bit_in ^ sample_invert) total_next = total + 12'sd1;
      else                        total_next = total - 12'sd1;
    end
  end

  assign block_full  = count_next == 11'(BLOCK);
  assign block_short = cycles == 12'(WINDOW - 1) && count_next < 11'(MIN_SIGNED);
  assign block_end   = active && (block_full || block_short);
  assign count_after = block_end ? 11'd0 : (active ? count_next : count);

  // The chop of the sample issued at this edge is inverted in the second
  // half of the block, counted with the sample that is read at this edge.
  assign invert_next = count_after >= 11'(BLOCK / 2);

  // Decision of a full block
  logic                 up, down;
  logic [7:0]           code_step;
  logic                 push;
  logic                 settling;
  logic [DECISIONS-1:0] history_next;
  logic [4:0]           settled_count;

  assign up   = total_next > 12'sd0;
  assign down = total_next < 12'sd0;

  always_comb begin
    code_step = code;
    if (up && code != 8'd255)  code_step = code + 8'd1;
    if (down && code != 8'd0)  code_step = code - 8'd1;
  end

  assign push = (up && code == 8'd255) || (down && code == 8'd0);

  // A held decision (Y = 0) counts as settling beside a reversal, so a
  // sensor stuck at one level reaches the check and fails there.
  assign settling      = !(up || down) || (last_valid && (up != last_up));
  assign history_next  = {history[DECISIONS-2:0], settling};
  assign settled_count = 5'($countones(history_next));

  function automatic logic [7:0] offset_code(input logic [7:0] base, input logic raise);
    logic [8:0] sum;
    if (raise) begin
      sum = {1'b0, base} + 9'(VERIFY_OFFSET);
      return sum > 9'd255 ? 8'd255 : sum[7:0];
    end
    return base < 8'(VERIFY_OFFSET) ? 8'd0 : base - 8'(VERIFY_OFFSET);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= SEARCH;
      started    <= 1'b0;
      code       <= 8'd0;
      center     <= 8'd0;
      count      <= '0;
      cycles     <= '0;
      total      <= '0;
      history    <= '0;
      seen       <= '0;
      last_up    <= 1'b0;
      last_valid <= 1'b0;
      pushes     <= '0;
      verified   <= '0;
      cal_idle   <= 1'b0;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
    end else if (!run) begin
      state      <= SEARCH;
      count      <= '0;
      cycles     <= '0;
      total      <= '0;
      history    <= '0;
      seen       <= '0;
      last_valid <= 1'b0;
      pushes     <= '0;
      verified   <= '0;
      cal_idle   <= 1'b0;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
      if (!started) code <= gain_preset;
    end else if (!started) begin
      started <= 1'b1;
      code    <= gain_preset;
    end else if (active) begin
      count  <= count_after;
      total  <= block_end ? 12'sd0 : total_next;
      cycles <= block_end ? 12'd0 : (cycles == 12'(WINDOW - 1) ? cycles : cycles + 12'd1);

      if (block_short && !block_full)
        cal_idle <= 1'b1;

      if (block_full) begin
        cal_idle <= 1'b0;

        case (state)
          SEARCH, TRACK: begin
            code    <= code_step;
            history <= history_next[DECISIONS-2:0];
            if (seen != 5'(DECISIONS)) seen <= seen + 5'd1;
            if (up || down) begin
              last_up    <= up;
              last_valid <= 1'b1;
            end

            if (push) pushes <= pushes + 5'd1;
            else      pushes <= '0;

            if (push && pushes == 5'(PUSHES - 1)) begin
              state    <= FAILED;
              cal_done <= 1'b0;
              cal_fail <= 1'b1;
            end else if (state == SEARCH && seen >= 5'(DECISIONS - 1)
                         && settled_count >= 5'(SETTLED)) begin
              state    <= CHECK_HIGH;
              center   <= code_step;
              code     <= offset_code(code_step, 1'b1);
              verified <= '0;
            end
          end

          CHECK_HIGH: begin
            if (!down) begin
              state    <= FAILED;
              code     <= center;
              cal_fail <= 1'b1;
            end else if (verified == 2'(VERIFY_BLOCKS - 1)) begin
              state    <= CHECK_LOW;
              code     <= offset_code(center, 1'b0);
              verified <= '0;
            end else begin
              verified <= verified + 2'd1;
            end
          end

          CHECK_LOW: begin
            if (!up) begin
              state    <= FAILED;
              code     <= center;
              cal_fail <= 1'b1;
            end else if (verified == 2'(VERIFY_BLOCKS - 1)) begin
              state      <= TRACK;
              code       <= center;
              cal_done   <= 1'b1;
              history    <= '0;
              seen       <= '0;
              last_valid <= 1'b0;
              pushes     <= '0;
            end else begin
              verified <= verified + 2'd1;
            end
          end

          default: ;
        endcase
      end
    end
  end

  assign gain = override_en ? override_code : (started ? code : gain_preset);

endmodule
