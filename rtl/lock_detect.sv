// ---------------------------------------------------------------------------
// lock_detect.sv   Lock and loss from the DIV minus REF count
// ---------------------------------------------------------------------------

module lock_detect #(
  parameter int WIDTH = 10,
  // A loop 700 ppm off moves the count by two every 2858 cycles, and one
  // 0.32 % off every 625, so neither holds for 4096.
  parameter int HOLD  = 4096
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             run,
  input  logic [WIDTH-1:0] div_count,
  output logic             lock,
  output logic             loss
);

  localparam int TIMER = $clog2(HOLD + 1);

  // Running count, never cleared
  logic [WIDTH-1:0] ref_count;
  logic [WIDTH-1:0] difference;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ref_count <= '0;
    else        ref_count <= ref_count + 1'b1;
  end

  assign difference = div_count - ref_count;

  // Movement from the anchor
  // A REF edge that lands on a divider edge reads the count one low, so a
  // move of one is allowed and a move of two is a slip.
  logic [WIDTH-1:0] anchor;
  logic [WIDTH-1:0] moved;
  logic             slipped;
  logic [TIMER-1:0] held;

  assign moved   = difference - anchor;
  assign slipped = moved != '0 && moved != WIDTH'(1) && moved != '1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      anchor <= '0;
      held   <= '0;
      lock   <= 1'b0;
      loss   <= 1'b0;
    end else begin
      loss <= 1'b0;
      if (!run) begin
        anchor <= difference;
        held   <= '0;
        lock   <= 1'b0;
      end else if (slipped) begin
        anchor <= difference;
        held   <= '0;
        lock   <= 1'b0;
        loss   <= lock;
      end else if (held == TIMER'(HOLD - 1)) begin
        lock <= 1'b1;
      end else begin
        held <= held + 1'b1;
      end
    end
  end

endmodule
