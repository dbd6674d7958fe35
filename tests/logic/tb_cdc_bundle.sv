// ---------------------------------------------------------------------------
// tb_cdc_bundle.sv  Bundle crossing between unrelated clocks
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_cdc_bundle;

  localparam int WIDTH = 24;

  logic             src_clk = 1'b0;
  logic             dst_clk = 1'b0;
  logic             src_rst_n, dst_rst_n;
  logic [WIDTH-1:0] src_data = 24'h5a5a5a;
  logic [WIDTH-1:0] dst_data;
  logic             dst_load;

  int errors = 0;

  cdc_bundle #(
    .WIDTH (WIDTH),
    .RESET (24'h5a5a5a)
  ) dut (
    .src_clk   (src_clk),
    .src_rst_n (src_rst_n),
    .src_data  (src_data),
    .dst_clk   (dst_clk),
    .dst_rst_n (dst_rst_n),
    .dst_data  (dst_data),
    .dst_load  (dst_load)
  );

  task automatic fail(input string message);
    errors++;
    if (errors <= 10) $display("FAIL %s", message);
  endtask

  always #2000 src_clk = ~src_clk;
  always #1637 dst_clk = ~dst_clk;

  // Every value ever presented at the source, so that a torn bus shows
  logic [WIDTH-1:0] presented [$];

  function automatic logic was_presented(input logic [WIDTH-1:0] value);
    foreach (presented[i]) if (presented[i] == value) return 1'b1;
    return 1'b0;
  endfunction

  int loads = 0;

  always @(posedge dst_clk) begin
    if (dst_load) loads++;
    if (dst_rst_n && !was_presented(dst_data)) fail($sformatf("destination holds %h, never presented", dst_data));
  end

  task automatic present(input logic [WIDTH-1:0] value);
    @(negedge src_clk);
    src_data = value;
    presented.push_back(value);
  endtask

  initial begin
    presented.push_back(24'h5a5a5a);
    src_rst_n = 1'b1;
    dst_rst_n = 1'b1;
    #100 src_rst_n = 1'b0;
    dst_rst_n = 1'b0;
    #100;
    if ((^{dst_data, dst_load}) === 1'bx) fail("unknown output in reset");
    if (dst_data != 24'h5a5a5a) fail("reset value");
    #100 src_rst_n = 1'b1;
    dst_rst_n = 1'b1;

    // Slow changes each arrive with a load strobe
    for (int k = 0; k < 20; k++) begin
      present(24'($urandom));
      repeat (12) @(posedge src_clk);
      if (dst_data != src_data) fail($sformatf("change %0d not carried", k));
    end
    if (loads != 20) fail($sformatf("%0d load strobes for 20 changes", loads));

    // Fast changes: no torn value, and the last one arrives
    for (int k = 0; k < 200; k++) begin
      present(24'($urandom));
      repeat ($urandom_range(3, 0)) @(posedge src_clk);
    end
    repeat (12) @(posedge src_clk);
    if (dst_data != src_data) fail("last of a burst not carried");

    // A change while the destination is held in reset is taken after it
    dst_rst_n = 1'b0;
    present(24'h123456);
    repeat (12) @(posedge src_clk);
    if (dst_data != 24'h5a5a5a) fail("destination left its reset value in reset");
    loads = 0;
    dst_rst_n = 1'b1;
    repeat (12) @(posedge src_clk);
    if (dst_data != 24'h123456 || loads == 0) fail("change made during reset not taken after it");

    // The same after an even number of changes, which leaves the handshake
    // where it started
    dst_rst_n = 1'b0;
    present(24'h111111);
    repeat (12) @(posedge src_clk);
    present(24'h222222);
    repeat (12) @(posedge src_clk);
    dst_rst_n = 1'b1;
    repeat (12) @(posedge src_clk);
    if (dst_data != 24'h222222) fail("second change made during reset not taken after it");

    // A source reset brings the destination back to the reset value, after
    // an odd and after an even number of transfers
    presented.push_back(24'h5a5a5a);
    for (int k = 0; k < 2; k++) begin
      src_rst_n = 1'b0;
      #100 src_rst_n = 1'b1;
      src_data = 24'h5a5a5a;
      repeat (12) @(posedge src_clk);
      if (dst_data != 24'h5a5a5a) fail($sformatf("source reset %0d not carried", k));
      present(24'h654321);
      repeat (12) @(posedge src_clk);
      if (dst_data != 24'h654321) fail($sformatf("no transfer after source reset %0d", k));
      if (k == 0) begin
        present(24'h777777);
        repeat (12) @(posedge src_clk);
      end
    end

    if (errors != 0) begin
      $display("tb_cdc_bundle: %0d errors", errors);
      $fatal(1);
    end
    $display("tb_cdc_bundle: PASS");
    $finish;
  end

endmodule
