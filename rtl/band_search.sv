// ---------------------------------------------------------------------------
// band_search.sv   Ring band search against the reference
// ---------------------------------------------------------------------------

module band_search #(
  parameter int WIDTH  = 10,
  parameter int SETTLE = 8,
  parameter int COUNT  = 128
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             run,
  input  logic [WIDTH-1:0] div_count,
  output logic [3:0]       band,
  output logic             done
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLING,
    COUNTING,
    FINISHED
  } state_t;

  // Trials 0 to 3 set one band bit each from the top, trial 4 measures the
  // result and trial 5 its neighbour on the side of the target.
  localparam logic [2:0] FINAL     = 3'd4;

  state_t           state;
  logic [2:0]       trial;
  logic [7:0]       timer;
  logic [WIDTH-1:0] start_count;
  logic [3:0]       result;
  logic [WIDTH-1:0] result_count;

  // Divider edges over COUNT reference cycles
  // The crossing delay is the same at both ends, so it cancels.
  logic [WIDTH-1:0] measured;
  logic             slow;
  logic [WIDTH-1:0] error_result, error_neighbour;

  assign measured = div_count - start_count;
  assign slow     = measured <= WIDTH'(COUNT);

  function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] value);
    return value >= WIDTH'(COUNT) ? value - WIDTH'(COUNT) : WIDTH'(COUNT) - value;
  endfunction

  assign error_result    = distance(result_count);

  // Keep the trial bit while the ring is at or below the target
  logic [3:0] kept;

  assign kept = slow ? band : band & ~(4'd8 >> trial);
  assign error_neighbour = distance(measured);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      trial        <= '0;
      timer        <= '0;
      start_count  <= '0;
      result       <= 4'd8;
      result_count <= '0;
      band         <= 4'd8;
      done         <= 1'b0;
    end else if (!run) begin
      state <= IDLE;
      done  <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state  <= SETTLING;
          trial  <= '0;
          timer  <= 8'(SETTLE - 1);
          result <= 4'd0;
          band   <= 4'd8;
        end

        SETTLING: begin
          if (timer == 8'd0) begin
            state       <= COUNTING;
            timer       <= 8'(COUNT - 1);
            start_count <= div_count;
          end else begin
            timer <= timer - 8'd1;
          end
        end

        COUNTING: begin
          if (timer != 8'd0) begin
            timer <= timer - 8'd1;
          end else begin
            state <= SETTLING;
            timer <= 8'(SETTLE - 1);
            trial <= trial + 3'd1;

            if (trial < FINAL) begin
              if (trial == 3'd3) begin
                result <= kept;
                band   <= kept;
              end else begin
                band <= kept | (4'd4 >> trial);
              end
            end else if (trial == FINAL) begin
              result_count <= measured;
              if (measured < WIDTH'(COUNT) && band != 4'd15) begin
                band <= band + 4'd1;
              end else if (measured > WIDTH'(COUNT) && band != 4'd0) begin
                band <= band - 4'd1;
              end else begin
                state <= FINISHED;
                done  <= 1'b1;
              end
            end else begin
              if (error_neighbour >= error_result) band <= result;
              state <= FINISHED;
              done  <= 1'b1;
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
