// ---------------------------------------------------------------------------
// tb_dac_word.sv   Word rounding, requantiser, cell rotation and chop timing
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_dac_word;

  localparam int PERIOD    = 4000;
  localparam int WIDTH     = 696;
  localparam int SMP_DELAY = 1392;
  localparam int P_DELAY   = 120;
  localparam int CELLS     = 31;
  localparam int RANDOM    = 3000;

  logic               clk = 1'b0;
  logic               smp = 1'b0;
  logic               rst_n;
  logic signed [21:0] p_next = '0;
  logic               requant = 1'b0;
  logic               invert_next = 1'b0;
  logic               demod_next = 1'b0;
  logic        [7:0]  gain_in = 8'd77;
  logic        [30:0] th;
  logic        [2:0]  bn;
  logic        [7:0]  gain;
  logic               word_positive, word_strong, chop, sample_strong, sample_invert;

  int errors = 0;

  dac_word dut (
    .clk           (clk),
    .smp           (smp),
    .rst_n         (rst_n),
    .p_next        (p_next),
    .requant       (requant),
    .invert_next   (invert_next),
    .demod_next    (demod_next),
    .gain_in       (gain_in),
    .th            (th),
    .bn            (bn),
    .gain          (gain),
    .word_positive (word_positive),
    .word_strong   (word_strong),
    .chop          (chop),
    .sample_strong (sample_strong),
    .sample_invert (sample_invert)
  );

  task automatic fail(input string message);
    errors++;
    if (errors <= 10) $display("FAIL %s", message);
  endtask

  // Reference word, written apart from the design's integer form
  function automatic int expected_word(input longint value);
    real level;
    level = 128.0 + $floor(real'(value) / 8192.0 + 0.5);
    if (level < 0.0)   return 0;
    if (level > 255.0) return 255;
    return int'(level);
  endfunction

  // Requantiser reference: error feedback through 3 z^-1 - 3 z^-2 + z^-3
  longint fed_back[3];

  function automatic int shaped_word(input longint value);
    longint level, error;
    value -= 3 * fed_back[0] - 3 * fed_back[1] + fed_back[2];
    level = longint'($floor(real'(value) / 8192.0 + 0.5));
    error = level * 8192 - value;
    fed_back[2] = fed_back[1];
    fed_back[1] = fed_back[0];
    fed_back[0] = error;
    if (level < -128) return 0;
    if (level > 127)  return 255;
    return int'(128 + level);
  endfunction

  function automatic int ones(input logic [30:0] bits);
    int count = 0;
    for (int i = 0; i < CELLS; i++) count += int'(bits[i]);
    return count;
  endfunction

  // Stimulus values
  longint values[$];
  int     pointer;
  int     usage[CELLS];
  logic signed [21:0] p_word;
  logic        [7:0]  gain_word;

  initial begin
    values = '{0, 4095, 4096, -4096, -4097, 61439, 61440, -61440, -61441, 8191, 8192, -8192, 1048576, 1048575, -1048575,
               1044479, 1044480, -1040383, -1040385, -1044480, 1, -1, 524288, -524288};
    for (int k = 0; k < RANDOM; k++)
      values.push_back(longint'($urandom_range(2097151, 0)) - 1048575);
    for (int k = 0; k < 40; k++) values.push_back(0);

    // Reset
    rst_n = 1'b1;
    #100 rst_n = 1'b0;
    #100;
    if ((^{th, bn, gain, word_positive, word_strong, chop, sample_strong, sample_invert}) === 1'bx)
      fail("unknown output in reset");
    if (th != 31'h0000_ffff || bn != 3'd0) fail($sformatf("reset word th %h bn %0d", th, bn));
    if (gain != 8'd128) fail("gain is not its reset code before the first smp");
    if (chop || sample_strong || sample_invert || word_positive || word_strong) fail("flags set in reset");
    #100 rst_n = 1'b1;
    #1000;

    pointer   = 16;
    p_word    = 0;
    gain_word = gain_in;
    foreach (usage[i]) usage[i] = 0;
    foreach (fed_back[i]) fed_back[i] = 0;

    // Every value with the requantiser off, then again with it on
    for (int k = 0; k < 2 * values.size(); k++) begin
      longint      value;
      logic [30:0] th_before;
      logic [2:0]  bn_before;
      logic [7:0]  gain_before;
      logic        chop_before;
      logic        invert_sent, demod_sent;
      int          word, rounded, cells;

      // The error of this cycle ahead of the divider edge, which registers
      // the word
      value   = values[k % values.size()];
      requant = k >= values.size();
      p_next  = 22'(value);
      #1;

      // Divider edge
      th_before   = th;
      bn_before   = bn;
      gain_before = gain;
      invert_sent = invert_next;
      demod_sent  = demod_next;
      clk = 1'b1;
      #1;
      if (th != th_before || bn != bn_before || gain != gain_before)
        fail($sformatf("DAC inputs changed at the divider edge, cycle %0d", k));
      // The chop is the trim's sign for the sample under the half's
      // inversion, and the strong flag follows the rounded word
      if (chop !== (demod_sent ^ invert_sent))
        fail($sformatf("chop %b for sign %b and invert %b", chop, demod_sent, invert_sent));
      if (sample_strong !== (expected_word(p_word) >= 136 || expected_word(p_word) <= 120))
        fail($sformatf("strong flag %b for p %0d", sample_strong, p_word));
      if (sample_invert !== invert_sent) fail("invert flag not registered at the divider edge");

      // New gain, then the next invert
      #(P_DELAY - 1);
      gain_in     = 8'($urandom_range(255, 0));
      invert_next = 1'($urandom_range(1, 0));
      demod_next  = 1'($urandom_range(1, 0));
      #(WIDTH - P_DELAY) clk = 1'b0;

      // Word register
      #(SMP_DELAY - WIDTH);
      if (k > 0 && gain != gain_word) fail($sformatf("gain followed its input before smp, cycle %0d", k));
      chop_before = chop;
      smp = 1'b1;
      #1;
      if (chop != chop_before) fail("chop changed at the smp edge");
      rounded = expected_word(value);
      word    = requant ? shaped_word(value) : rounded;
      cells   = word >> 3;
      if (word > rounded + 4 || word + 4 < rounded)
        fail($sformatf("p %0d: requantised word %0d, rounding gives %0d", value, word, rounded));
      if (bn != 3'(word & 7)) fail($sformatf("p %0d: bn %0d, word %0d", value, bn, word));
      if (ones(th) != cells) fail($sformatf("p %0d: %0d cells on, word %0d", value, ones(th), word));
      for (int i = 0; i < CELLS; i++) begin
        int offset;
        offset = (i - pointer + CELLS) % CELLS;
        if (th[i] != (offset < cells)) begin
          fail($sformatf("cycle %0d: cell %0d is %b with pointer %0d and %0d cells", k, i, th[i], pointer, cells));
          break;
        end
      end
      if (gain != gain_in) fail("gain code not retimed at smp");
      // Flags of the rounded word, whatever was sent
      if (word_positive !== (rounded > 128))
        fail($sformatf("positive flag %b for rounded word %0d", word_positive, rounded));
      if (word_strong !== (rounded >= 136 || rounded <= 120))
        fail($sformatf("strong flag %b for rounded word %0d", word_strong, rounded));
      for (int i = 0; i < CELLS; i++) usage[i] += int'(th[i]);
      pointer   = (pointer + cells) % CELLS;
      p_word    = p_next;
      gain_word = gain_in;

      #(WIDTH - 1) smp = 1'b0;
      #(PERIOD - SMP_DELAY - WIDTH - 1);
    end

    // Every cell used within one of the others
    begin
      int low, high;
      low  = usage[0];
      high = usage[0];
      foreach (usage[i]) begin
        if (usage[i] < low)  low  = usage[i];
        if (usage[i] > high) high = usage[i];
      end
      $display("cell usage over %0d words: %0d..%0d", 2 * values.size(), low, high);
      if (high - low > 1) fail("cell usage not averaged");
    end

    if (errors != 0) begin
      $display("tb_dac_word: %0d errors", errors);
      $fatal(1);
    end
    $display("tb_dac_word: PASS");
    $finish;
  end

endmodule
