// ---------------------------------------------------------------------------
// tb_mash.sv       Modulus range, mean and exact accumulated error
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_mash;

  localparam int CYCLES = 20000;
  localparam longint ONE = 64'd1 << 20;

  logic               clk = 1'b0;
  logic               rst_n;
  logic        [4:0]  n;
  logic        [19:0] f;
  logic        [3:0]  m, m_late;
  logic signed [21:0] p, p_late;

  int errors = 0;

  // Unknown bits are found by a reduction rather than $isunknown, which
  // returned wrong answers on concatenations in Icarus 13.

  localparam logic [4:0] RESET_N = 5'd23;

  logic        load = 1'b0;
  logic [19:0] acc1_start = '0, acc2_start = '0;

  mash #(.LATENCY(0), .RESET_N(RESET_N)) dut (
    .clk(clk), .rst_n(rst_n), .n(n), .f(f), .load(load), .acc1_start(acc1_start), .acc2_start(acc2_start),
    .m(m), .p(p)
  );

  // Start state from the straps
  localparam logic [19:0] START1 = 20'h9a3c1;
  localparam logic [19:0] START2 = 20'h3f00d;

  logic [3:0]         m_start;
  logic signed [21:0] p_start;

  mash #(.RESET_N(RESET_N), .RESET_ACC1(START1), .RESET_ACC2(START2)) dut_start (
    .clk(clk), .rst_n(rst_n), .n(n), .f(f), .load(load), .acc1_start(acc1_start), .acc2_start(acc2_start),
    .m(m_start), .p(p_start)
  );

  mash #(.LATENCY(1), .RESET_N(RESET_N)) dut_late (
    .clk(clk), .rst_n(rst_n), .n(n), .f(f), .load(load), .acc1_start(acc1_start), .acc2_start(acc2_start),
    .m(m_late), .p(p_late)
  );

  task automatic fail(input string message);
    errors++;
    if (errors <= 10) $display("FAIL %s", message);
  endtask

  // One case of N.F
  // The reset is always driven as an event, because a reset that starts low
  // at time zero never triggers the asynchronous branch in simulation.
  task automatic run_case(input int n_value, input int f_value);
    longint sum;
    longint target;
    longint modulus_total;
    int     low, high;
    logic signed [21:0] p_previous;

    n     = 5'(n_value);
    f     = 20'(f_value);
    rst_n = 1'b0;
    #1000;

    if ((^{m, p, m_late, p_late}) === 1'bx) fail("unknown output in reset");
    if (int'(m) + 16 != int'(RESET_N)) fail($sformatf("reset modulus %0d, reset N %0d", m + 16, RESET_N));
    if (p != 0) fail("reset error not zero");

    rst_n = 1'b1;
    #1000;

    sum           = 0;
    modulus_total = 0;
    low           = 99;
    high          = 0;
    target        = longint'(n_value) * ONE + longint'(f_value);
    p_previous    = 0;

    for (int k = 0; k < CYCLES; k++) begin
      clk = 1'b1;
      #2000;

      // Modulus and error set at this edge belong to the coming cycle
      if ((^{m, p}) === 1'bx) fail("unknown output");
      if (int'(m) + 16 < low)  low  = int'(m) + 16;
      if (int'(m) + 16 > high) high = int'(m) + 16;
      if (int'(m) + 16 < n_value - 1 || int'(m) + 16 > n_value + 2)
        fail($sformatf("modulus %0d outside N-1..N+2 at N %0d", m + 16, n_value));

      modulus_total += longint'(m) + 16;
      sum += (longint'(m) + 16) * ONE - target;
      if (longint'(p) != sum)
        fail($sformatf("N %0d F %0d cycle %0d: p %0d, running sum %0d", n_value, f_value, k, p, sum));
      if (longint'(p) <= -ONE || longint'(p) > ONE)
        fail($sformatf("p %0d outside (-1, +1]", p));

      if (m_late != m) fail("modulus changed by the latency setting");
      if (k > 0 && p_late != p_previous) fail($sformatf("delayed error %0d, expected %0d", p_late, p_previous));
      p_previous = p;

      clk = 1'b0;
      #2000;
    end

    // Mean against N.F
    if ((modulus_total * ONE - longint'(CYCLES) * target) > ONE ||
        (modulus_total * ONE - longint'(CYCLES) * target) <= -ONE)
      fail($sformatf("mean modulus off N.F at N %0d F %0d", n_value, f_value));

    $display("case N %0d F 0x%05h  modulus %0d..%0d  mean %.9f  target %.9f", n_value, f_value, low, high,
             real'(modulus_total) / CYCLES, n_value + real'(f_value) / real'(ONE));

    if (f_value != 0 && (high - low) < 1) fail("modulus never moved for a fractional setting");
  endtask

  // Reference modulator from a given state: modulus and error of each step
  task automatic reference_step(inout longint acc1, inout longint acc2, inout int carry2, input int n_value,
                                input int f_value, output int modulus, output longint error);
    longint sum1, sum2;
    int     carry1, carry;
    sum1    = acc1 + f_value;
    carry1  = int'(sum1 >> 20);
    sum1    = sum1 & (ONE - 1);
    sum2    = acc2 + sum1;
    carry   = int'(sum2 >> 20);
    sum2    = sum2 & (ONE - 1);
    modulus = n_value + carry1 + carry - carry2;
    error   = (carry != 0 ? ONE : 0) - sum1;
    acc1    = sum1;
    acc2    = sum2;
    carry2  = carry;
  endtask

  // A run from the strapped start state, then a loaded one
  task automatic start_state();
    longint acc1, acc2, error;
    int     carry2, modulus;

    n     = 5'd23;
    f     = 20'd16384;
    rst_n = 1'b0;
    #1000;
    if (int'(m_start) + 16 != 23 || p_start != 0) fail("start-state modulator not at N in reset");
    rst_n = 1'b1;
    #1000;

    acc1   = longint'(START1);
    acc2   = longint'(START2);
    carry2 = 0;
    for (int k = 0; k < 200; k++) begin
      clk = 1'b1;
      #2000;
      reference_step(acc1, acc2, carry2, 23, 16384, modulus, error);
      if (int'(m_start) + 16 != modulus || longint'(p_start) != error)
        fail($sformatf("strapped start, cycle %0d: m %0d p %0d, expected %0d %0d", k, m_start + 16, p_start,
                       modulus, error));
      clk = 1'b0;
      #2000;
    end

    // The load takes the place of one update and leaves the modulus at N
    acc1_start = 20'h12345;
    acc2_start = 20'hfedcb;
    load       = 1'b1;
    clk = 1'b1;
    #2000;
    load = 1'b0;
    if (int'(m) + 16 != 23 || p != 0) fail("load did not leave modulus N and zero error");
    clk = 1'b0;
    #2000;
    acc1   = longint'(acc1_start);
    acc2   = longint'(acc2_start);
    carry2 = 0;
    for (int k = 0; k < 200; k++) begin
      clk = 1'b1;
      #2000;
      reference_step(acc1, acc2, carry2, 23, 16384, modulus, error);
      if (int'(m) + 16 != modulus || longint'(p) != error)
        fail($sformatf("after load, cycle %0d: m %0d p %0d, expected %0d %0d", k, m + 16, p, modulus, error));
      clk = 1'b0;
      #2000;
    end
    $display("start state from straps and from a load: 200 cycles each against the reference");
  endtask

  initial begin
    start_state();
    run_case(23, 1 << 14);
    run_case(20, 0);
    run_case(20, 1);
    run_case(26, 20'hfffff);
    run_case(21, 20'h4cccd);
    run_case(24, 20'h80000);
    run_case(22, 20'h12345);
    run_case(25, 20'hc0001);

    if (errors != 0) begin
      $display("tb_mash: %0d errors", errors);
      $fatal(1);
    end
    $display("tb_mash: PASS");
    $finish;
  end

endmodule
