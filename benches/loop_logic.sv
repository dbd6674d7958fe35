// ---------------------------------------------------------------------------
// loop_logic.sv    Loop-run logic for the ngspice d_cosim instance
// ---------------------------------------------------------------------------
//
// The d_cosim bridge lists connect in the order below. The first node of each
// list is the most significant bit of its vector.
//
//   Input list (din)                    Output list (dout)
//   pos     bit     signal              pos      bit       signal
//   0       16      win                 0        54        preset
//   1       15      smp                 1..4     53..50    m3..m0
//   2       14      bit                 5..35    49..19    th30..th0
//   3       13      rst_n               36..38   18..16    bn2..bn0
//   4       12      refclk              39..46   15..8     gain7..gain0
//   5..8    11..8   band_preset3..0     47..50   7..4      band3..band0
//   9..16   7..0    gain_preset7..0     51       3         chop
//                                       52       2         pfd_en
//                                       53       1         sensor_hold
//                                       54       0         lock
//
// Parameters, set with -G when the library is built:
//
//   Name       Default   Meaning
//   N          23        integer part of N.F
//   F          16384     fraction of N.F in units of 2^-20
//   ACC1       0         MASH first accumulator at reset
//   ACC2       0         MASH second accumulator at reset
//   SETTLE     0         bias settle timer, REF cycles less one
//   PRESET     0         preset timer, REF cycles less one
//   CAL_MODE   2         0 trim runs, 1 frozen, 2 gain code held at gain_preset
//   LATENCY    0         divider applies each modulus one cycle late when 1
//
// The logic is strapped with enable set and the band overridden. refclk also
// clocks the APB port, and rst_n resets it. After rst_n rises the wrapper
// writes band_preset to BAND and gain_preset to GAIN, so the band and gain
// code come from the register block as in the product. Those writes reach
// the band at the eighth REF edge and the gain code near the twelfth, so
// until the 32nd REF edge the wrapper drives band and gain from band_preset
// and gain_preset itself, as if the registers had been written before the
// run. From then on both fields are the logic's own outputs.
//
// REF edges are counted from the first rising edge of refclk after rst_n
// rises. pfd_en rises and preset falls at the falling edge of refclk after
// edge 4 + SETTLE + PRESET, so the detector first sees the next REF edge.
// The MASH first steps at the third rising edge of win after rst_n rises.
// Release rst_n away from a refclk and a win edge so that the count is
// exact.
//
// Drive rst_n high at time zero and then low. The compiled model starts with
// every input at zero, so a reset that is low from the start never gives the
// falling edge that the asynchronous reset branch waits for. refclk must run
// through the reset.

`timescale 1ps / 1ps

module loop_logic #(
  parameter int N        = 23,
  parameter int F        = 1 << 14,
  parameter int ACC1     = 0,
  parameter int ACC2     = 0,
  parameter int SETTLE   = 0,
  parameter int PRESET   = 0,
  parameter int CAL_MODE = 2,
  parameter int LATENCY  = 0
) (
  input  logic [16:0] din,
  output logic [54:0] dout
);

  localparam int HANDOVER = 32;

  // Input fields
  logic       win, smp, bit_in, rst_n, refclk;
  logic [3:0] band_preset;
  logic [7:0] gain_preset;

  assign {win, smp, bit_in, rst_n, refclk, band_preset, gain_preset} = din;

  // ---------------------------------------------------------------------------
  // Register writes after reset
  // ---------------------------------------------------------------------------

  localparam logic [7:0] BAND = 8'h10;
  localparam logic [7:0] GAIN = 8'h14;

  logic [5:0]  edges;
  logic        psel, penable, pwrite, pready, pslverr;
  logic [7:0]  paddr;
  logic [31:0] pwdata, prdata;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) edges <= '0;
    else if (edges != 6'(HANDOVER)) edges <= edges + 6'd1;
  end

  // Setup at edges 1 and 3, access at edges 2 and 4
  always_comb begin
    psel    = edges >= 6'd1 && edges <= 6'd4;
    penable = edges == 6'd2 || edges == 6'd4;
    pwrite  = 1'b1;
    paddr   = edges <= 6'd2 ? BAND : GAIN;
    pwdata  = edges <= 6'd2 ? {28'd0, band_preset} : {24'd0, gain_preset};
  end

  // ---------------------------------------------------------------------------
  // Logic
  // ---------------------------------------------------------------------------

  logic [3:0]  m, band;
  logic [30:0] th;
  logic [2:0]  bn;
  logic [7:0]  gain;
  logic        chop, pfd_en, preset, sensor_hold, lock, cal_done, cal_fail, cal_idle, ready;

  bausyn_logic #(
    .RESET_ENABLE        (1'b1),
    .RESET_N             (5'(N)),
    .RESET_F             (20'(F)),
    .RESET_BAND_OVERRIDE (1'b1),
    .RESET_CAL_MODE      (2'(CAL_MODE)),
    .RESET_SETTLE        (16'(SETTLE)),
    .RESET_PRESET        (16'(PRESET)),
    .RESET_ACC1          (20'(ACC1)),
    .RESET_ACC2          (20'(ACC2)),
    .LATENCY             (LATENCY)
  ) u_logic (
    .rst_n       (rst_n),
    .refclk      (refclk),
    .win         (win),
    .smp         (smp),
    .bit_in      (bit_in),
    .pclk        (refclk),
    .presetn     (rst_n),
    .psel        (psel),
    .penable     (penable),
    .pwrite      (pwrite),
    .paddr       (paddr),
    .pwdata      (pwdata),
    .prdata      (prdata),
    .pready      (pready),
    .pslverr     (pslverr),
    .m           (m),
    .th          (th),
    .bn          (bn),
    .gain        (gain),
    .band        (band),
    .chop        (chop),
    .pfd_en      (pfd_en),
    .preset      (preset),
    .sensor_hold (sensor_hold),
    .lock        (lock),
    .cal_done    (cal_done),
    .cal_fail    (cal_fail),
    .cal_idle    (cal_idle),
    .ready       (ready)
  );

  // ---------------------------------------------------------------------------
  // Output fields
  // ---------------------------------------------------------------------------

  logic       handed_over;
  logic [3:0] band_out;
  logic [7:0] gain_out;

  assign handed_over = edges == 6'(HANDOVER);
  assign band_out    = handed_over ? band : band_preset;
  assign gain_out    = handed_over ? gain : gain_preset;

  assign dout = {preset, m, th, bn, gain_out, band_out, chop, pfd_en, sensor_hold, lock};

  // Outputs that the loop run does not carry
  logic unused_outputs;

  assign unused_outputs = ^{prdata, pready, pslverr, cal_done, cal_fail, cal_idle, ready};

endmodule
