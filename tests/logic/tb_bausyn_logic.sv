// ---------------------------------------------------------------------------
// tb_bausyn_logic.sv  Start-up, registers and spread through the top
// ---------------------------------------------------------------------------

`timescale 1fs / 1fs

module tb_bausyn_logic;

  localparam longint PERIOD = 64'd4_000_000;      // 250 MHz in fs
  localparam longint LEAD   = 64'd350_000;        // raw divider edge ahead of REF in lock
  localparam real    FREF   = 250.0e6;

  localparam logic [7:0] CTRL     = 8'h00;
  localparam logic [7:0] FREQ     = 8'h04;
  localparam logic [7:0] SSC_STEP = 8'h08;
  localparam logic [7:0] SSC_HALF = 8'h0C;
  localparam logic [7:0] BAND     = 8'h10;
  localparam logic [7:0] GAIN     = 8'h14;
  localparam logic [7:0] STATUS   = 8'h24;

  logic        rst_n = 1'b1;
  logic        presetn = 1'b1;
  logic        refclk = 1'b0;
  logic        win = 1'b0;
  logic        smp = 1'b0;
  logic        bit_in = 1'b0;
  logic        pclk = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;

  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [3:0]  m, band;
  logic [30:0] th;
  logic [2:0]  bn;
  logic [7:0]  gain;
  logic        chop, pfd_en, preset, sensor_hold, lock, cal_done, cal_fail, cal_idle, ready;

  // Strapped instance: band overridden, minimal timers, no APB
  logic [3:0]  strap_m, strap_band;
  logic [7:0]  strap_gain;
  logic        strap_pfd_en, strap_preset;
  logic        unused_strap;

  int errors = 0;

  bausyn_logic dut (
    .rst_n       (rst_n),
    .refclk      (refclk),
    .win         (win),
    .smp         (smp),
    .bit_in      (bit_in),
    .pclk        (pclk),
    .presetn     (presetn),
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

  bausyn_logic #(
    .RESET_BAND_OVERRIDE (1'b1),
    .RESET_BAND          (4'd6),
    .RESET_CAL_MODE      (2'd2),
    .RESET_GAIN          (8'd150),
    .RESET_SETTLE        (16'd0),
    .RESET_PRESET        (16'd0)
  ) strapped (
    .rst_n       (rst_n),
    .refclk      (refclk),
    .win         (win),
    .smp         (smp),
    .bit_in      (bit_in),
    .pclk        (pclk),
    .presetn     (presetn),
    .psel        (1'b0),
    .penable     (1'b0),
    .pwrite      (1'b0),
    .paddr       (8'd0),
    .pwdata      (32'd0),
    .prdata      (),
    .pready      (),
    .pslverr     (),
    .m           (strap_m),
    .th          (),
    .bn          (),
    .gain        (strap_gain),
    .band        (strap_band),
    .chop        (),
    .pfd_en      (strap_pfd_en),
    .preset      (strap_preset),
    .sensor_hold (),
    .lock        (),
    .cal_done    (),
    .cal_fail    (),
    .cal_idle    (),
    .ready       ()
  );

  assign unused_strap = ^{strap_m, strap_preset};

  task automatic fail(input string message);
    errors++;
    if (errors <= 20) $display("FAIL %s", message);
  endtask

  // ---------------------------------------------------------------------------
  // Clocks and loop
  // ---------------------------------------------------------------------------
  // With the loop open the divider runs from the ring's band at the middle of
  // the window. With it closed the loop is taken as locked, the raw divider
  // edge LEAD ahead of REF, unless an offset in ppm is asked for.

  real ratio = 23.0 + 1.0 / 64.0;
  real offset_ppm = 0.0;

  function automatic real band_frequency(input int b);
    return 4.7e9 * (1.02 ** b);
  endfunction

  always #(PERIOD / 2) refclk = ~refclk;
  always #(64'd5_300_000) pclk = ~pclk;

  initial begin
    longint next;
    #(PERIOD - LEAD);
    forever begin
      if (pfd_en) next = longint'(real'(PERIOD) / (1.0 + offset_ppm * 1.0e-6));
      else        next = longint'(1.0e15 * ratio / band_frequency(int'(band)));
      win = 1'b1;
      #(64'd700_000) win = 1'b0;
      #(64'd700_000) smp = 1'b1;
      #(64'd700_000) smp = 1'b0;
      #(next - 64'd2_100_000);
    end
  end

  always @(posedge smp) bit_in <= #(64'd500_000) $urandom_range(1, 0);

  // ---------------------------------------------------------------------------
  // APB
  // ---------------------------------------------------------------------------

  task automatic write(input logic [7:0] address, input logic [31:0] data, input logic refused = 1'b0);
    @(negedge pclk);
    {psel, penable, pwrite, paddr, pwdata} = {3'b101, address, data};
    @(negedge pclk);
    penable = 1'b1;
    @(posedge pclk);
    for (int waits = 0; !pready && waits < 100; waits++) @(posedge pclk);
    if (!pready) fail($sformatf("PREADY held low on write of %h to %h", data, address));
    if (pslverr != refused) fail($sformatf("PSLVERR %b on write of %h to %h", pslverr, data, address));
    @(negedge pclk);
    {psel, penable} = 2'b00;
  endtask

  task automatic read(input logic [7:0] address, output logic [31:0] data);
    @(negedge pclk);
    {psel, penable, pwrite, paddr} = {3'b100, address};
    @(negedge pclk);
    penable = 1'b1;
    @(posedge pclk);
    data = prdata;
    @(negedge pclk);
    {psel, penable} = 2'b00;
  endtask

  // Modulus sum over a number of divider edges
  task automatic modulus_sum(input int edges, output longint total);
    total = 0;
    repeat (edges) begin
      @(posedge win);
      #1;
      total += longint'(m) + 16;
    end
  endtask

  // Words sent against the rounded p at smp, exact and within 4 LSB
  task automatic compare_words(input int edges, output int exact, output int near);
    exact = 0;
    near  = 0;
    repeat (edges) begin
      real level;
      int  rounded, word;
      @(posedge smp);
      level   = 128.0 + $floor(real'(dut.u_mash.error) / 8192.0 + 0.5);
      rounded = level < 0.0 ? 0 : level > 255.0 ? 255 : int'(level);
      #1;
      word = 8 * $countones(th) + int'(bn);
      exact += int'(word == rounded);
      near  += int'(word <= rounded + 4 && word + 4 >= rounded);
    end
  endtask

  // ---------------------------------------------------------------------------
  // READY monitor
  // ---------------------------------------------------------------------------
  // Sampled just after each REF edge, READY must equal LOCK of the edge
  // before and cal_done of two edges before. cal_done is only moved away
  // from REF edges, so its sample is the value the synchroniser takes.

  logic lock_seen = 1'b0;
  logic done_seen[2] = '{1'b0, 1'b0};
  int   ready_errors = 0, ready_rises = 0, ready_falls = 0;
  logic ready_seen = 1'b0;
  logic monitor_on = 1'b0;

  always @(posedge refclk) begin
    #1;
    if (monitor_on) begin
      if (ready !== (lock_seen && done_seen[1])) begin
        ready_errors++;
        if (ready_errors <= 5)
          fail($sformatf("READY %b after LOCK %b and cal_done %b at %0t", ready, lock_seen, done_seen[1],
                         $time));
      end
      ready_rises += int'(ready && !ready_seen);
      ready_falls += int'(!ready && ready_seen);
    end
    ready_seen   = ready;
    done_seen[1] = done_seen[0];
    done_seen[0] = cal_done;
    lock_seen    = lock;
  end

  // cal_done forced half a period after a REF edge
  task automatic set_cal_done(input logic value);
    @(posedge refclk);
    #(PERIOD / 2);
    if (value) force dut.u_lms.cal_done = 1'b1;
    else       force dut.u_lms.cal_done = 1'b0;
  endtask

  // REF edges until READY reads value
  task automatic edges_until_ready(input logic value, output int edges);
    edges = 0;
    while (ready !== value && edges < 16) begin
      @(posedge refclk);
      #2;
      edges++;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  int          ref_edges;
  logic [31:0] status;
  longint      total;
  real         mean, expected;
  int          exact, near, edges;

  always @(posedge refclk) ref_edges++;

  initial begin
    #(64'd9_100_000) rst_n = 1'b0;
    presetn    = 1'b0;
    monitor_on = 1'b1;
    #(64'd20_000_000);

    // Release between REF edges, then count edges until the strapped loop closes
    @(negedge refclk);
    rst_n   = 1'b1;
    presetn = 1'b1;
    ref_edges = 0;
    while (!strap_pfd_en) @(posedge refclk or posedge strap_pfd_en);
    $display("straps: pfd_en after REF edge %0d, band %0d, gain %0d", ref_edges, strap_band, strap_gain);
    if (ref_edges != 4) fail($sformatf("strapped pfd_en after REF edge %0d, expected 4", ref_edges));
    if (strap_band != 4'd6) fail("strapped band not applied");
    if (strap_gain != 8'd150) fail("strapped gain code not applied");

    // Cold start with the reset timers, band search and lock
    while (!pfd_en && ref_edges < 9000) @(posedge refclk);
    $display("cold start: loop closed at REF edge %0d in band %0d", ref_edges, band);
    if (band != 4'd10) fail($sformatf("band %0d, nearest to the target is 10", band));
    if (!sensor_hold) fail("sensor released before lock");
    while (!lock && ref_edges < 18000) @(posedge refclk);
    $display("cold start: LOCK at REF edge %0d", ref_edges);
    if (!lock) fail("no LOCK");
    repeat (4) @(posedge refclk);
    if (sensor_hold) fail("sensor still held after lock");
    read(STATUS, status);
    if (status[0] != 1'b1 || status[1] != 1'b1 || status[11:8] != 4'd10 || status[3] != 1'b0)
      fail($sformatf("status %h after lock", status));

    // READY from LOCK and cal_done. A random sensor bit never passes the
    // check, so the trim's cal_done is forced.
    if (ready || status[12]) fail("READY high without cal_done");
    set_cal_done(1'b1);
    edges_until_ready(1'b1, edges);
    $display("cal_done forced high: READY after %0d REF edges", edges);
    if (edges != 3) fail($sformatf("READY rose %0d REF edges after cal_done, expected 3", edges));
    read(STATUS, status);
    if (!status[12] || !status[4] || !status[0]) fail($sformatf("status %h with READY", status));
    set_cal_done(1'b0);
    edges_until_ready(1'b0, edges);
    if (edges != 3) fail($sformatf("READY fell %0d REF edges after cal_done, expected 3", edges));
    read(STATUS, status);
    if (status[12] || status[4]) fail($sformatf("status %h after cal_done fell", status));
    set_cal_done(1'b1);
    edges_until_ready(1'b1, edges);
    if (!ready) fail("READY did not rise again");

    // Modulus mean over whole MASH periods
    modulus_sum(640, total);
    if (total != 640 * 23 + 10) fail($sformatf("modulus sum %0d over 640 cycles, expected %0d", total, 640 * 23 + 10));

    // Requantiser on from reset, leaving the exact words of F = 1/64 alone
    if (dut.div_requant !== 1'b1) fail("requantiser off after reset");
    compare_words(640, exact, near);
    if (exact != 640) fail($sformatf("requantiser moved %0d of 640 exact words", 640 - exact));

    // Band and gain code overridden over APB
    write(BAND, 32'd12);
    write(GAIN, 32'd77);
    write(CTRL, 32'h2b);
    repeat (20) @(posedge win);
    if (band != 4'd12) fail($sformatf("band %0d after override", band));
    if (gain != 8'd77) fail($sformatf("gain %0d after override", gain));
    read(STATUS, status);
    if (status[23:16] != 8'd77 || status[11:8] != 4'd12) fail($sformatf("status %h after override", status));

    // Spread of 5000 ppm at 31.25 kHz, N.F 23.4: the mean over a period
    // falls by half the depth
    write(FREQ, {7'd0, 5'd23, 20'd419430});
    ratio = 23.4;
    write(SSC_HALF, 32'd4000);
    write(SSC_STEP, 32'd125627);
    write(CTRL, 32'h3b);
    repeat (40) @(posedge win);
    modulus_sum(8000, total);
    mean     = real'(total) / 8000.0;
    expected = (23.0 + 419430.0 / 1048576.0) * (1.0 - 0.0025);
    $display("spread on: mean modulus %.6f, expected %.6f", mean, expected);
    if (mean > expected + 0.0005 || mean < expected - 0.0005) fail("spread mean off");
    write(CTRL, 32'h2b);
    repeat (40) @(posedge win);
    modulus_sum(1000, total);
    mean = real'(total) / 1000.0;
    if (mean > 23.4 + 0.003 || mean < 23.4 - 0.003) fail($sformatf("mean %.6f after spread off", mean));

    // At N.F 23.4 the requantiser moves words by 4 LSB at most, and off it
    // sends the rounded p
    compare_words(640, exact, near);
    $display("requantiser on: %0d of 640 words rounded, %0d within 4 LSB", exact, near);
    if (near != 640 || exact == 640) fail("words of the requantiser out of bounds or not moved");
    write(CTRL, 32'h0b);
    repeat (20) @(posedge win);
    compare_words(640, exact, near);
    if (exact != 640) fail($sformatf("requantiser off: %0d of 640 words rounded", exact));
    write(CTRL, 32'h2b);

    // A setting outside 20 to 26 is refused with the error bit
    write(FREQ, {7'd0, 5'd27, 20'd0}, 1'b1);
    read(STATUS, status);
    if (!status[7]) fail("no error bit for N.F 27");

    // Loss: the divider parked 0.32 % off opens the loop; with the band
    // automatic again the search runs before the loop closes. The spread
    // stays on, so the open loop runs at the spread's middle.
    write(STATUS, 32'h80);
    write(CTRL, 32'h31);
    offset_ppm = 3200.0;
    if (!ready) fail("READY low before the loss");
    while (lock && ref_edges < 200000) @(posedge refclk);
    $display("parked 0.32 %% off: loss at REF edge %0d", ref_edges);
    repeat (4) @(posedge refclk);
    if (pfd_en || !preset || !sensor_hold) fail("loss did not open the loop for preset");
    if (ready || !cal_done) fail("READY held through the loss");
    repeat (32) @(posedge win);
    modulus_sum(512, total);
    mean     = real'(total) / 512.0;
    expected = (23.0 + 419430.0 / 1048576.0) * (1.0 - 0.0025);
    $display("loop open, spread on: mean modulus %.6f, expected %.6f", mean, expected);
    if (mean > expected + 0.01 || mean < expected - 0.01) fail("open-loop modulus not at the spread's middle");
    offset_ppm = 0.0;
    while (!pfd_en && ref_edges < 400000) @(posedge refclk);
    if (!pfd_en || band != 4'd11) fail($sformatf("no relock search, band %0d for N.F 23.4", band));
    release dut.u_lms.cal_done;

    $display("READY: %0d rises, %0d falls, %0d mismatches", ready_rises, ready_falls, ready_errors);
    if (ready_rises != 2 || ready_falls != 2) fail("READY did not follow LOCK and cal_done");

    if (errors != 0) begin
      $display("tb_bausyn_logic: %0d errors", errors);
      $fatal(1);
    end
    $display("tb_bausyn_logic: PASS");
    $finish;
  end

endmodule
