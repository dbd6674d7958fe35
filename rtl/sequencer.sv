// ---------------------------------------------------------------------------
// sequencer.sv     Start-up and relock sequence on REFCLK
// ---------------------------------------------------------------------------

module sequencer #(
  // Closing the loop on a band that cannot reach the target never locks, so
  // the search is run again after this many cycles without LOCK.
  parameter int ACQUIRE = 16384
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        band_override,
  input  logic [15:0] settle_cycles,
  input  logic [15:0] preset_cycles,
  input  logic        search_done,
  input  logic        lock,
  input  logic        loss,
  output logic        search_run,
  output logic        detect_run,
  output logic        pfd_en,
  output logic        preset,
  output logic        sensor_hold,
  output logic        locked
);

  typedef enum logic [2:0] {
    SETTLE,
    PRESET,
    SEARCH,
    CLOSE,
    LOCKED
  } state_t;

  localparam int TIMER = $clog2(ACQUIRE + 1) > 16 ? $clog2(ACQUIRE + 1) : 16;

  state_t           state, state_next;
  logic [TIMER-1:0] timer;
  logic             restart;

  // Next state
  // Every state but SEARCH and LOCKED ends on its timer, which counts up from
  // zero on entry, so a setting of zero still spends one cycle in the state.
  always_comb begin
    state_next = state;

    if (!enable) begin
      state_next = SETTLE;
    end else begin
      case (state)
        SETTLE:
          if (timer >= TIMER'(settle_cycles)) state_next = PRESET;

        PRESET:
          if (timer >= TIMER'(preset_cycles)) begin
            if (band_override) state_next = CLOSE;
            else               state_next = SEARCH;
          end

        SEARCH:
          if (search_done) state_next = CLOSE;

        CLOSE:
          if (lock)                                                state_next = LOCKED;
          else if (timer >= TIMER'(ACQUIRE - 1) && !band_override) state_next = PRESET;

        LOCKED:
          if (loss || !lock) begin
            if (band_override) state_next = CLOSE;
            else               state_next = PRESET;
          end

        default:
          state_next = SETTLE;
      endcase
    end
  end

  assign restart = state_next != state || !enable;

  // State and registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= SETTLE;
      timer       <= '0;
      search_run  <= 1'b0;
      detect_run  <= 1'b0;
      pfd_en      <= 1'b0;
      preset      <= 1'b1;
      sensor_hold <= 1'b1;
      locked      <= 1'b0;
    end else begin
      state       <= state_next;
      timer       <= restart ? '0 : (timer == '1 ? timer : timer + 1'b1);
      search_run  <= state_next == SEARCH;
      detect_run  <= state_next == CLOSE || state_next == LOCKED;
      pfd_en      <= state_next == CLOSE || state_next == LOCKED;
      preset      <= state_next == SETTLE || state_next == PRESET || state_next == SEARCH;
      sensor_hold <= state_next != LOCKED;
      locked      <= state_next == LOCKED;
    end
  end

endmodule
