// ---------------------------------------------------------------------------
// requant.sv       Third-order requantiser of the DAC word
// ---------------------------------------------------------------------------

module requant (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic signed [21:0] p,
  output logic        [7:0]  word
);

  localparam logic signed [16:0] HALF = 17'sd4096;

  // Error feedback with the noise transfer (1 - z^-1)^3
  // The word is p less 3 e[n-1] - 3 e[n-2] + e[n-3], rounded, where e is
  // half an LSB less the bits below the word. The offset register holds
  // half an LSB less that feedback, so the path from p to the word keeps the
  // one adder of the plain rounding. The error is taken before the clamp,
  // which keeps the loop stable whatever the word does at the ends.
  logic signed [16:0] offset, offset_next, offset_used;
  logic signed [13:0] error, error_1, error_2;

  assign offset_used = enable ? offset : HALF;

  // Word
  logic signed [22:0] sum;
  logic signed [9:0]  level;

  assign sum   = 23'(p) + 23'(offset_used);
  assign level = 10'sd128 + 10'(sum >>> 13);
  assign word  = (level < 10'sd0)   ? 8'd0   :
                 (level > 10'sd255) ? 8'd255 : level[7:0];

  // Feedback of the next word
  assign error       = 14'sd4096 - $signed({1'b0, sum[12:0]});
  assign offset_next = HALF - 17'sd3 * 17'(error) + 17'sd3 * 17'(error_1) - 17'(error_2);

  // State, at rest while off
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      offset  <= HALF;
      error_1 <= '0;
      error_2 <= '0;
    end else if (!enable) begin
      offset  <= HALF;
      error_1 <= '0;
      error_2 <= '0;
    end else begin
      offset  <= offset_next;
      error_1 <= error;
      error_2 <= error_1;
    end
  end

endmodule
