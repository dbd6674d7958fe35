// ---------------------------------------------------------------------------
// loop_logic_div.sv    Loop logic with the behavioural divider, bring-up
// ---------------------------------------------------------------------------
//
// ngspice 45 crashed with two d_cosim instances in one deck whenever one of
// them was the loop logic, so for bring-up the behavioural divider shares
// the logic's library and takes its modulus inside it.
//
//   Input list (din)                    Output list (dout)
//   pos     bit     signal              pos      bit       signal
//   0       14      clk (ring)          0..50    53..3     as loop_logic
//   1       13      bit                 51       2         div
//   2       12      rst_n               52       1         win
//   3..6    11..8   band_preset3..0     53       0         smp
//   7..14   7..0    gain_preset7..0

`timescale 1ps / 1ps

module loop_logic_div (
  input  logic [14:0] din,
  output logic [53:0] dout
);

  logic        clk, bit_in, rst_n, div, win, smp;
  logic [11:0] presets;
  logic [50:0] logic_out;

  assign {clk, bit_in, rst_n, presets} = din;

  div_model u_div (
    .din  ({clk, logic_out[50:47]}),
    .dout ({div, win, smp})
  );

  loop_logic u_logic (
    .din  ({win, smp, bit_in, rst_n, presets}),
    .dout (logic_out)
  );

  assign dout = {logic_out, div, win, smp};

endmodule
