// ---------------------------------------------------------------------------
// loop_logic.sv    Loop-run logic for the ngspice d_cosim instance
// ---------------------------------------------------------------------------
//
// The d_cosim bridge lists connect in the order below. The first node of each
// list is the most significant bit of its vector.
//
//   Input list (din)                    Output list (dout)
//   pos     bit     signal              pos      bit       signal
//   0       15      win                 0..3     50..47    m3..m0
//   1       14      smp                 4..34    46..16    th30..th0
//   2       13      bit                 35..37   15..13    bn2..bn0
//   3       12      rst_n               38..45   12..5     gain7..gain0
//   4..7    11..8   band_preset3..0     46..49   4..1      band3..band0
//   8..15   7..0    gain_preset7..0     50       0         chop
//
// Drive rst_n high at time zero and then low. The compiled model starts with
// every input at zero, so a reset that is low from the start never gives the
// falling edge that the asynchronous reset branch waits for.

`timescale 1ps / 1ps

module loop_logic #(
  parameter int N       = 23,
  parameter int F       = 1 << 14,
  parameter int LATENCY = 0
) (
  input  logic [15:0] din,
  output logic [50:0] dout
);

  // Input fields
  logic       win, smp, bit_in, rst_n;
  logic [3:0] band_preset;
  logic [7:0] gain_preset;

  assign {win, smp, bit_in, rst_n, band_preset, gain_preset} = din;

  // Modulator, DAC word and trim
  logic [3:0]         m;
  logic signed [21:0] p;
  logic [30:0]        th;
  logic [2:0]         bn;
  logic [7:0]         gain_code, gain;
  logic               chop, sample_signed, sample_invert, invert_next;

  mash #(
    .LATENCY (LATENCY)
  ) u_mash (
    .clk   (win),
    .rst_n (rst_n),
    .n     (5'(N)),
    .f     (20'(F)),
    .m     (m),
    .p     (p)
  );

  dac_word u_dac_word (
    .clk           (win),
    .smp           (smp),
    .rst_n         (rst_n),
    .p             (p),
    .invert_next   (invert_next),
    .gain_in       (gain_code),
    .th            (th),
    .bn            (bn),
    .gain          (gain),
    .chop          (chop),
    .sample_signed (sample_signed),
    .sample_invert (sample_invert)
  );

  lms u_lms (
    .clk           (win),
    .rst_n         (rst_n),
    .run           (1'b1),
    .freeze        (1'b0),
    .override_en   (1'b0),
    .override_code (8'd0),
    .gain_preset   (gain_preset),
    .bit_in        (bit_in),
    .sample_signed (sample_signed),
    .sample_invert (sample_invert),
    .gain          (gain_code),
    .invert_next   (invert_next),
    .cal_idle      (),
    .cal_done      (),
    .cal_fail      ()
  );

  // Output fields
  assign dout = {m, th, bn, gain, band_preset, chop};

endmodule
