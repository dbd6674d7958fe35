// ---------------------------------------------------------------------------
// tb_requant.sv    Shaping, bounds and bypass of the DAC word requantiser
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_requant;

  localparam int     PERIOD   = 4000;
  localparam int     LENGTH   = 32768;
  localparam int     RANDOM   = 20000;
  localparam longint LSB      = 8192;
  localparam longint IN_RANGE = 1048576 - 5 * LSB;

  logic               clk = 1'b0;
  logic               rst_n;
  logic               enable = 1'b1;
  logic signed [21:0] p = '0;
  logic        [7:0]  word;

  int errors = 0;

  requant dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (enable),
    .p      (p),
    .word   (word)
  );

  task automatic fail(input string message);
    errors++;
    if (errors <= 10) $display("FAIL %s", message);
  endtask

  // Plain rounding, written apart from the design's integer form
  function automatic int rounded(input longint value);
    real level;
    level = 128.0 + $floor(real'(value) / 8192.0 + 0.5);
    if (level < 0.0)   return 0;
    if (level > 255.0) return 255;
    return int'(level);
  endfunction

  // Running sums of the word's error in units of 2^-13 LSB
  // With the state at zero and no clamp, the third sum is the quantiser's
  // own error, within half an LSB, and the first two stay within 2 and 1
  // LSB. A first-order shaper lets the second sum grow, and plain rounding
  // the first.
  longint sum1, sum2, sum3;

  task automatic clear_sums();
    sum1 = 0;
    sum2 = 0;
    sum3 = 0;
  endtask

  // One smp edge: the word is read as the register would load it, then the
  // state moves on
  task automatic step(input longint value, input bit shaped, input string label);
    longint error;
    p = 22'(value);
    #(PERIOD / 2);
    if (^word === 1'bx) fail($sformatf("%s: unknown word", label));
    if (!enable && word != 8'(rounded(value)))
      fail($sformatf("%s: word %0d with the requantiser off, rounding gives %0d", label, word, rounded(value)));
    if (word > rounded(value) + 4 || word + 4 < rounded(value))
      fail($sformatf("%s: word %0d for p %0d lies beyond 4 LSB of %0d", label, word, value, rounded(value)));
    if (shaped) begin
      error = (longint'(word) - 128) * LSB - value;
      sum1 += error;
      sum2 += sum1;
      sum3 += sum2;
      if (sum1 > 2 * LSB || sum1 < -2 * LSB || sum2 > LSB || sum2 < -LSB || sum3 > LSB / 2 || sum3 < -LSB / 2)
        fail($sformatf("%s: running sums %0d %0d %0d for p %0d", label, sum1, sum2, sum3, value));
    end
    clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  endtask

  task automatic reset_state();
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #100;
    clear_sums();
  endtask

  longint constants[$];

  initial begin
    rst_n = 1'b1;
    #100 rst_n = 1'b0;
    #100;
    if (word !== 8'd128) fail($sformatf("word %0d for p 0 in reset", word));
    #100 rst_n = 1'b1;

    // Constant input: mean to 2^-13 LSB, bounded sums
    constants = '{0, 1, -1, 4096, -4096, 2458, 12345, -777777, 1000001, -1000001, 5 * LSB / 7, 3 * LSB + 1};
    foreach (constants[i]) begin
      reset_state();
      for (int k = 0; k < LENGTH; k++) step(constants[i], 1'b1, $sformatf("constant %0d", constants[i]));
      if (sum1 >= LENGTH || sum1 <= -LENGTH)
        fail($sformatf("constant %0d: mean word off by %0d / %0d of 2^-13 LSB", constants[i], sum1, LENGTH));
    end

    // Random input within range
    reset_state();
    for (int k = 0; k < RANDOM; k++)
      step(longint'($urandom_range(2 * IN_RANGE, 0)) - IN_RANGE, 1'b1, "random");

    // Slow ramp across the range
    reset_state();
    for (longint value = -IN_RANGE; value <= IN_RANGE; value += 97) step(value, 1'b1, "ramp");

    // Whole range, where the clamp may act: bound only
    reset_state();
    for (int k = 0; k < RANDOM; k++) begin
      longint value;
      value = (k % 4 == 0) ? longint'($urandom_range(2 * LSB, 0)) + 1048576 - 2 * LSB :
              (k % 4 == 1) ? -longint'($urandom_range(2 * LSB, 0)) - 1048575 + 2 * LSB :
                             longint'($urandom_range(2097151, 0)) - 1048575;
      step(value, 1'b0, "full range");
    end

    // Off: plain rounding from the first cycle, then a clean start when on
    reset_state();
    for (int k = 0; k < 100; k++) step(longint'($urandom_range(2 * IN_RANGE, 0)) - IN_RANGE, 1'b1, "before off");
    enable = 1'b0;
    for (int k = 0; k < RANDOM; k++) step(longint'($urandom_range(2097151, 0)) - 1048575, 1'b0, "off");
    for (int k = 0; k < 100; k++) step(2458, 1'b0, "off constant");
    enable = 1'b1;
    clear_sums();
    for (int k = 0; k < LENGTH; k++) step(2458, 1'b1, "on again");
    if (sum1 >= LENGTH || sum1 <= -LENGTH) fail($sformatf("on again: mean word off by %0d / %0d", sum1, LENGTH));

    if (errors != 0) begin
      $display("tb_requant: %0d errors", errors);
      $fatal(1);
    end
    $display("tb_requant: PASS");
    $finish;
  end

endmodule
