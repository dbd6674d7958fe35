// ---------------------------------------------------------------------------
// ssc.sv           Triangular down-spread of N.F
// ---------------------------------------------------------------------------

module ssc #(
  parameter logic [4:0]  RESET_N = 5'd23,
  parameter logic [19:0] RESET_F = 20'd16384
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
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
  //
  // While the triangle is not running the same register forms
  // step x floor(half/2), the triangle's mean, by shift and add over
  // half[12:1], one bit a cycle, and the output holds the last whole pass.
  // Band search then counts at the middle of the spread. The triangle starts
  // at the end of the first pass after run rises, from the middle and
  // rising, so N.F does not step at lock.
  logic [31:0] offset, base, addend;
  logic [12:0] phase;
  logic        falling, running;
  logic [3:0]  product_bit;
  logic        pass_start, pass_end;

  assign pass_start = product_bit == 4'd12;
  assign pass_end   = product_bit == 4'd1;

  // One adder for both
  always_comb begin
    if (running) begin
      base   = offset;
      addend = falling ? -32'(step) : 32'(step);
    end else begin
      base   = pass_start ? 32'd0 : offset << 1;
      addend = half[product_bit] ? 32'(step) : 32'd0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      offset      <= '0;
      phase       <= '0;
      falling     <= 1'b0;
      running     <= 1'b0;
      product_bit <= 4'd12;
    end else if (!enable) begin
      offset      <= '0;
      phase       <= '0;
      falling     <= 1'b0;
      running     <= 1'b0;
      product_bit <= 4'd12;
    end else if (running && !run) begin
      running     <= 1'b0;
      product_bit <= 4'd12;
    end else if (running) begin
      offset <= base + addend;
      if (phase + 13'd1 >= half) begin
        phase   <= '0;
        falling <= ~falling;
      end else begin
        phase <= phase + 13'd1;
      end
    end else begin
      offset      <= base + addend;
      product_bit <= pass_end ? 4'd12 : product_bit - 4'd1;
      if (pass_end && run) begin
        running <= 1'b1;
        phase   <= {1'b0, half[12:1]};
        falling <= 1'b0;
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
    end else if (!enable || running || pass_start) begin
      {n_out, f_out} <= spread;
    end
  end

endmodule
