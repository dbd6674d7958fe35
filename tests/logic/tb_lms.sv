// ---------------------------------------------------------------------------
// tb_lms.sv        Gain trim around a sensor model
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_lms;

  localparam int  PERIOD    = 4000;
  localparam int  WIDTH     = 696;
  localparam int  SMP_DELAY = 1392;
  localparam int  BIT_DELAY = 500;
  localparam real SLOPE     = 0.02;

  typedef enum int {MODEL, STUCK_HIGH, STUCK_LOW, RANDOM} sensor_t;

  logic               win = 1'b0;
  logic               smp = 1'b0;
  logic               rst_n;
  logic        [4:0]  n = 5'd23;
  logic        [19:0] f = 20'd16384;
  logic               freeze = 1'b0;
  logic               override_en = 1'b0;
  logic        [7:0]  override_code = 8'd0;
  logic        [7:0]  gain_preset = 8'd128;
  logic               bit_in = 1'b0;

  logic        [3:0]  m;
  logic signed [21:0] p;
  logic        [30:0] th;
  logic        [2:0]  bn;
  logic        [7:0]  gain_code, gain;
  logic               chop, sample_signed, sample_invert, invert_next;
  logic               cal_idle, cal_done, cal_fail;

  mash u_mash (
    .clk        (win),
    .rst_n      (rst_n),
    .n          (n),
    .f          (f),
    .load       (1'b0),
    .acc1_start (20'd0),
    .acc2_start (20'd0),
    .m          (m),
    .p          (p)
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
    .freeze        (freeze),
    .override_en   (override_en),
    .override_code (override_code),
    .gain_preset   (gain_preset),
    .bit_in        (bit_in),
    .sample_signed (sample_signed),
    .sample_invert (sample_invert),
    .gain          (gain_code),
    .invert_next   (invert_next),
    .cal_idle      (cal_idle),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail)
  );

  int errors = 0;

  task automatic fail(input string message);
    errors++;
    if (errors <= 20) $display("FAIL %s", message);
  endtask

  // Sensor model
  // The chopped charge error is |p| times the gain error, taken with the
  // polarity of the chop, plus an offset of the delta-sigma stage that the
  // chop does not flip. A first-order loop turns it into bits.
  sensor_t            sensor = MODEL;
  real                balance = 128.0;
  real                offset = 0.0;
  real                integrator = 0.0;
  int                 random_state = 1;
  logic signed [21:0] p_word = '0;
  logic        [7:0]  gain_word = 8'd128;

  always @(posedge smp) begin
    real error, chopped, sum;
    logic decision;

    error   = (real'(p_word) / 1048576.0) * SLOPE * (balance - real'(gain_word));
    chopped = (chop ? error : -error) + offset;
    if (chopped > 0.9)  chopped = 0.9;
    if (chopped < -0.9) chopped = -0.9;
    sum        = integrator + chopped;
    decision   = sum >= 0.0;
    integrator = sum - (decision ? 1.0 : -1.0);

    p_word    = p;
    gain_word = gain;

    case (sensor)
      STUCK_HIGH: bit_in <= #BIT_DELAY 1'b1;
      STUCK_LOW:  bit_in <= #BIT_DELAY 1'b0;
      RANDOM:     bit_in <= #BIT_DELAY 1'($random(random_state) >>> 16);
      default:    bit_in <= #BIT_DELAY decision;
    endcase
  end

  // Divider edges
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

  task automatic start(input sensor_t kind, input real balance_code, input real offset_level,
                       input int preset, input int fraction);
    sensor      = kind;
    balance     = balance_code;
    offset      = offset_level;
    integrator  = 0.0;
    gain_preset = 8'(preset);
    f           = 20'(fraction);
    rst_n       = 1'b1;
    #100 rst_n  = 1'b0;
    #100;
    if ((^{gain, th, bn, chop, m, p, cal_idle, cal_done, cal_fail}) === 1'bx) fail("unknown output in reset");
    if (gain != 8'(preset)) fail($sformatf("gain %0d in reset, preset %0d", gain, preset));
    #100 rst_n  = 1'b1;
    cycle       = 0;
    #(PERIOD - 300);
  endtask

  // Run until the gain moves, then check the step
  task automatic first_step(input string name, input real balance_code, input real offset_level,
                            input int preset, input int direction);
    start(MODEL, balance_code, offset_level, preset, 16384);
    while (gain == 8'(preset) && cycle < 8000) run_cycles(1);
    run_cycles(1);
    $display("%-28s gain %0d -> %0d after %0d cycles", name, preset, gain, cycle);
    if (int'(gain) != preset + direction)
      fail($sformatf("%s: gain %0d, expected %0d", name, gain, preset + direction));
  endtask

  // Run until a status is reported
  task automatic settle(input int limit);
    while (!cal_done && !cal_fail && cycle < limit) run_cycles(64);
  endtask

  initial begin
    // Step direction for a sensor biased either way
    first_step("low gain",                  160.0,  0.3, 128, +1);
    first_step("high gain",                  96.0,  0.3, 128, -1);
    first_step("low gain, negative offset", 160.0, -0.3, 128, +1);
    first_step("high gain, negative offset", 96.0, -0.3, 128, -1);
    first_step("small error, large offset", 133.0,  0.6, 128, +1);

    // Convergence and the check around the trimmed code
    start(MODEL, 100.4, 0.2, 128, 16384);
    settle(250000);
    $display("%-28s gain %0d  done %b  fail %b  after %0d cycles (%.3f ms)", "converge from mid-code", gain,
             cal_done, cal_fail, cycle, cycle * 4.0e-6);
    if (!cal_done || cal_fail) fail("no cal_done with a working sensor");
    if (gain < 98 || gain > 103) fail($sformatf("trimmed code %0d, balance 100.4", gain));
    run_cycles(20000);
    if (!cal_done || gain < 98 || gain > 103) fail("trim lost while tracking");

    // Dead sensor
    start(STUCK_HIGH, 100.0, 0.0, 128, 16384);
    settle(250000);
    $display("%-28s gain %0d  done %b  fail %b  after %0d cycles", "bit stuck high", gain, cal_done, cal_fail, cycle);
    if (!cal_fail || cal_done) fail("stuck-high bit did not give cal_fail");
    if (gain != 8'd128) fail("gain moved with a stuck bit");

    start(STUCK_LOW, 100.0, 0.0, 128, 16384);
    settle(250000);
    $display("%-28s gain %0d  done %b  fail %b  after %0d cycles", "bit stuck low", gain, cal_done, cal_fail, cycle);
    if (!cal_fail || cal_done) fail("stuck-low bit did not give cal_fail");

    for (int seed = 1; seed <= 4; seed++) begin
      random_state = seed;
      start(RANDOM, 100.0, 0.0, 128, 16384);
      settle(250000);
      $display("%-28s gain %0d  done %b  fail %b  after %0d cycles", $sformatf("random bits, seed %0d", seed),
               gain, cal_done, cal_fail, cycle);
      if (!cal_fail || cal_done) fail($sformatf("random bits, seed %0d, did not give cal_fail", seed));
    end

    // Balance beyond the top of the code
    start(MODEL, 300.0, 0.0, 240, 16384);
    settle(250000);
    $display("%-28s gain %0d  done %b  fail %b  after %0d cycles", "pushing the top end", gain, cal_done, cal_fail,
             cycle);
    if (!cal_fail || gain != 8'd255) fail("no cal_fail against the top end");

    // Integer setting
    start(MODEL, 160.0, 0.3, 128, 0);
    run_cycles(4095);
    if (cal_idle) fail("cal_idle before 4096 cycles");
    run_cycles(2);
    $display("%-28s gain %0d  idle %b  done %b  fail %b  after %0d cycles", "integer setting", gain, cal_idle,
             cal_done, cal_fail, cycle);
    if (!cal_idle) fail("no cal_idle at F = 0");
    run_cycles(20000);
    if (!cal_idle || cal_done || cal_fail || gain != 8'd128) fail("integer setting left the idle state");

    // Freeze and override
    start(MODEL, 160.0, 0.0, 128, 16384);
    freeze = 1'b1;
    run_cycles(5000);
    if (gain != 8'd128) fail("gain moved while frozen");
    freeze        = 1'b0;
    override_en   = 1'b1;
    override_code = 8'd201;
    run_cycles(2);
    if (gain != 8'd201) fail("override code not applied");
    run_cycles(5000);
    if (gain != 8'd201) fail("override code not held");
    override_en = 1'b0;
    run_cycles(5000);
    $display("%-28s gain %0d after release", "freeze and override", gain);
    if (gain <= 8'd128) fail("trim did not resume after release");

    if (errors != 0) begin
      $display("tb_lms: %0d errors", errors);
      $fatal(1);
    end
    $display("tb_lms: PASS");
    $finish;
  end

endmodule
