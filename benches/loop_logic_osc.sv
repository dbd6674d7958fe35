// ---------------------------------------------------------------------------
// loop_logic_osc.sv    Loop logic with a behavioural divider, settling run
// ---------------------------------------------------------------------------
//
// ngspice 45 crashed with two d_cosim instances in one deck whenever one of
// them was the loop logic, so the settling run's divider shares the logic's
// library. It counts the rising edges of clk, the d_osc that stands in for
// the ring, and takes its modulus from the logic inside the library.
//
//   Input list (din)                    Output list (dout)
//   pos     bit     signal              pos      bit       signal
//   0       15      clk (d_osc)         0..54    57..3     as loop_logic
//   1       14      bit                 55       2         div
//   2       13      rst_n               56       1         win
//   3       12      refclk              57       0         smp
//   4..7    11..8   band_preset3..0
//   8..15   7..0    gain_preset7..0
//
// Taps count VCO edges from E (tick 0), as in the transistor divider:
//
//   Tap     High during ticks
//   win     0 to 3
//   div     2 to 9
//   smp     8 to 11
//
// The modulus is read at tick 14, just ahead of the span of 15 to 22 ticks in
// which the transistor chain reads it. The parameters are those of
// loop_logic.

`timescale 1ps / 1ps

module loop_logic_osc #(
  parameter int N        = 23,
  parameter int F        = 1 << 14,
  parameter int ACC1     = 0,
  parameter int ACC2     = 0,
  parameter int SETTLE   = 0,
  parameter int PRESET   = 0,
  parameter int CAL_MODE = 2,
  parameter int LATENCY  = 0
) (
  input  logic [15:0] din,
  output logic [57:0] dout
);

  logic        clk, bit_in, rst_n, refclk;
  logic [11:0] presets;
  logic [54:0] logic_out;
  logic        div, win, smp;

  assign {clk, bit_in, rst_n, refclk, presets} = din;

  loop_logic #(
    .N        (N),
    .F        (F),
    .ACC1     (ACC1),
    .ACC2     (ACC2),
    .SETTLE   (SETTLE),
    .PRESET   (PRESET),
    .CAL_MODE (CAL_MODE),
    .LATENCY  (LATENCY)
  ) u_logic (
    .din  ({win, smp, bit_in, rst_n, refclk, presets}),
    .dout (logic_out)
  );

  // ---------------------------------------------------------------------------
  // Divider
  // ---------------------------------------------------------------------------
  // The divider has no reset, like the chain. Until its first E the taps stay
  // low, so the detector sees no DIV edge from a partial first cycle.

  logic [4:0] tick, length;
  logic       started;

  initial begin
    tick    = 5'd0;
    length  = 5'd31;
    started = 1'b0;
  end

  always_ff @(posedge clk) begin
    if (tick == 5'd14) length <= 5'd16 + {1'b0, logic_out[53:50]};
    if (tick + 5'd1 == length) begin
      tick    <= 5'd0;
      started <= 1'b1;
    end else begin
      tick <= tick + 5'd1;
    end
  end

  assign win = started && tick < 5'd4;
  assign div = started && tick >= 5'd2 && tick < 5'd10;
  assign smp = started && tick >= 5'd8 && tick < 5'd12;

  assign dout = {logic_out, div, win, smp};

endmodule
