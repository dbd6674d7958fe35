// ---------------------------------------------------------------------------
// sensor_chop_logic.sv   Loop logic and divider for the sensor chop bench
// ---------------------------------------------------------------------------
//
// The d_cosim bridge lists connect in the order below. The first node of each
// list is the most significant bit of its vector.
//
//   Input list (din)                    Output list (dout)
//   pos     bit     signal              pos      bit       signal
//   0       15      clk (VCO clock)     0..30    46..16    th30..th0
//   1       14      bit                 31..33   15..13    bn2..bn0
//   2       13      rst_n               34..41   12..5     gain7..gain0
//   3       12      refclk              42       4         chop
//   4..7    11..8   band_preset3..0     43       3         pfd_en
//   8..15   7..0    gain_preset7..0     44       2         div
//                                       45       1         win
//                                       46       0         smp
//
// The divider counts rising edges of clk from E (tick 0), as the transistor
// chain does, and reads its modulus from the logic at tick 14:
//
//   Tap     High during ticks
//   win     0 to 3
//   div     2 to 9
//   smp     8 to 11
//
// Parameters are those of loop_logic.

`timescale 1ps / 1ps

module sensor_chop_logic #(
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
  output logic [46:0] dout
);

  logic        clk, bit_in, rst_n, refclk;
  logic [11:0] presets;
  logic [53:0] logic_out;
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
  // Like the chain, the divider has no reset. Its taps stay low until the
  // first E, so the detector never sees a partial first cycle.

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

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  logic [30:0] th;
  logic [2:0]  bn;
  logic [7:0]  gain;
  logic        chop, pfd_en;

  assign th     = logic_out[49:19];
  assign bn     = logic_out[18:16];
  assign gain   = logic_out[15:8];
  assign chop   = logic_out[3];
  assign pfd_en = logic_out[2];

  assign dout = {th, bn, gain, chop, pfd_en, div, win, smp};

  // Outputs that the bench does not carry
  logic unused_outputs;

  assign unused_outputs = ^{logic_out[7:4], logic_out[1:0]};

endmodule
