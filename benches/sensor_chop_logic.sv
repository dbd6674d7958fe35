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
// The logic and its behavioural divider are those of the settling run
// (loop_logic_osc), and the bench carries the outputs above. Parameters are
// those of loop_logic.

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

  logic [57:0] loop_out;

  loop_logic_osc #(
    .N        (N),
    .F        (F),
    .ACC1     (ACC1),
    .ACC2     (ACC2),
    .SETTLE   (SETTLE),
    .PRESET   (PRESET),
    .CAL_MODE (CAL_MODE),
    .LATENCY  (LATENCY)
  ) u_loop (
    .din  (din),
    .dout (loop_out)
  );

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  // loop_out holds loop_logic's outputs above div, win and smp, so
  // loop_logic's bit b sits at b + 3.

  logic [30:0] th;
  logic [2:0]  bn;
  logic [7:0]  gain;
  logic        chop, pfd_en, div, win, smp;

  assign th     = loop_out[52:22];
  assign bn     = loop_out[21:19];
  assign gain   = loop_out[18:11];
  assign chop   = loop_out[6];
  assign pfd_en = loop_out[5];
  assign div    = loop_out[2];
  assign win    = loop_out[1];
  assign smp    = loop_out[0];

  assign dout = {th, bn, gain, chop, pfd_en, div, win, smp};

  // Outputs that the bench does not carry
  logic unused_outputs;

  assign unused_outputs = ^{loop_out[57:53], loop_out[10:7], loop_out[4:3]};

endmodule
