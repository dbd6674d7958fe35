// ---------------------------------------------------------------------------
// tb_reset.sv      Unknown outputs of the logic after reset
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_reset;

  localparam int OUTPUTS = 32 + 2 + 4 + 31 + 3 + 8 + 4 + 9;

  logic        rst_n = 1'b1;
  logic        presetn = 1'b1;
  logic        refclk = 1'b0;
  logic        win = 1'b0;
  logic        smp = 1'b0;
  logic        bit_in = 1'b0;
  logic        pclk = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = 8'h24;
  logic [31:0] pwdata = '0;

  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [3:0]  m, band;
  logic [30:0] th;
  logic [2:0]  bn;
  logic [7:0]  gain;
  logic        chop, pfd_en, preset, sensor_hold, lock, cal_done, cal_fail, cal_idle, ready;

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

  // Clocks run from time zero: REF, the divider taps a little slower, and
  // an APB clock unrelated to both
  always #2000 refclk = ~refclk;
  always #3100 pclk = ~pclk;
  initial begin
    #700;
    forever begin
      win = 1'b1;
      #696 win = 1'b0;
      #696 smp = 1'b1;
      #696 smp = 1'b0;
      #(4013 - 3 * 696);
    end
  end
  always @(posedge smp) bit_in <= #500 $urandom_range(1, 0);

  // Output bits, unknown at any sample since reset was asserted
  logic [OUTPUTS-1:0] outputs, unknown = '0;

  assign outputs = {prdata, pready, pslverr, m, th, bn, gain, band, chop, pfd_en, preset, sensor_hold, lock,
                    cal_done, cal_fail, cal_idle, ready};

  // Bit by bit, because $isunknown gave wrong answers on concatenations in
  // Icarus 13
  task automatic sample();
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  int count;

  initial begin
    // Reset falls with every clock running and every flop unknown
    #9100 rst_n = 1'b0;
    presetn = 1'b0;
    #1;
    sample();
    repeat (5) begin
      #4000;
      sample();
    end

    #1500 rst_n = 1'b1;
    presetn = 1'b1;
    repeat (400) begin
      #1000;
      sample();
    end

    count = 0;
    for (int i = 0; i < OUTPUTS; i++) count += int'(unknown[i]);
    $display("reset_unknowns = %0d", count);
    if (count != 0) begin
      $display("unknown output bits: %b", unknown);
      $display("tb_reset: %0d errors", count);
      $fatal(1);
    end
    $display("tb_reset: PASS");
    $finish;
  end

endmodule
