// ---------------------------------------------------------------------------
// tb_band_search.sv  Band choice over targets and start phases
// ---------------------------------------------------------------------------

`timescale 1fs / 1fs

module tb_band_search;

  localparam longint PERIOD  = 64'd4_000_000;     // 250 MHz in fs
  localparam real    FREF    = 250.0e6;
  localparam int     TARGETS = 32;
  localparam int     PHASES  = 3;

  logic       refclk = 1'b0;
  logic       win = 1'b0;
  logic       rst_n;
  logic       run = 1'b0;
  logic [9:0] div_edges;
  logic [3:0] band;
  logic       done;

  int errors = 0;
  int not_nearest;

  div_count #(.WIDTH(10)) u_div_count (
    .win       (win),
    .div_rst_n (rst_n),
    .refclk    (refclk),
    .ref_rst_n (rst_n),
    .count     (div_edges)
  );

  band_search dut (
    .clk       (refclk),
    .rst_n     (rst_n),
    .run       (run),
    .div_count (div_edges),
    .band      (band),
    .done      (done)
  );

  task automatic fail(input string message);
    errors++;
    if (errors <= 10) $display("FAIL %s", message);
  endtask

  // Ring at the middle of the window, band b at base x ratio^b
  real base  = 4.7e9;
  real ratio = 1.02;
  real ratio_of_n = 23.0;

  function automatic real band_frequency(input int b);
    return base * (ratio ** b);
  endfunction

  always #(PERIOD / 2) refclk = ~refclk;

  // Divider edges from the ring's phase: the period follows the band at once
  initial begin
    forever begin
      #(longint'(1.0e15 * ratio_of_n / band_frequency(int'(band))) / 2) win = 1'b1;
      #(longint'(1.0e15 * ratio_of_n / band_frequency(int'(band))) / 2) win = 1'b0;
    end
  end

  // Nearest band by frequency, and whether a second one is within the
  // counter's resolution of it
  task automatic check_choice(input real target);
    real best_error, error, chosen_error;
    int  best;
    best       = 0;
    best_error = 1.0e30;
    for (int b = 0; b < 16; b++) begin
      error = (band_frequency(b) > target) ? band_frequency(b) - target : target - band_frequency(b);
      if (error < best_error) begin
        best_error = error;
        best       = b;
      end
    end
    chosen_error = band_frequency(int'(band)) - target;
    if (chosen_error < 0.0) chosen_error = -chosen_error;

    // One count of 128 covers the start phase and the rounding of each count
    if (int'(band) != best) not_nearest++;
    if (int'(band) != best && (chosen_error - best_error) / target > 1.0 / 128.0)
      fail($sformatf("target %.4f GHz: band %0d (%.4f GHz), nearest %0d (%.4f GHz)", target / 1.0e9, band,
                     band_frequency(int'(band)) / 1.0e9, best, band_frequency(best) / 1.0e9));
  endtask

  real target;

  initial begin
    rst_n = 1'b1;
    #1000 rst_n = 1'b0;
    #1000;
    if ((^{band, done}) === 1'bx) fail("unknown output in reset");
    #1000 rst_n = 1'b1;

    for (int spacing = 0; spacing < 2; spacing++) begin
      ratio = spacing == 0 ? 1.02 : 1.055;
      not_nearest = 0;
      for (int t = 0; t < TARGETS; t++) begin
        target     = band_frequency(0) * (1.0 + (ratio ** 15 - 1.0) * (real'(t) + 0.37) / real'(TARGETS));
        ratio_of_n = target / FREF;
        for (int phase = 0; phase < PHASES; phase++) begin
          #(PERIOD * longint'(phase) / PHASES + 1234);
          @(negedge refclk) run = 1'b1;
          wait (done);
          @(negedge refclk);
          check_choice(target);
          run = 1'b0;
          @(negedge refclk);
          if (done) fail("done held after run fell");
        end
      end
      $display("bands %.1f %% apart: %0d targets x %0d start phases, %0d not the nearest band", (ratio - 1.0) * 100.0,
               TARGETS, PHASES, not_nearest);
    end

    // Targets beyond either end keep the end band
    ratio      = 1.02;
    ratio_of_n = band_frequency(0) * 0.9 / FREF;
    @(negedge refclk) run = 1'b1;
    wait (done);
    if (band != 4'd0) fail($sformatf("target below band 0 chose band %0d", band));
    run = 1'b0;
    ratio_of_n = band_frequency(15) * 1.1 / FREF;
    @(negedge refclk);
    @(negedge refclk) run = 1'b1;
    wait (done);
    if (band != 4'd15) fail($sformatf("target above band 15 chose band %0d", band));

    if (errors != 0) begin
      $display("tb_band_search: %0d errors", errors);
      $fatal(1);
    end
    $display("tb_band_search: PASS");
    $finish;
  end

endmodule
