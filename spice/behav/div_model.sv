// ---------------------------------------------------------------------------
// div_model.sv     Behavioural divider and timing taps for loop bring-up
// ---------------------------------------------------------------------------
//
//   Input list (din)          Output list (dout)
//   pos   bit   signal        pos   bit   signal
//   0     4     clk           0     2     div
//   1..4  3..0  m3..m0        1     1     win
//                             2     0     smp
//
// The modulus is taken four periods into the cycle, so the value the logic
// sets after E governs the cycle that began at E.

`timescale 1ps / 1ps

module div_model (
  input  logic [4:0] din,
  output logic [2:0] dout
);

  logic       clk;
  logic [3:0] m;
  logic [4:0] count, length, age;

  assign {clk, m} = din;

  // age counts down from 31 at E, so the taps stay quiet until the first E
  // of a model that starts with every register at zero.
  always_ff @(posedge clk) begin
    if (count == 5'd4) length <= 5'd16 + 5'(m);
    if (count > 5'd4 && count + 5'd1 == length) begin
      count <= 5'd0;
      age   <= 5'd31;
    end else begin
      count <= count + 5'd1;
      age   <= (age == 5'd0) ? 5'd0 : age - 5'd1;
    end
  end

  // Taps counted from E
  logic [4:0] since;
  assign since = 5'd31 - age;
  assign dout  = {since >= 5'd2 && since < 5'd10, since < 5'd4, since >= 5'd8 && since < 5'd12};

endmodule
