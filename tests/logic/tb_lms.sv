// ---------------------------------------------------------------------------
// tb_lms.sv        Gain trim around a noisy sensor model
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

// Modulator, DAC word and trim as they are joined in the top
module trim_chain #(
  parameter int BLOCK       = 1024,
  parameter int HALF_WINDOW = 2048,
  parameter int MIN_SIGNED  = 256,
  parameter int BOUND       = 16
) (
  input  logic               win,
  input  logic               smp,
  input  logic               rst_n,
  input  logic               run,
  input  logic [19:0]        f,
  input  logic               load,
  input  logic [19:0]        acc1_start,
  input  logic               freeze,
  input  logic               override_en,
  input  logic [7:0]         override_code,
  input  logic [7:0]         gain_preset,
  input  logic               bit_in,
  output logic signed [21:0] p,
  output logic [7:0]         gain,
  output logic               chop,
  output logic               invert,
  output logic               cal_idle,
  output logic               cal_done,
  output logic               cal_fail
);

  logic signed [21:0] p_next;
  logic [3:0]  m;
  logic [30:0] th;
  logic [2:0]  bn;
  logic [7:0]  trim_code;
  logic        invert_next, demod_next, word_positive, word_strong, sample_strong, sample_invert;

  mash u_mash (
    .clk        (win),
    .rst_n      (rst_n),
    .n          (5'd23),
    .f          (f),
    .load       (load),
    .acc1_start (acc1_start),
    .acc2_start (20'd0),
    .m          (m),
    .p          (p),
    .p_next     (p_next)
  );

  dac_word u_dac_word (
    .clk           (win),
    .smp           (smp),
    .rst_n         (rst_n),
    .p_next        (p_next),
    .requant       (1'b1),
    .invert_next   (invert_next),
    .demod_next    (demod_next),
    .gain_in       (trim_code),
    .th            (th),
    .bn            (bn),
    .gain          (gain),
    .word_positive (word_positive),
    .word_strong   (word_strong),
    .chop          (chop),
    .sample_strong (sample_strong),
    .sample_invert (sample_invert)
  );

  lms #(
    .BLOCK       (BLOCK),
    .HALF_WINDOW (HALF_WINDOW),
    .MIN_SIGNED  (MIN_SIGNED),
    .BOUND       (BOUND)
  ) u_lms (
    .clk           (win),
    .rst_n         (rst_n),
    .run           (run),
    .freeze        (freeze),
    .override_en   (override_en),
    .override_code (override_code),
    .gain_preset   (gain_preset),
    .bit_in        (bit_in),
    .word_positive (word_positive),
    .word_strong   (word_strong),
    .sample_strong (sample_strong),
    .sample_invert (sample_invert),
    .gain          (trim_code),
    .invert_next   (invert_next),
    .demod_next    (demod_next),
    .cal_idle      (cal_idle),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail)
  );

  logic unused_word;

  assign invert      = sample_invert;
  assign unused_word = ^{m, th, bn};

endmodule

module tb_lms;

  localparam int  PERIOD    = 4000;
  localparam int  WIDTH     = 696;
  localparam int  SMP_DELAY = 1392;
  localparam int  BIT_DELAY = 500;

  // Sensor referred to the total charge, as measured at tt
  localparam real SLOPE     = 6.0e-6 / 0.0031;    // volts per unit p of pump charge
  localparam real CODE_STEP = 0.0031;             // gain change per code
  localparam real FEEDBACK  = 3.229e-3;
  localparam real NOISE     = 0.755e-3;
  localparam int  OFFSET    = 48;                 // check codes from the centre

  // The short chain has blocks and a chop bound an eighth as long. Its
  // sensor has an eighth of the feedback step and the noise over the root
  // of eight, so a block gives about the same counts in an eighth of the
  // time.
  localparam int  SCALE     = 8;
  localparam int  LIMIT     = 250000 / SCALE;     // 1 ms of the full chain

  // MASH start of the near-integer fraction, 1/8 from the integer
  localparam logic [19:0] EIGHTH = 20'd131072;

  typedef enum int {MODEL, STUCK_HIGH, STUCK_LOW, RANDOM, ALTERNATE} sensor_t;

  logic        win = 1'b0;
  logic        smp = 1'b0;
  logic        rst_n;
  logic        run = 1'b0;
  logic [19:0] f = 20'd16384;
  logic        load = 1'b0;
  logic [19:0] acc1_start = 20'd0;
  logic        freeze = 1'b0;
  logic        override_en = 1'b0;
  logic [7:0]  override_code = 8'd0;
  logic [7:0]  gain_preset = 8'd128;
  logic        bit_in = 1'b0;
  logic        short = 1'b0;

  logic signed [21:0] p_full, p_short, p;
  logic [7:0]         gain_full, gain_short, gain;
  logic               chop_full, chop_short, chop;
  logic               invert_full, invert_short, invert;
  logic [2:0]         flags_full, flags_short;
  logic               cal_idle, cal_done, cal_fail;

  trim_chain u_full (
    .win           (win && !short),
    .smp           (smp && !short),
    .rst_n         (rst_n),
    .run           (run),
    .f             (f),
    .load          (load),
    .acc1_start    (acc1_start),
    .freeze        (freeze),
    .override_en   (override_en),
    .override_code (override_code),
    .gain_preset   (gain_preset),
    .bit_in        (bit_in),
    .p             (p_full),
    .gain          (gain_full),
    .chop          (chop_full),
    .invert        (invert_full),
    .cal_idle      (flags_full[0]),
    .cal_done      (flags_full[1]),
    .cal_fail      (flags_full[2])
  );

  trim_chain #(
    .BLOCK       (1024 / SCALE),
    .HALF_WINDOW (2048 / SCALE),
    .MIN_SIGNED  (256 / SCALE),
    .BOUND       (16 / SCALE)
  ) u_short (
    .win           (win && short),
    .smp           (smp && short),
    .rst_n         (rst_n),
    .run           (run),
    .f             (f),
    .load          (load),
    .acc1_start    (acc1_start),
    .freeze        (freeze),
    .override_en   (override_en),
    .override_code (override_code),
    .gain_preset   (gain_preset),
    .bit_in        (bit_in),
    .p             (p_short),
    .gain          (gain_short),
    .chop          (chop_short),
    .invert        (invert_short),
    .cal_idle      (flags_short[0]),
    .cal_done      (flags_short[1]),
    .cal_fail      (flags_short[2])
  );

  assign p      = short ? p_short      : p_full;
  assign gain   = short ? gain_short   : gain_full;
  assign chop   = short ? chop_short   : chop_full;
  assign invert = short ? invert_short : invert_full;
  assign {cal_fail, cal_done, cal_idle} = short ? flags_short : flags_full;

  int errors = 0;

  task automatic fail(input string message);
    errors++;
    if (errors <= 20) $display("FAIL %s", message);
  endtask

  // ---------------------------------------------------------------------------
  // Sensor model
  // ---------------------------------------------------------------------------
  // The charge left by window k is the pump's p less the DAC's word at its
  // gain. The sample after the window is flipped by the chop, offset ahead of
  // and after the flip, given noise and fed to a first-order delta-sigma stage.

  sensor_t sensor = MODEL;
  real     balance = 128.0;
  real     offset_ahead = 0.0;
  real     offset_after = 0.0;
  real     noise = NOISE;
  real     feedback = FEEDBACK;
  real     integrator = 0.0;
  real     p_window = 0.0;
  int      seed = 1;
  logic    decision = 1'b0;
  logic    toggle = 1'b0;

  always @(posedge win) p_window <= real'(p) / 1048576.0;

  always @(posedge smp) begin
    real word, error, sample;
    word = $floor(p_window * 128.0 + 0.5);
    if (word < -128.0) word = -128.0;
    if (word > 127.0)  word = 127.0;
    error  = SLOPE * (p_window - (1.0 + CODE_STEP * (real'(gain) - balance)) * word / 128.0);
    sample = (chop ? 1.0 : -1.0) * (error + offset_ahead) + offset_after;
    if (noise != 0.0) sample += noise * real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
    integrator = integrator + sample - feedback * (decision ? 1.0 : -1.0);
    decision   = integrator > 0.0;
    toggle     = !toggle;

    case (sensor)
      STUCK_HIGH: bit_in <= #BIT_DELAY 1'b1;
      STUCK_LOW:  bit_in <= #BIT_DELAY 1'b0;
      RANDOM:     bit_in <= #BIT_DELAY 1'($urandom_range(1, 0));
      ALTERNATE:  bit_in <= #BIT_DELAY toggle;
      default:    bit_in <= #BIT_DELAY decision;
    endcase
  end

  // ---------------------------------------------------------------------------
  // Chop signs of every half
  // ---------------------------------------------------------------------------
  // The sign of a sample is its chop under the half's inversion. A half that
  // began at a change of the inversion must close with a sign sum of zero,
  // and a second half must be as long as its first.

  logic monitor = 1'b0;
  logic last_invert = 1'b0;
  logic whole = 1'b0, first_whole = 1'b0;
  int   half_sum = 0, half_length = 0, first_length = 0, halves = 0;

  always @(posedge win) begin
    #1;
    if (!monitor) begin
      whole       = 1'b0;
      first_whole = 1'b0;
      half_sum    = 0;
      half_length = 0;
      last_invert = invert;
    end else begin
      if (invert != last_invert) begin
        if (whole) begin
          halves++;
          if (half_sum != 0) fail($sformatf("half of %0d samples ends with a sign sum of %0d", half_length, half_sum));
        end
        if (last_invert && first_whole && half_length != first_length)
          fail($sformatf("second half of %0d samples after a first of %0d", half_length, first_length));
        first_whole  = whole && !last_invert;
        first_length = half_length;
        whole        = 1'b1;
        half_sum     = 0;
        half_length  = 0;
      end
      half_sum    += (chop ^ invert) ? 1 : -1;
      half_length += 1;
      last_invert  = invert;
    end
  end

  // ---------------------------------------------------------------------------
  // Divider edges and steps of a case
  // ---------------------------------------------------------------------------

  int cycle = 0;

  task automatic run_cycles(input int count);
    repeat (count) begin
      win = 1'b1;
      cycle++;
      #WIDTH win = 1'b0;
      #(SMP_DELAY - WIDTH) smp = 1'b1;
      #WIDTH smp = 1'b0;
      #(PERIOD - SMP_DELAY - WIDTH);
    end
  endtask

  task automatic start(input logic use_short, input sensor_t kind, input real balance_code, input int fraction,
                       input logic [19:0] acc1, input logic quiet = 1'b0);
    short        = use_short;
    sensor       = kind;
    balance      = balance_code;
    offset_ahead = 0.0;
    offset_after = 0.0;
    noise        = quiet ? 0.0 : use_short ? NOISE / $sqrt(real'(SCALE)) : NOISE;
    feedback     = use_short ? FEEDBACK / real'(SCALE) : FEEDBACK;
    integrator   = 0.0;
    f            = 20'(fraction);
    acc1_start   = acc1;
    monitor      = 1'b0;
    run          = 1'b0;
    freeze       = 1'b0;
    override_en  = 1'b0;
    rst_n        = 1'b1;
    #100 rst_n   = 1'b0;
    #100;
    if ((^{gain, chop, cal_idle, cal_done, cal_fail}) === 1'bx) fail("unknown output in reset");
    if (gain != 8'd128) fail($sformatf("gain %0d in reset, not the reset code 128", gain));
    #100 rst_n   = 1'b1;
    cycle        = 0;
    #(PERIOD - 300);
    load = 1'b1;
    run_cycles(1);
    load = 1'b0;
    run_cycles(3);
    run = 1'b1;
  endtask

  // Offsets are given for the full chain and scale with the short chain's
  // feedback step.
  task automatic set_offsets(input real ahead, input real after);
    offset_ahead = short ? ahead / real'(SCALE) : ahead;
    offset_after = short ? after / real'(SCALE) : after;
  endtask

  task automatic settle(input int limit);
    while (!cal_done && !cal_fail && cycle < limit) run_cycles(16);
  endtask

  // The final failure is the engine's FAILED state, which holds until run falls
  task automatic until_failed(input int limit);
    while (u_short.u_lms.state != u_short.u_lms.FAILED && cycle < limit) run_cycles(16);
    run_cycles(512);
  endtask

  task automatic until_checking(input int limit);
    while (u_short.u_lms.state != u_short.u_lms.CHECK_HIGH && cycle < limit) run_cycles(1);
  endtask

  task automatic report(input string name);
    $display("%-34s gain %3d  idle %b done %b fail %b  cycle %0d", name, gain, cal_idle, cal_done, cal_fail, cycle);
  endtask

  // First step from mid-code of the full chain, without noise
  task automatic first_step(input string name, input real balance_code, input real ahead, input real after,
                            input int fraction, input logic [19:0] acc1, input int direction);
    start(1'b0, MODEL, balance_code, fraction, acc1, 1'b1);
    set_offsets(ahead, after);
    monitor      = 1'b1;
    while (gain == 8'd128 && cycle < 8200) run_cycles(1);
    run_cycles(1);
    report(name);
    if (int'(gain) != 128 + direction) fail($sformatf("%s: gain %0d, expected %0d", name, gain, 128 + direction));
    monitor = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  logic [7:0] center;
  int         sum, first_halves;

  initial begin
    // Step direction with the full blocks, against offsets that the chop
    // and the balanced signs must cancel
    first_step("low gain",                     160.0,  0.0,     0.0,     16384,  0,      +1);
    first_step("high gain",                     96.0,  0.0,     0.0,     16384,  0,      -1);
    first_step("low gain, offsets +1.5 mV",    160.0,  1.5e-3,  1.5e-3,  16384,  0,      +1);
    first_step("high gain, offsets -1.5 mV",    96.0, -1.5e-3, -1.5e-3,  16384,  0,      -1);
    first_step("low gain, after 3 mV",         160.0,  0.0,     3.0e-3,  16384,  0,      +1);
    first_step("high gain, after -3 mV",        96.0,  0.0,    -3.0e-3,  16384,  0,      -1);
    first_step("low gain, F 0.4, ahead 3 mV",  160.0,  3.0e-3,  0.0,     419430, 0,      +1);
    first_step("high gain, F 0.4, ahead 3 mV",  96.0,  3.0e-3,  0.0,     419430, 0,      -1);
    first_step("low gain, F 0.5, ahead 3 mV",  160.0,  3.0e-3,  0.0,     524288, 0,      +1);
    first_step("high gain, F 0.5, ahead 3 mV",  96.0,  3.0e-3,  0.0,     524288, 0,      -1);
    first_step("low gain, F 2^-20, ahead 3 mV", 160.0, 3.0e-3,  0.0,     1,      EIGHTH, +1);
    first_step("high gain, F 2^-20, ahead 3 mV", 96.0, 3.0e-3,  0.0,     1,      EIGHTH, -1);

    // Integer setting with the full blocks: no decision, the code held
    // The first block opens two edges after run rises and decides two edges
    // after its 4096th sample.
    start(1'b0, MODEL, 160.0, 0, 0);
    run_cycles(4098);
    if (cal_idle) fail("cal_idle before the end of the first block");
    run_cycles(1);
    report("integer setting");
    if (!cal_idle) fail("no cal_idle at F = 0");
    run_cycles(8192);
    if (!cal_idle || cal_done || cal_fail || gain != 8'd128) fail("integer setting left the idle state");
    f = 20'd16384;
    run_cycles(4100);
    report("integer to fractional");
    if (cal_idle || gain <= 8'd128) fail("trim did not step after a switch to a fraction");

    // Offset ahead of the flip at the near-integer fraction and at 0.5, with
    // the full blocks: every half closes with its signs summed to zero, and
    // the trim settles on the balance without noise
    gain_preset = 8'd124;
    for (int k = 0; k < 2; k++) begin
      start(1'b0, MODEL, 112.0, k == 0 ? 1 : 524288, k == 0 ? EIGHTH : 20'd0, 1'b1);
      set_offsets(3.0e-3, 0.0);
      monitor      = 1'b1;
      first_halves = halves;
      settle(SCALE * LIMIT);
      center = gain;
      sum    = 0;
      for (int i = 0; i < 32; i++) begin
        run_cycles(1024);
        sum += int'(gain);
      end
      monitor = 1'b0;
      report(k == 0 ? "F 2^-20, 3 mV ahead, no noise" : "F 0.5, 3 mV ahead, no noise");
      $display("%-34s centre %0d, mean code %.2f over %0d halves", "", center, real'(sum) / 32.0,
               halves - first_halves);
      if (!cal_done || cal_fail) fail("no cal_done with 3 mV ahead of the flip");
      // Without noise the code keeps a limit cycle of a few codes, so the
      // averaged centre is judged loosely and the tracked mean tightly.
      if (center < 8'd104 || center > 8'd120) fail("3 mV ahead of the flip moved the centre");
      if (sum < 32 * 109 || sum > 32 * 115) fail("3 mV ahead of the flip moved the tracked code");
      if (halves - first_halves < 100) fail("too few halves checked");
    end
    gain_preset = 8'd128;

    // Convergence from mid-code and tracking
    start(1'b1, MODEL, 100.4, 16384, 0);
    set_offsets(-46.5e-6, 8.4e-6);
    monitor      = 1'b1;
    settle(LIMIT);
    report("converge from mid-code");
    if (!cal_done || cal_fail) fail("no cal_done within 1 ms with a working sensor");
    if (gain < 91 || gain > 110) fail($sformatf("trimmed code %0d, balance 100.4", gain));
    sum = 0;
    for (int k = 0; k < 64; k++) begin
      run_cycles(128);
      sum += int'(gain);
    end
    monitor = 1'b0;
    $display("%-34s mean code %.2f", "tracking", real'(sum) / 64.0);
    if (!cal_done || sum < 64 * 95 || sum > 64 * 106) fail("trim lost while tracking");

    // Held decisions alone never settle: bits that alternate give every
    // half a zero count, and the code stays at the preset with no flag
    start(1'b1, ALTERNATE, 100.0, 16384, 0);
    run_cycles(2 * LIMIT);
    report("alternating bits from the start");
    if (gain != 8'd128 || cal_done || cal_fail || u_short.u_lms.state != u_short.u_lms.SEARCH)
      fail("alternating bits moved the code or left the search");

    // After a working sensor has set a direction, held decisions repeat its
    // step through the balance and still never settle
    start(1'b1, MODEL, 150.0, 16384, 0);
    while (gain < 8'd136 && cycle < LIMIT) run_cycles(16);
    sensor = ALTERNATE;
    run_cycles(LIMIT / 2);
    report("bits alternate after a rise");
    if (gain < 8'd170 || cal_done || u_short.u_lms.state != u_short.u_lms.SEARCH)
      fail("held decisions stopped or settled the search");

    // Dead sensors end in cal_fail with the preset code
    start(1'b1, STUCK_HIGH, 100.0, 16384, 0);
    until_failed(4 * LIMIT);
    report("bit stuck high");
    if (!cal_fail || cal_done || gain != 8'd128) fail("stuck-high bit did not end in cal_fail at the preset");

    start(1'b1, STUCK_LOW, 100.0, 16384, 0);
    until_failed(4 * LIMIT);
    report("bit stuck low");
    if (!cal_fail || cal_done || gain != 8'd128) fail("stuck-low bit did not end in cal_fail at the preset");

    start(1'b1, RANDOM, 100.0, 16384, 0);
    until_failed(4 * LIMIT);
    report("random bit");
    if (!cal_fail || cal_done || gain != 8'd128) fail("random bit did not end in cal_fail at the preset");
    run = 1'b0;
    run_cycles(4);
    run = 1'b1;
    run_cycles(4);
    if (u_short.u_lms.state == u_short.u_lms.FAILED) fail("fall of run did not clear the final failure");

    // Balance beyond the top of the code
    gain_preset = 8'd240;
    start(1'b1, MODEL, 300.0, 16384, 0);
    settle(LIMIT);
    report("pushing the top end");
    if (!cal_fail || cal_done || gain != 8'd255) fail("no cal_fail against the top end");
    gain_preset = 8'd128;

    // A check that fails by chance: the bit is stuck through the first
    // check, then the sensor works again and a later check passes
    start(1'b1, MODEL, 120.0, 16384, 0);
    until_checking(LIMIT);
    sensor = STUCK_LOW;
    while (!cal_fail && cycle < 2 * LIMIT) run_cycles(16);
    report("check failed by a stuck bit");
    if (!cal_fail || gain < 112 || gain > 128) fail("failed check did not return to the centre");
    sensor = MODEL;
    settle(4 * LIMIT);
    while (!cal_done && cycle < 4 * LIMIT) run_cycles(16);
    report("later check");
    if (!cal_done || cal_fail) fail("a later check did not clear cal_fail");

    // Freeze, override and a fall of run during the check restore the
    // centre, and the check starts again on release
    start(1'b1, MODEL, 120.0, 16384, 0);
    until_checking(LIMIT);
    center = u_short.u_lms.center;
    run_cycles(300);
    if (gain != center + 8'(OFFSET)) fail($sformatf("check code %0d, centre %0d", gain, center));
    freeze = 1'b1;
    run_cycles(4);
    if (gain != center) fail($sformatf("freeze in the check left code %0d, centre %0d", gain, center));
    run_cycles(1000);
    if (gain != center) fail("code moved while frozen");
    freeze = 1'b0;
    run_cycles(4);
    if (gain != center + 8'(OFFSET) || u_short.u_lms.blocks != 0) fail("check did not restart after freeze");

    run_cycles(300);
    override_en   = 1'b1;
    override_code = 8'd201;
    run_cycles(4);
    if (gain != 8'd201) fail("override code not applied");
    if (u_short.u_lms.code != center)
      fail($sformatf("override in the check left code %0d, centre %0d", u_short.u_lms.code, center));
    override_en = 1'b0;
    run_cycles(4);
    if (gain != center + 8'(OFFSET) || u_short.u_lms.blocks != 0) fail("check did not restart after override");

    run_cycles(300);
    run = 1'b0;
    run_cycles(4);
    if (gain != center) fail($sformatf("fall of run in the check left code %0d, centre %0d", gain, center));
    run = 1'b1;
    run_cycles(4);
    if (gain != center + 8'(OFFSET) || u_short.u_lms.blocks != 0) fail("check did not restart after run rose");
    settle(2 * LIMIT);
    report("check after release");
    if (!cal_done) fail("no cal_done after the check restarted");

    // Freeze and override while tracking hold the code
    freeze = 1'b1;
    center = gain;
    run_cycles(3000);
    if (gain != center) fail("code moved while frozen in tracking");
    freeze = 1'b0;
    balance = 150.0;
    run_cycles(3000);
    report("tracking after freeze");
    if (gain <= center) fail("tracking did not resume after freeze");

    if (errors != 0) begin
      $display("tb_lms: %0d errors", errors);
      $fatal(1);
    end
    $display("tb_lms: PASS");
    $finish;
  end

endmodule
