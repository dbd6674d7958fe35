// ---------------------------------------------------------------------------
// mash.sv          Second-order MASH modulator and accumulated error
// ---------------------------------------------------------------------------

module mash #(
  parameter int          LATENCY    = 0,
  parameter logic [4:0]  RESET_N    = 5'd23,
  parameter logic [19:0] RESET_ACC1 = 20'd0,
  parameter logic [19:0] RESET_ACC2 = 20'd0
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic        [4:0]  n,
  input  logic        [19:0] f,
  input  logic               load,
  input  logic        [19:0] acc1_start,
  input  logic        [19:0] acc2_start,
  output logic        [3:0]  m,
  output logic signed [21:0] p,
  output logic signed [21:0] p_next
);

  // Accumulators
  logic        [19:0] acc1, acc2;
  logic               carry2;
  logic        [20:0] sum1, sum2;
  logic signed [2:0]  step_next;
  logic signed [21:0] error_next;
  logic signed [21:0] error;

  assign sum1 = {1'b0, acc1} + {1'b0, f};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[19:0]};

  assign step_next = $signed({2'b00, sum1[20]}) + $signed({2'b00, sum2[20]})
                   - $signed({2'b00, carry2});

  // The error in units of 2^-20 VCO periods is c2 - e1 of the new state.
  assign error_next = (sum2[20] ? 22'sd1048576 : 22'sd0) - $signed({2'b00, sum1[19:0]});

  // The start state can be loaded so that a short run begins with the
  // modulator in its running pattern. It takes the place of one update.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1   <= RESET_ACC1;
      acc2   <= RESET_ACC2;
      carry2 <= 1'b0;
      error  <= '0;
      m      <= 4'(RESET_N - 5'd16);
    end else if (load) begin
      acc1   <= acc1_start;
      acc2   <= acc2_start;
      carry2 <= 1'b0;
      error  <= '0;
      m      <= 4'(n - 5'd16);
    end else begin
      acc1   <= sum1[19:0];
      acc2   <= sum2[19:0];
      carry2 <= sum2[20];
      error  <= error_next;
      m      <= 4'(n + 5'(step_next) - 5'd16);
    end
  end

  // Error aligned to the cycle that the modulus governs
  // With LATENCY 1 the divider applies each modulus one cycle late, so the
  // error is held one more cycle to meet the window of the same edge.
  // p_next is the value p takes at the next edge.
  generate
    if (LATENCY == 0) begin : g_direct
      assign p      = error;
      assign p_next = load ? 22'sd0 : error_next;
    end else begin : g_delayed
      logic signed [21:0] error_delayed;

      always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) error_delayed <= '0;
        else        error_delayed <= error;
      end

      assign p      = error_delayed;
      assign p_next = error;
    end
  endgenerate

endmodule
