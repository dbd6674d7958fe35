// ---------------------------------------------------------------------------
// tb_sequencer.sv  Start-up order, timers, relock and timeout
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_sequencer;

  localparam int ACQUIRE = 64;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        enable = 1'b1;
  logic        band_override = 1'b1;
  logic [15:0] settle_cycles = 16'd0;
  logic [15:0] preset_cycles = 16'd0;
  logic        search_done = 1'b0;
  logic        lock = 1'b0;
  logic        loss = 1'b0;
  logic        search_run, detect_run, pfd_en, preset, sensor_hold, locked;

  int errors = 0;

  sequencer #(.ACQUIRE(ACQUIRE)) dut (
    .clk           (clk),
    .rst_n         (rst_n),
    .enable        (enable),
    .band_override (band_override),
    .settle_cycles (settle_cycles),
    .preset_cycles (preset_cycles),
    .search_done   (search_done),
    .lock          (lock),
    .loss          (loss),
    .search_run    (search_run),
    .detect_run    (detect_run),
    .pfd_en        (pfd_en),
    .preset        (preset),
    .sensor_hold   (sensor_hold),
    .locked        (locked)
  );

  task automatic fail(input string message);
    errors++;
    if (errors <= 10) $display("FAIL %s", message);
  endtask

  int edges = 0;

  task automatic tick(input int count = 1);
    repeat (count) begin
      #2000 clk = 1'b1;
      edges++;
      #2000 clk = 1'b0;
    end
  endtask

  // Edges from the release of reset until a signal rises
  task automatic restart();
    rst_n = 1'b0;
    #1000;
    if ((^{search_run, detect_run, pfd_en, preset, sensor_hold, locked}) === 1'bx) fail("unknown output in reset");
    if (pfd_en || !preset || !sensor_hold || search_run || locked) fail("outputs in reset");
    #1000 rst_n = 1'b1;
    edges = 0;
  endtask

  task automatic until_pfd(input int limit);
    while (!pfd_en && edges < limit) tick();
  endtask

  // Behavioural band search: done some cycles after search_run rises
  int search_count = 0;
  always @(posedge clk) begin
    if (!search_run) search_done <= 1'b0;
    else if (!search_done && $urandom_range(9, 0) == 0) search_done <= 1'b1;
  end
  always @(posedge search_run) search_count++;

  initial begin
    // Band overridden, minimal timers: the loop closes at the second edge
    restart();
    until_pfd(100);
    $display("override, minimal timers: pfd_en after %0d edges", edges);
    if (edges != 2) fail($sformatf("pfd_en after %0d edges, expected 2", edges));
    if (preset || !detect_run || search_count != 0) fail("closed loop with preset, or search ran");

    // Timers: settle + 1 and preset + 1 cycles before the loop closes
    settle_cycles = 16'd5;
    preset_cycles = 16'd7;
    restart();
    until_pfd(100);
    $display("override, settle 5, preset 7: pfd_en after %0d edges", edges);
    if (edges != 14) fail($sformatf("pfd_en after %0d edges, expected 14", edges));

    // Lock, then sensor hold released
    if (!sensor_hold || locked) fail("sensor released before lock");
    lock = 1'b1;
    tick(2);
    if (sensor_hold || !locked || !pfd_en) fail("no LOCKED state after lock");

    // Loss with the band overridden: loop stays closed, no search
    loss = 1'b1;
    lock = 1'b0;
    tick();
    loss = 1'b0;
    tick();
    if (!pfd_en || preset || !sensor_hold || locked || search_count != 0) fail("loss with override left the loop");

    // Band search when not overridden
    band_override = 1'b0;
    settle_cycles = 16'd0;
    preset_cycles = 16'd3;
    search_count  = 0;
    restart();
    while (!search_run && edges < 100) tick();
    $display("automatic band: search starts after %0d edges", edges);
    if (edges != 5 || !preset || pfd_en) fail("search not started with preset and an open loop");
    until_pfd(400);
    if (preset || search_run) fail("loop closed with preset or search still on");
    lock = 1'b1;
    tick(2);
    if (!locked) fail("no LOCKED state");

    // Loss restarts the search through preset
    loss = 1'b1;
    lock = 1'b0;
    tick();
    loss = 1'b0;
    tick();
    if (pfd_en || !preset || locked) fail("loss did not open the loop for preset");
    while (!search_run && edges < 1000) tick();
    if (search_count != 2) fail($sformatf("%0d searches after a loss, expected 2", search_count));
    until_pfd(2000);

    // No lock within the acquisition time restarts the search
    tick(ACQUIRE + 4);
    if (pfd_en) fail("loop still closed after the acquisition time");
    while (search_count < 3 && edges < 4000) tick();
    if (search_count != 3) fail("search not restarted after the acquisition time");

    // With the band overridden the loop waits for lock
    band_override = 1'b1;
    restart();
    until_pfd(100);
    tick(4 * ACQUIRE);
    if (!pfd_en || preset) fail("override gave up waiting for lock");

    // Enable low opens the loop and holds it in settle
    enable = 1'b0;
    tick(2);
    if (pfd_en || !preset || !sensor_hold) fail("disable did not open the loop");
    tick(20);
    if (pfd_en) fail("loop closed while disabled");
    enable = 1'b1;
    tick(20);
    if (!pfd_en) fail("loop did not close after enable");

    if (errors != 0) begin
      $display("tb_sequencer: %0d errors", errors);
      $fatal(1);
    end
    $display("tb_sequencer: PASS");
    $finish;
  end

endmodule
