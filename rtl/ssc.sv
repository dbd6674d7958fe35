// ---------------------------------------------------------------------------
// ssc.sv           Triangular down-spread of N.F
// ---------------------------------------------------------------------------

module ssc #(
  parameter logic [4:0]  RESET_N = 5'd23,
  parameter logic [19:0] RESET_F = 20'd16384
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [4:0]  n,
  input  logic [19:0] f,
  input  logic [19:0] step,
  input  logic [12:0] half,
  output logic [4:0]  n_out,
  output logic [19:0] f_out
);

  // The offset is held in units of 2^-32 and rises by step for half cycles,
  // then falls for as many, so its peak is step x half.
  logic [31:0] offset;
  logic [12:0] phase;
  logic        falling;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      offset  <= '0;
      phase   <= '0;
      falling <= 1'b0;
    end else if (!run) begin
      offset  <= '0;
      phase   <= '0;
      falling <= 1'b0;
    end else begin
      offset <= falling ? offset - 32'(step) : offset + 32'(step);
      if (phase + 13'd1 >= half) begin
        phase   <= '0;
        falling <= ~falling;
      end else begin
        phase <= phase + 13'd1;
      end
    end
  end

  // Spread N.F
  // The register block keeps N.F - peak at 20 or more, so no borrow leaves
  // the 25-bit range.
  logic [24:0] spread;

  assign spread = {n, f} - 25'(offset >> 12);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_out <= RESET_N;
      f_out <= RESET_F;
    end else begin
      {n_out, f_out} <= spread;
    end
  end

endmodule
