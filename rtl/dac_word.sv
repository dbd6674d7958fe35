// ---------------------------------------------------------------------------
// dac_word.sv      DAC word, cell rotation and chop sign
// ---------------------------------------------------------------------------

module dac_word #(
  // Words this far from mid-scale or farther carry the trim's signal
  parameter int         STRONG     = 8,
  parameter logic [7:0] GAIN_RESET = 8'd128
) (
  input  logic               clk,
  input  logic               smp,
  input  logic               rst_n,
  input  logic signed [21:0] p_next,
  input  logic               requant,
  input  logic               invert_next,
  input  logic               demod_next,
  input  logic        [7:0]  gain_in,
  output logic        [30:0] th,
  output logic        [2:0]  bn,
  output logic        [7:0]  gain,
  output logic               word_positive,
  output logic               word_strong,
  output logic               chop,
  output logic               sample_strong,
  output logic               sample_invert
);

  localparam int CELLS = 31;

  // Offset-binary words, rounded and requantised
  // Both are formed from the modulator's next error and registered at the
  // divider edge with it, so that the path into the smp registers holds the
  // cell rotation alone. The requantiser steps at the same edge.
  logic signed [9:0] level;
  logic        [7:0] rounded_next, word_next, rounded, word;

  assign level = 10'sd128 + 10'((p_next + 22'sd4096) >>> 13);

  assign rounded_next = (level < 10'sd0)   ? 8'd0   :
                        (level > 10'sd255) ? 8'd255 : level[7:0];

  requant u_requant (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (requant),
    .p      (p_next),
    .word   (word_next)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rounded <= 8'd128;
      word    <= 8'd128;
    end else begin
      rounded <= rounded_next;
      word    <= word_next;
    end
  end

  // Data-weighted averaging of the thermometer cells
  // The pointer steps at the divider edge past the cells of the word that
  // the last smp sent, so that the smp path holds the rotation alone and no
  // adder after the DIVCLK tree, whose latency exceeds smp's. Its reset
  // state is the start of the mid-scale word of the reset.
  logic [4:0]  cells;
  logic [4:0]  pointer;
  logic [5:0]  pointer_sum;
  logic [4:0]  pointer_next;
  logic [30:0] span;
  logic [30:0] th_next;

  assign pointer_sum  = {1'b0, pointer} + {1'b0, word[7:3]};
  assign pointer_next = (pointer_sum >= 6'(CELLS)) ? 5'(pointer_sum - 6'(CELLS)) : pointer_sum[4:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) pointer <= 5'd0;
    else        pointer <= pointer_next;
  end

  // Span of cells from the pointer, rotated through a doubled vector
  assign cells   = word[7:3];
  assign span    = 31'((32'd1 << cells) - 32'd1);
  assign th_next = 31'(({span, span} << pointer) >> CELLS);

  // Word register at smp
  // The gain code is retimed here with the word, so that every DAC input
  // changes outside the window. The reset state is the word of p = 0 so
  // that the first window already sinks its mid-scale charge. The sign and
  // the strong flag are taken from the rounded word, because a p that
  // rounds near mid-scale gives the sensor little or no signal, and giving
  // it the sign of its word lets an offset ahead of the flip bias the trim.
  // The rule is about p, and the word sent keeps the sign, since a strong
  // word lies 8 or more LSB from mid-scale and the requantiser moves it by
  // 4 at most.
  logic       strong_next;

  assign strong_next = rounded >= 8'(128 + STRONG) || rounded <= 8'(128 - STRONG);

  always_ff @(posedge smp or negedge rst_n) begin
    if (!rst_n) begin
      th            <= 31'h0000_ffff;
      bn            <= 3'd0;
      word_positive <= 1'b0;
      word_strong   <= 1'b0;
      gain          <= GAIN_RESET;
    end else begin
      th            <= th_next;
      bn            <= word[2:0];
      word_positive <= rounded > 8'd128;
      word_strong   <= strong_next;
      gain          <= gain_in;
    end
  end

  // Chop and sample flags at the divider edge
  // Register them here, because the word register changes at the very smp
  // edge where the sensor samples. The trim chooses the sign of each sample
  // from the word's flags.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      chop          <= 1'b0;
      sample_strong <= 1'b0;
      sample_invert <= 1'b0;
    end else begin
      chop          <= demod_next ^ invert_next;
      sample_strong <= word_strong;
      sample_invert <= invert_next;
    end
  end

endmodule
