// ---------------------------------------------------------------------------
// bausyn_logic.sv  Top of the synthesiser logic
// ---------------------------------------------------------------------------

module bausyn_logic #(
  // Register reset values, strapped by a bench or a product
  parameter logic        RESET_ENABLE        = 1'b1,
  parameter logic [4:0]  RESET_N             = 5'd23,
  parameter logic [19:0] RESET_F             = 20'd16384,   // 1/64
  parameter logic        RESET_BAND_OVERRIDE = 1'b0,
  parameter logic [3:0]  RESET_BAND          = 4'd8,
  parameter logic [1:0]  RESET_CAL_MODE      = 2'd0,        // run, freeze, override
  parameter logic [7:0]  RESET_GAIN          = 8'd128,
  parameter logic        RESET_SSC_ENABLE    = 1'b0,
  parameter logic        RESET_REQUANT       = 1'b1,
  parameter logic [19:0] RESET_SSC_STEP      = 20'd0,
  parameter logic [12:0] RESET_SSC_HALF      = 13'd4000,    // 31.25 kHz
  parameter logic [15:0] RESET_SETTLE        = 16'd6400,
  parameter logic [15:0] RESET_PRESET        = 16'd250,
  parameter logic [19:0] RESET_ACC1          = 20'd0,
  parameter logic [19:0] RESET_ACC2          = 20'd0,
  parameter int          LATENCY             = 0
) (
  input  logic        rst_n,
  input  logic        refclk,
  input  logic        win,
  input  logic        smp,
  input  logic        bit_in,

  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic [3:0]  m,
  output logic [30:0] th,
  output logic [2:0]  bn,
  output logic [7:0]  gain,
  output logic [3:0]  band,
  output logic        chop,
  output logic        pfd_en,
  output logic        preset,
  output logic        sensor_hold,
  output logic        lock,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        cal_idle,
  output logic        ready
);

  // ---------------------------------------------------------------------------
  // Resets
  // ---------------------------------------------------------------------------

  logic ref_rst_n, div_rst_n;

  reset_sync u_ref_reset (.clk(refclk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
  reset_sync u_div_reset (.clk(win),    .rst_n(rst_n), .rst_n_sync(div_rst_n));

  // ---------------------------------------------------------------------------
  // Register block
  // ---------------------------------------------------------------------------

  logic        enable, band_override, ssc_enable, requant;
  logic [1:0]  cal_mode;
  logic [4:0]  n;
  logic [19:0] f, ssc_step, acc1, acc2;
  logic [12:0] ssc_half;
  logic [3:0]  band_code, band_status;
  logic [7:0]  gain_code, gain_status;
  logic [15:0] settle_cycles, preset_cycles;
  logic [7:0]  flags_status;

  regs #(
    .RESET_ENABLE        (RESET_ENABLE),
    .RESET_BAND_OVERRIDE (RESET_BAND_OVERRIDE),
    .RESET_CAL_MODE      (RESET_CAL_MODE),
    .RESET_SSC_ENABLE    (RESET_SSC_ENABLE),
    .RESET_REQUANT       (RESET_REQUANT),
    .RESET_N             (RESET_N),
    .RESET_F             (RESET_F),
    .RESET_SSC_STEP      (RESET_SSC_STEP),
    .RESET_SSC_HALF      (RESET_SSC_HALF),
    .RESET_BAND          (RESET_BAND),
    .RESET_GAIN          (RESET_GAIN),
    .RESET_SETTLE        (RESET_SETTLE),
    .RESET_PRESET        (RESET_PRESET),
    .RESET_ACC1          (RESET_ACC1),
    .RESET_ACC2          (RESET_ACC2)
  ) u_regs (
    .pclk          (pclk),
    .presetn       (presetn),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .pready        (pready),
    .pslverr       (pslverr),
    .enable        (enable),
    .band_override (band_override),
    .cal_mode      (cal_mode),
    .ssc_enable    (ssc_enable),
    .requant       (requant),
    .n             (n),
    .f             (f),
    .ssc_step      (ssc_step),
    .ssc_half      (ssc_half),
    .band_code     (band_code),
    .gain_code     (gain_code),
    .settle_cycles (settle_cycles),
    .preset_cycles (preset_cycles),
    .acc1          (acc1),
    .acc2          (acc2),
    .lock          (flags_status[0]),
    .pfd_en        (flags_status[1]),
    .preset        (flags_status[2]),
    .sensor_hold   (flags_status[3]),
    .cal_done      (flags_status[4]),
    .cal_fail      (flags_status[5]),
    .cal_idle      (flags_status[6]),
    .ready         (flags_status[7]),
    .band          (band_status),
    .gain          (gain_status)
  );

  // ---------------------------------------------------------------------------
  // Crossings out of PCLK
  // ---------------------------------------------------------------------------

  // Load strobes that nothing needs carry the name unused, which lint skips.
  logic unused_ref_load, unused_div_load, unused_band_load, unused_gain_load;

  localparam int REF_WIDTH  = 38;
  localparam int DIV_WIDTH  = 70;
  localparam int MASH_WIDTH = 40;

  logic        ref_enable, ref_band_override;
  logic [3:0]  ref_band_code;
  logic [15:0] ref_settle, ref_preset;

  cdc_bundle #(
    .WIDTH (REF_WIDTH),
    .RESET ({RESET_ENABLE, RESET_BAND_OVERRIDE, RESET_BAND, RESET_SETTLE, RESET_PRESET})
  ) u_ref_config (
    .src_clk   (pclk),
    .src_rst_n (presetn),
    .src_data  ({enable, band_override, band_code, settle_cycles, preset_cycles}),
    .dst_clk   (refclk),
    .dst_rst_n (ref_rst_n),
    .dst_data  ({ref_enable, ref_band_override, ref_band_code, ref_settle, ref_preset}),
    .dst_load  (unused_ref_load)
  );

  logic [4:0]  div_n;
  logic [19:0] div_f, div_step;
  logic [1:0]  div_cal_mode;
  logic [7:0]  div_gain_code;
  logic        div_ssc_enable, div_requant;
  logic [12:0] div_half;

  cdc_bundle #(
    .WIDTH (DIV_WIDTH),
    .RESET ({RESET_N, RESET_F, RESET_CAL_MODE, RESET_GAIN, RESET_SSC_ENABLE, RESET_SSC_STEP,
             RESET_SSC_HALF, RESET_REQUANT})
  ) u_div_config (
    .src_clk   (pclk),
    .src_rst_n (presetn),
    .src_data  ({n, f, cal_mode, gain_code, ssc_enable, ssc_step, ssc_half, requant}),
    .dst_clk   (win),
    .dst_rst_n (div_rst_n),
    .dst_data  ({div_n, div_f, div_cal_mode, div_gain_code, div_ssc_enable, div_step, div_half,
                 div_requant}),
    .dst_load  (unused_div_load)
  );

  logic [19:0] div_acc1, div_acc2;
  logic        start_load, mash_load;

  cdc_bundle #(
    .WIDTH (MASH_WIDTH),
    .RESET ({RESET_ACC1, RESET_ACC2})
  ) u_mash_start (
    .src_clk   (pclk),
    .src_rst_n (presetn),
    .src_data  ({acc1, acc2}),
    .dst_clk   (win),
    .dst_rst_n (div_rst_n),
    .dst_data  ({div_acc1, div_acc2}),
    .dst_load  (start_load)
  );

  // MASH restart on a new N.F
  // The accumulators restart from their start state whenever N or F changes,
  // because the residue of an earlier fraction would otherwise keep the
  // second stage carrying at F = 0, and integer mode would never go idle.
  logic [24:0] div_nf_last;

  always_ff @(posedge win or negedge div_rst_n) begin
    if (!div_rst_n) div_nf_last <= {RESET_N, RESET_F};
    else            div_nf_last <= {div_n, div_f};
  end

  assign mash_load = start_load || {div_n, div_f} != div_nf_last;

  // ---------------------------------------------------------------------------
  // REFCLK domain
  // ---------------------------------------------------------------------------

  logic [9:0] div_edges;
  logic [3:0] search_band;
  logic       search_run, search_done, detect_run, loss, locked, close_loop, preset_run;

  div_count #(.WIDTH(10)) u_div_count (
    .win       (win),
    .div_rst_n (div_rst_n),
    .refclk    (refclk),
    .ref_rst_n (ref_rst_n),
    .count     (div_edges)
  );

  band_search u_band_search (
    .clk       (refclk),
    .rst_n     (ref_rst_n),
    .run       (search_run),
    .div_count (div_edges),
    .band      (search_band),
    .done      (search_done)
  );

  lock_detect u_lock_detect (
    .clk       (refclk),
    .rst_n     (ref_rst_n),
    .run       (detect_run),
    .div_count (div_edges),
    .lock      (lock),
    .loss      (loss)
  );

  sequencer u_sequencer (
    .clk           (refclk),
    .rst_n         (ref_rst_n),
    .enable        (ref_enable),
    .band_override (ref_band_override),
    .settle_cycles (ref_settle),
    .preset_cycles (ref_preset),
    .search_done   (search_done),
    .lock          (lock),
    .loss          (loss),
    .search_run    (search_run),
    .detect_run    (detect_run),
    .pfd_en        (close_loop),
    .preset        (preset_run),
    .sensor_hold   (sensor_hold),
    .locked        (locked)
  );

  // Detector enable and preset at the falling edge
  // The enable then rises half a period ahead of the REF edge it first
  // admits, after the previous cycle's DIV edge, so the first edge the
  // detector sees is REF and not a late DIV edge that would pump DN for
  // most of a cycle. The preset lets go at the same edge, since a window
  // between its release and the enable would sink the offset's and the
  // DAC's charge with no UP to match, some 40 mV on vctrl.
  always_ff @(negedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      pfd_en <= 1'b0;
      preset <= 1'b1;
    end else begin
      pfd_en <= close_loop;
      preset <= preset_run;
    end
  end

  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) band <= RESET_BAND_OVERRIDE ? RESET_BAND : 4'd8;
    else            band <= ref_band_override ? ref_band_code : search_band;
  end

  // Ready for the PHY
  // cal_done reaches REFCLK two edges late, so READY follows it by three
  // REF edges and LOCK by one, in both directions.
  logic ref_cal_done;

  sync_bit u_cal_done (
    .clk   (refclk),
    .rst_n (ref_rst_n),
    .d     (cal_done),
    .q     (ref_cal_done)
  );

  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) ready <= 1'b0;
    else            ready <= lock && ref_cal_done;
  end

  // ---------------------------------------------------------------------------
  // DIVCLK domain
  // ---------------------------------------------------------------------------

  logic               div_locked;
  logic [4:0]         spread_n;
  logic [19:0]        spread_f;
  logic signed [21:0] p_next, unused_p;
  logic [7:0]         trim_code;
  logic               invert_next, demod_next, word_positive, word_strong, sample_strong, sample_invert;

  sync_bit u_locked (
    .clk   (win),
    .rst_n (div_rst_n),
    .d     (locked),
    .q     (div_locked)
  );

  ssc #(
    .RESET_N (RESET_N),
    .RESET_F (RESET_F)
  ) u_ssc (
    .clk    (win),
    .rst_n  (div_rst_n),
    .enable (div_ssc_enable),
    .run    (div_locked),
    .n      (div_n),
    .f      (div_f),
    .step   (div_step),
    .half   (div_half),
    .n_out  (spread_n),
    .f_out  (spread_f)
  );

  mash #(
    .LATENCY    (LATENCY),
    .RESET_N    (RESET_N),
    .RESET_ACC1 (RESET_ACC1),
    .RESET_ACC2 (RESET_ACC2)
  ) u_mash (
    .clk        (win),
    .rst_n      (div_rst_n),
    .n          (spread_n),
    .f          (spread_f),
    .load       (mash_load),
    .acc1_start (div_acc1),
    .acc2_start (div_acc2),
    .m          (m),
    .p          (unused_p),
    .p_next     (p_next)
  );

  lms u_lms (
    .clk           (win),
    .rst_n         (div_rst_n),
    .run           (div_locked),
    .freeze        (div_cal_mode == 2'd1),
    .override_en   (div_cal_mode == 2'd2),
    .override_code (div_gain_code),
    .gain_preset   (div_gain_code),
    .bit_in        (bit_in),
    .word_positive (word_positive),
    .word_strong   (word_strong),
    .sample_strong (sample_strong),
    .sample_invert (sample_invert),
    .gain          (trim_code),
    .invert_next   (invert_next),
    .demod_next    (demod_next),
    .cal_idle      (cal_idle),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail)
  );

  dac_word #(
    .GAIN_RESET (RESET_GAIN)
  ) u_dac_word (
    .clk           (win),
    .smp           (smp),
    .rst_n         (div_rst_n),
    .p_next        (p_next),
    .requant       (div_requant),
    .invert_next   (invert_next),
    .demod_next    (demod_next),
    .gain_in       (trim_code),
    .th            (th),
    .bn            (bn),
    .gain          (gain),
    .word_positive (word_positive),
    .word_strong   (word_strong),
    .chop          (chop),
    .sample_strong (sample_strong),
    .sample_invert (sample_invert)
  );

  // ---------------------------------------------------------------------------
  // Status into PCLK
  // ---------------------------------------------------------------------------

  sync_bit #(
    .WIDTH (8),
    .RESET (8'b00001100)
  ) u_flags (
    .clk   (pclk),
    .rst_n (presetn),
    .d     ({ready, cal_idle, cal_fail, cal_done, sensor_hold, preset, pfd_en, lock}),
    .q     (flags_status)
  );

  cdc_bundle #(
    .WIDTH (4),
    .RESET (RESET_BAND_OVERRIDE ? RESET_BAND : 4'd8)
  ) u_band_status (
    .src_clk   (refclk),
    .src_rst_n (ref_rst_n),
    .src_data  (band),
    .dst_clk   (pclk),
    .dst_rst_n (presetn),
    .dst_data  (band_status),
    .dst_load  (unused_band_load)
  );

  cdc_bundle #(
    .WIDTH (8),
    .RESET (RESET_GAIN)
  ) u_gain_status (
    .src_clk   (win),
    .src_rst_n (div_rst_n),
    .src_data  (gain),
    .dst_clk   (pclk),
    .dst_rst_n (presetn),
    .dst_data  (gain_status),
    .dst_load  (unused_gain_load)
  );

endmodule
