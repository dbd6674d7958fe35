// ---------------------------------------------------------------------------
// tb_lock_detect.sv  Lock, loss and frequency offsets
// ---------------------------------------------------------------------------

`timescale 1fs / 1fs

module tb_lock_detect;

  localparam longint PERIOD = 64'd4_000_000;      // 250 MHz in fs
  localparam int     HOLD   = 4096;

  logic       refclk = 1'b0;
  logic       win = 1'b0;
  logic       rst_n;
  logic       run = 1'b0;
  logic [9:0] div_edges;
  logic       lock, loss;

  int errors = 0;

  div_count #(.WIDTH(10)) u_div_count (
    .win       (win),
    .div_rst_n (rst_n),
    .refclk    (refclk),
    .ref_rst_n (rst_n),
    .count     (div_edges)
  );

  lock_detect #(.HOLD(HOLD)) dut (
    .clk       (refclk),
    .rst_n     (rst_n),
    .run       (run),
    .div_count (div_edges),
    .lock      (lock),
    .loss      (loss)
  );

  task automatic fail(input string message);
    errors++;
    if (errors <= 10) $display("FAIL %s", message);
  endtask

  always #(PERIOD / 2) refclk = ~refclk;

  // Divider edges near the REF edges: an offset in ppm, a lead of 350 ps,
  // a wander of the given amplitude and 20 ps of random jitter
  real    offset_ppm = 0.0;
  real    wander = 0.0;
  real    phase = 0.0;
  int     seed = 7;
  longint edge_count = 0;

  initial begin
    #(PERIOD - 64'd350_000);
    forever begin
      real period, jitter, next;
      edge_count++;
      period = real'(PERIOD) / (1.0 + offset_ppm * 1.0e-6);
      jitter = 20.0e3 * real'($dist_normal(seed, 0, 1000)) / 1000.0;
      next   = period + jitter + wander * real'(PERIOD) * ($sin(real'(edge_count) * 0.01)
                                                         - $sin(real'(edge_count - 1) * 0.01));
      win = 1'b1;
      #(longint'(next) / 2) win = 1'b0;
      #(longint'(next) - longint'(next) / 2);
    end
  end

  int losses = 0;
  always @(posedge refclk) if (loss) losses++;

  // Cycles until lock, or the limit
  task automatic until_lock(input int limit, output int cycles);
    cycles = 0;
    while (!lock && cycles < limit) begin
      @(posedge refclk);
      cycles++;
    end
  endtask

  int cycles;

  initial begin
    rst_n = 1'b1;
    #1000 rst_n = 1'b0;
    #1000;
    if ((^{lock, loss}) === 1'bx) fail("unknown output in reset");
    #1000 rst_n = 1'b1;

    // On frequency
    repeat (10) @(posedge refclk);
    run = 1'b1;
    until_lock(3 * HOLD, cycles);
    $display("on frequency: LOCK after %0d cycles", cycles);
    if (!lock || cycles < HOLD || cycles > HOLD + 8) fail("no LOCK after the hold interval");

    // Wander of 0.4 of a period keeps LOCK
    wander = 0.4;
    losses = 0;
    repeat (20000) @(posedge refclk);
    wander = 0.0;
    $display("wander of 0.4 REF periods: LOCK %b, %0d losses", lock, losses);
    if (!lock || losses != 0) fail("wander inside a period lost lock");

    // Parked 0.32 % off: loss
    offset_ppm = 3200.0;
    losses     = 0;
    cycles     = 0;
    while (lock && cycles < 2000) begin
      @(posedge refclk);
      cycles++;
    end
    $display("0.32 %% off: loss after %0d cycles", cycles);
    if (lock || cycles > 700) fail("no loss within 700 cycles at 0.32 %");
    @(posedge refclk);
    if (losses != 1) fail($sformatf("%0d loss pulses", losses));

    // 700 ppm either way never locks
    for (int sign = 0; sign < 2; sign++) begin
      offset_ppm = sign == 0 ? 700.0 : -700.0;
      run = 1'b0;
      @(posedge refclk);
      run = 1'b1;
      until_lock(12 * HOLD, cycles);
      $display("%+.0f ppm: LOCK %b after %0d cycles", offset_ppm, lock, cycles);
      if (lock) fail($sformatf("LOCK at %+.0f ppm", offset_ppm));
    end

    // 300 ppm stays inside two counts over the hold and locks
    offset_ppm = 300.0;
    run = 1'b0;
    @(posedge refclk);
    run = 1'b1;
    until_lock(12 * HOLD, cycles);
    $display("+300 ppm: LOCK %b after %0d cycles", lock, cycles);
    if (!lock) fail("no LOCK at 300 ppm");

    // run low clears LOCK
    run = 1'b0;
    @(posedge refclk);
    @(posedge refclk);
    if (lock) fail("LOCK held with run low");

    if (errors != 0) begin
      $display("tb_lock_detect: %0d errors", errors);
      $fatal(1);
    end
    $display("tb_lock_detect: PASS");
    $finish;
  end

endmodule
