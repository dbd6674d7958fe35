// ---------------------------------------------------------------------------
// div_count.sv     Divider edge count carried into REFCLK
// ---------------------------------------------------------------------------

module div_count #(
  parameter int WIDTH = 10
) (
  input  logic             win,
  input  logic             div_rst_n,
  input  logic             refclk,
  input  logic             ref_rst_n,
  output logic [WIDTH-1:0] count
);

  // Gray counter at E[k]
  logic [WIDTH-1:0] binary, gray, gray_sync;

  always_ff @(posedge win or negedge div_rst_n) begin
    if (!div_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 1'b1;
      gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end
  end

  // Crossing and conversion
  // Only one bit of the code moves at a divider edge, so a REF edge that
  // lands on it reads the old or the new count and nothing else.
  sync_bit #(.WIDTH(WIDTH)) u_gray (
    .clk   (refclk),
    .rst_n (ref_rst_n),
    .d     (gray),
    .q     (gray_sync)
  );

  function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] code);
    logic [WIDTH-1:0] value;
    value[WIDTH-1] = code[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) value[i] = value[i+1] ^ code[i];
    return value;
  endfunction

  assign count = to_binary(gray_sync);

endmodule
