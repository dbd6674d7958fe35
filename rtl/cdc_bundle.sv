// ---------------------------------------------------------------------------
// cdc_bundle.sv    Toggle handshake for a quasi-static bundle
// ---------------------------------------------------------------------------

module cdc_bundle #(
  parameter int               WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] src_data,
  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_data,
  output logic             dst_load
);

  // ---------------------------------------------------------------------------
  // Source side
  // ---------------------------------------------------------------------------
  // The held copy changes only while no transfer is open, so the destination
  // always reads a settled bus. After its own reset the source sends the held
  // copy once, because the destination may hold an older setting. It first
  // waits for the acknowledge synchroniser to fill, since a stale acknowledge
  // read as zero would close that transfer before the destination saw it.

  logic [WIDTH-1:0] held;
  logic             request, acknowledge, acknowledge_sync, sent, idle;
  logic [1:0]       settle;

  sync_bit u_acknowledge (
    .clk   (src_clk),
    .rst_n (src_rst_n),
    .d     (acknowledge),
    .q     (acknowledge_sync)
  );

  assign idle = settle == 2'd3 && request == acknowledge_sync;

  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      held    <= RESET;
      request <= 1'b0;
      sent    <= 1'b0;
      settle  <= '0;
    end else begin
      if (settle != 2'd3) settle <= settle + 2'd1;
      if (idle && (src_data != held || !sent)) begin
        held    <= src_data;
        request <= ~request;
        sent    <= 1'b1;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Destination side
  // ---------------------------------------------------------------------------
  // After its own reset the destination takes the held copy once without a
  // handshake, because the source may have been written while the destination
  // was held in reset. A transfer in flight at that moment is taken again
  // when its request arrives.

  logic request_sync, primed;

  sync_bit u_request (
    .clk   (dst_clk),
    .rst_n (dst_rst_n),
    .d     (request),
    .q     (request_sync)
  );

  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      dst_data    <= RESET;
      dst_load    <= 1'b0;
      acknowledge <= 1'b0;
      primed      <= 1'b0;
    end else begin
      dst_load <= 1'b0;
      primed   <= 1'b1;
      if (request_sync != acknowledge) begin
        dst_data    <= held;
        dst_load    <= held != dst_data;
        acknowledge <= request_sync;
      end else if (!primed && held != dst_data) begin
        dst_data <= held;
        dst_load <= 1'b1;
      end
    end
  end

endmodule
