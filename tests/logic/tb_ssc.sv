// ---------------------------------------------------------------------------
// tb_ssc.sv        Triangle depth, period, middle and return to N.F
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_ssc;

  localparam longint ONE = 64'd1 << 20;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        enable = 1'b0;
  logic        run = 1'b0;
  logic [4:0]  n = 5'd23;
  logic [19:0] f = 20'd16384;
  logic [19:0] step = '0;
  logic [12:0] half = 13'd4000;
  logic [4:0]  n_out;
  logic [19:0] f_out;

  int errors = 0;

  ssc dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (enable),
    .run    (run),
    .n      (n),
    .f      (f),
    .step   (step),
    .half   (half),
    .n_out  (n_out),
    .f_out  (f_out)
  );

  task automatic fail(input string message);
    errors++;
    if (errors <= 10) $display("FAIL %s", message);
  endtask

  task automatic tick();
    #2000 clk = 1'b1;
    #2000 clk = 1'b0;
  endtask

  function automatic longint spread();
    return longint'({n_out, f_out});
  endfunction

  // One spread setting: depth in ppm of N.F and half period in cycles
  task automatic run_case(input int n_value, input int f_value, input int ppm, input int half_cycles);
    longint nf, depth, lowest, highest, value, previous;
    longint step_value, expected_peak, middle, sum, largest_move, tolerance;
    int     turns, first_turn, second_turn, cycle, moved;
    logic   falling;

    n     = 5'(n_value);
    f     = 20'(f_value);
    nf    = longint'(n_value) * ONE + longint'(f_value);
    depth = nf * longint'(ppm) / 1000000;
    step_value    = (depth << 12) / longint'(half_cycles);
    expected_peak = (step_value * longint'(half_cycles)) >> 12;
    step  = 20'(step_value);
    half  = 13'(half_cycles);

    // Spread off, loop open or locked
    enable = 1'b0;
    run    = 1'b0;
    repeat (3) tick();
    if (spread() != nf) fail($sformatf("output %0d with spread off, N.F %0d", spread(), nf));
    run = 1'b1;
    repeat (3) tick();
    if (spread() != nf) fail($sformatf("output %0d with spread off and run, N.F %0d", spread(), nf));

    // Spread on with the loop open: the middle within one pass of 12 cycles
    run    = 1'b0;
    enable = 1'b1;
    middle = nf - ((step_value * longint'(half_cycles / 2)) >> 12);
    repeat (14) tick();
    if (spread() != middle) fail($sformatf("output %0d with the loop open, middle %0d", spread(), middle));
    moved = 0;
    for (cycle = 0; cycle < 64; cycle++) begin
      tick();
      if (spread() != middle) moved++;
    end
    if (moved != 0) fail($sformatf("open-loop output left the middle in %0d cycles", moved));

    run          = 1'b1;
    lowest       = nf;
    highest      = 0;
    previous     = middle;
    sum          = 0;
    largest_move = 0;
    turns        = 0;
    first_turn   = 0;
    second_turn  = 0;
    falling      = 1'b1;
    for (cycle = 0; cycle < 5 * half_cycles; cycle++) begin
      tick();
      value = spread();
      if (value < lowest)  lowest  = value;
      if (value > highest) highest = value;
      if (value > nf) fail("spread above N.F");
      if (value - previous > largest_move) largest_move = value - previous;
      if (previous - value > largest_move) largest_move = previous - value;
      if (cycle < 4 * half_cycles) sum += value;

      // A turn at the bottom of the triangle
      if (falling && value > previous) begin
        turns++;
        if (turns == 1) first_turn  = cycle;
        if (turns == 2) second_turn = cycle;
      end
      if (value != previous) falling = value < previous;
      previous = value;
    end

    $display("N.F %0d + %0d/2^20  %4d ppm  half %4d: lowest %0d, depth %0d (expected %0d), period %0d",
             n_value, f_value, ppm, half_cycles, lowest, nf - lowest, expected_peak, second_turn - first_turn);
    if (highest != nf) fail($sformatf("highest %0d, N.F %0d", highest, nf));
    if (nf - lowest != expected_peak) fail($sformatf("depth %0d, expected %0d", nf - lowest, expected_peak));
    if ((nf - lowest) * 1000000 > nf * longint'(ppm)) fail("depth beyond the setting");
    if ((nf - lowest) * 1000000 < nf * longint'(ppm) - 2000000) fail("depth short of the setting");
    if (ppm != 0 && second_turn - first_turn != 2 * half_cycles)
      fail($sformatf("period %0d", second_turn - first_turn));

    // The triangle starts at the middle with no step, and two whole periods
    // average to it within one LSB, or half a step more for an odd half
    // period, whose triangle passes no point at its exact mean
    tolerance = longint'(4 * half_cycles) * ((half_cycles % 2 == 1 ? step_value >> 13 : 0) + 1);
    if (largest_move > (step_value >> 12) + 1) fail($sformatf("output stepped by %0d", largest_move));
    if (sum - middle * longint'(4 * half_cycles) > tolerance
        || middle * longint'(4 * half_cycles) - sum > tolerance)
      fail($sformatf("mean %0d over two periods, middle %0d", sum / (4 * half_cycles), middle));

    // Back to the middle when the loop opens, to N.F when the spread stops
    run = 1'b0;
    repeat (14) tick();
    if (spread() != middle) fail("spread did not return to the middle with the loop open");
    run = 1'b1;
    repeat (5) tick();
    enable = 1'b0;
    repeat (2) tick();
    if (spread() != nf) fail("spread did not return to N.F");
  endtask

  initial begin
    rst_n = 1'b1;
    #100 rst_n = 1'b0;
    #100;
    if ((^{n_out, f_out}) === 1'bx) fail("unknown output in reset");
    if (n_out != 5'd23 || f_out != 20'd16384) fail("reset output is not the reset N.F");
    #100 rst_n = 1'b1;

    run_case(23, 16384,  5000, 4166);    // 30 kHz
    run_case(23, 16384,  5000, 3788);    // 33 kHz
    run_case(23, 16384,  5000, 3789);
    run_case(26, 0,      5000, 4000);
    run_case(20, 131072, 5000, 4000);
    run_case(21, 419430, 2500, 3900);
    run_case(24, 0,      0,    4000);

    if (errors != 0) begin
      $display("tb_ssc: %0d errors", errors);
      $fatal(1);
    end
    $display("tb_ssc: PASS");
    $finish;
  end

endmodule
