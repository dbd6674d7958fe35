// ---------------------------------------------------------------------------
// tb_regs.sv       APB access, reset values and setting checks
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_regs;

  localparam logic [7:0] CTRL     = 8'h00;
  localparam logic [7:0] FREQ     = 8'h04;
  localparam logic [7:0] SSC_STEP = 8'h08;
  localparam logic [7:0] SSC_HALF = 8'h0C;
  localparam logic [7:0] BAND     = 8'h10;
  localparam logic [7:0] GAIN     = 8'h14;
  localparam logic [7:0] TIMERS   = 8'h18;
  localparam logic [7:0] ACC1     = 8'h1C;
  localparam logic [7:0] ACC2     = 8'h20;
  localparam logic [7:0] STATUS   = 8'h24;

  // Writable registers in address order
  function automatic logic [7:0] writable(input int index);
    return 8'(4 * index);
  endfunction

  logic        pclk = 1'b0;
  logic        presetn;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;

  logic        enable, band_override, ssc_enable, requant;
  logic [1:0]  cal_mode;
  logic [4:0]  n;
  logic [19:0] f, ssc_step, acc1, acc2;
  logic [12:0] ssc_half;
  logic [3:0]  band_code;
  logic [7:0]  gain_code;
  logic [15:0] settle_cycles, preset_cycles;

  logic [7:0] flags = 8'b11010101;
  logic [3:0] band = 4'd9;
  logic [7:0] gain = 8'd77;

  int errors = 0;

  regs #(
    .RESET_ENABLE        (1'b0),
    .RESET_BAND_OVERRIDE (1'b1),
    .RESET_CAL_MODE      (2'd2),
    .RESET_SSC_ENABLE    (1'b1),
    .RESET_REQUANT       (1'b0),
    .RESET_N             (5'd24),
    .RESET_F             (20'd12345),
    .RESET_SSC_STEP      (20'd1000),
    .RESET_SSC_HALF      (13'd3900),
    .RESET_BAND          (4'd5),
    .RESET_GAIN          (8'd140),
    .RESET_SETTLE        (16'd11),
    .RESET_PRESET        (16'd22),
    .RESET_ACC1          (20'd333),
    .RESET_ACC2          (20'd444)
  ) dut (
    .pclk          (pclk),
    .presetn       (presetn),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .pready        (pready),
    .pslverr       (pslverr),
    .enable        (enable),
    .band_override (band_override),
    .cal_mode      (cal_mode),
    .ssc_enable    (ssc_enable),
    .requant       (requant),
    .n             (n),
    .f             (f),
    .ssc_step      (ssc_step),
    .ssc_half      (ssc_half),
    .band_code     (band_code),
    .gain_code     (gain_code),
    .settle_cycles (settle_cycles),
    .preset_cycles (preset_cycles),
    .acc1          (acc1),
    .acc2          (acc2),
    .lock          (flags[0]),
    .pfd_en        (flags[1]),
    .preset        (flags[2]),
    .sensor_hold   (flags[3]),
    .cal_done      (flags[4]),
    .cal_fail      (flags[5]),
    .cal_idle      (flags[6]),
    .ready         (flags[7]),
    .band          (band),
    .gain          (gain)
  );

  task automatic fail(input string message);
    errors++;
    if (errors <= 20) $display("FAIL %s", message);
  endtask

  always #2000 pclk = ~pclk;

  // APB transfers: setup, then access, completed at the first rising edge
  // with PREADY high
  logic last_error;
  int   last_waits;

  task automatic write(input logic [7:0] address, input logic [31:0] data);
    @(negedge pclk);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = data;
    @(negedge pclk);
    penable = 1'b1;
    last_waits = 0;
    @(posedge pclk);
    while (!pready && last_waits < 100) begin
      last_waits++;
      @(posedge pclk);
    end
    last_error = pslverr;
    if (!pready) fail("pready held low");
    @(negedge pclk);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  task automatic read(input logic [7:0] address, output logic [31:0] data);
    @(negedge pclk);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(negedge pclk);
    penable = 1'b1;
    @(posedge pclk);
    data       = prdata;
    last_error = pslverr;
    if (!pready) fail("read with a wait state");
    @(negedge pclk);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  // The whole map, read back
  logic [8:0][31:0] snapshot;

  task automatic take(output logic [8:0][31:0] values);
    logic [31:0] value;
    for (int i = 0; i < 9; i++) begin
      read(writable(i), value);
      values[i] = value;
    end
  endtask

  task automatic expect_rejected(input string name, input logic [7:0] address, input logic [31:0] data);
    logic [8:0][31:0] after;
    logic [31:0] status;
    take(snapshot);
    write(address, data);
    if (!last_error) fail($sformatf("%s: no PSLVERR", name));
    read(STATUS, status);
    if (!status[7]) fail($sformatf("%s: no error bit", name));
    take(after);
    for (int i = 0; i < 9; i++)
      if (after[i] != snapshot[i]) fail($sformatf("%s: register %h changed", name, writable(i)));
    write(STATUS, 32'h80);
    read(STATUS, status);
    if (status[7]) fail($sformatf("%s: error bit not cleared", name));
  endtask

  task automatic expect_accepted(input string name, input logic [7:0] address, input logic [31:0] data,
                                 input logic [31:0] mask);
    logic [31:0] value, status;
    write(address, data);
    if (last_error) fail($sformatf("%s: PSLVERR", name));
    read(address, value);
    if (value != (data & mask)) fail($sformatf("%s: read %h, wrote %h", name, value, data & mask));
    read(STATUS, status);
    if (status[7]) fail($sformatf("%s: error bit set", name));
  endtask

  // N.F as a register value
  function automatic logic [31:0] nf(input int whole, input int fraction);
    return {7'd0, 5'(whole), 20'(fraction)};
  endfunction

  logic [31:0] value;

  initial begin
    presetn = 1'b1;
    #100 presetn = 1'b0;
    #100;
    if ((^{prdata, pready, pslverr, enable, band_override, cal_mode, ssc_enable, requant, n, f, ssc_step, ssc_half,
           band_code, gain_code, settle_cycles, preset_cycles, acc1, acc2}) === 1'bx)
      fail("unknown output in reset");
    #100 presetn = 1'b1;

    // Reset values are the straps
    take(snapshot);
    if (snapshot[0] != 32'h1a || requant) fail($sformatf("CTRL reset %h", snapshot[0]));
    if (snapshot[1] != nf(24, 12345)) fail($sformatf("FREQ reset %h", snapshot[1]));
    if (snapshot[2] != 32'd1000 || snapshot[3] != 32'd3900) fail("SSC reset");
    if (snapshot[4] != 32'd5 || snapshot[5] != 32'd140) fail($sformatf("BAND %h, GAIN %h in reset", snapshot[4], snapshot[5]));
    if (snapshot[6] != {16'd22, 16'd11}) fail("TIMERS reset");
    if (snapshot[7] != 32'd333 || snapshot[8] != 32'd444) fail("MASH start reset");

    // Status
    read(STATUS, value);
    if (value != {8'd0, 8'd77, 3'd0, 1'b1, 4'd9, 1'b0, 7'b1010101}) fail($sformatf("STATUS %h", value));
    flags = 8'b00101010;
    read(STATUS, value);
    if (value != {8'd0, 8'd77, 3'd0, 1'b0, 4'd9, 1'b0, 7'b0101010}) fail($sformatf("STATUS %h", value));

    // Every register written and read back, spread off first
    expect_accepted("CTRL",     CTRL,     32'hffff_ffe9, 32'h3f & ~32'h10);
    expect_accepted("FREQ",     FREQ,     nf(22, 345678), 32'h1ff_ffff);
    expect_accepted("SSC_STEP", SSC_STEP, 32'hfff9_ffff, 32'hf_ffff);
    expect_accepted("SSC_HALF", SSC_HALF, 32'hffff_e123, 32'h1fff);
    expect_accepted("BAND",     BAND,     32'hffff_fff3, 32'hf);
    expect_accepted("GAIN",     GAIN,     32'hffff_ff5a, 32'hff);
    expect_accepted("TIMERS",   TIMERS,   32'h1234_5678, 32'hffff_ffff);
    expect_accepted("ACC1",     ACC1,     32'hfffa_bcde, 32'hf_ffff);
    expect_accepted("ACC2",     ACC2,     32'h0001_2345, 32'hf_ffff);
    if (n != 5'd22 || f != 20'd345678 || band_code != 4'd3 || gain_code != 8'h5a || settle_cycles != 16'h5678
        || preset_cycles != 16'h1234 || acc1 != 20'habcde || acc2 != 20'h12345 || cal_mode != 2'd2 || !requant)
      fail("register outputs do not follow the writes");

    // Unmapped addresses and a misaligned one
    for (int i = 0; i < 4; i++) begin
      logic [7:0] address;
      case (i)
        0:       address = 8'h28;
        1:       address = 8'h40;
        2:       address = 8'hfc;
        default: address = 8'h05;
      endcase
      take(snapshot);
      write(address, 32'hffff_ffff);
      if (!last_error) fail($sformatf("write to %h: no PSLVERR", address));
      read(address, value);
      if (!last_error) fail($sformatf("read of %h: no PSLVERR", address));
      begin
        logic [8:0][31:0] after;
        take(after);
        for (int j = 0; j < 9; j++)
          if (after[j] != snapshot[j]) fail($sformatf("write to %h changed register %h", address, writable(j)));
      end
    end

    // N.F limits without spread
    expect_accepted("N.F 20.000", FREQ, nf(20, 0), 32'h1ff_ffff);
    expect_accepted("N.F 26.000", FREQ, nf(26, 0), 32'h1ff_ffff);
    expect_rejected("N.F 26 + 2^-20", FREQ, nf(26, 1));
    expect_rejected("N.F 19.999", FREQ, nf(19, 20'hfffff));
    expect_rejected("N.F 31", FREQ, nf(31, 0));

    // Spread of 5000 ppm at 31.25 kHz: step x half = N.F / 200 in 2^-32
    expect_accepted("N.F 23.4", FREQ, nf(23, 419430), 32'h1ff_ffff);
    expect_accepted("SSC_HALF 4000", SSC_HALF, 32'd4000, 32'h1fff);
    if (last_waits != 0) fail($sformatf("%0d wait states with the spread off", last_waits));
    expect_accepted("SSC_STEP 5000 ppm", SSC_STEP, 32'd123276, 32'hf_ffff);
    expect_accepted("spread on", CTRL, 32'h11, 32'h1f);
    if (last_waits != 14) fail($sformatf("%0d wait states for a checked write, not 14", last_waits));
    expect_rejected("N.F 20.000 with full spread", FREQ, nf(20, 0));
    expect_rejected("N.F 20.05 with full spread", FREQ, nf(20, 52429));
    expect_rejected("N.F 22.9 with a fixed depth", FREQ, nf(22, 943718));
    expect_accepted("N.F 24.000 with full spread", FREQ, nf(24, 0), 32'h1ff_ffff);
    expect_rejected("spread above 5000 ppm", SSC_STEP, 32'd130000);
    expect_accepted("N.F 26.000 with full spread", FREQ, nf(26, 0), 32'h1ff_ffff);
    expect_rejected("spread at 34 kHz", SSC_HALF, 32'd3676);
    expect_rejected("spread at 29 kHz", SSC_HALF, 32'd4310);
    expect_accepted("spread at 33 kHz", SSC_HALF, 32'd3788, 32'h1fff);
    expect_accepted("spread at 30 kHz", SSC_HALF, 32'd4166, 32'h1fff);

    // Spread off accepts any spread field, and turning it on is checked
    expect_accepted("spread off", CTRL, 32'h01, 32'h1f);
    expect_accepted("N.F 20.000", FREQ, nf(20, 0), 32'h1ff_ffff);
    expect_rejected("spread on at N.F 20.000", CTRL, 32'h11);
    expect_rejected("calibration mode 3", CTRL, 32'h0d);

    if (errors != 0) begin
      $display("tb_regs: %0d errors", errors);
      $fatal(1);
    end
    $display("tb_regs: PASS");
    $finish;
  end

endmodule
