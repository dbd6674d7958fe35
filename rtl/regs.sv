// ---------------------------------------------------------------------------
// regs.sv          APB3 register block
// ---------------------------------------------------------------------------

module regs #(
  parameter logic        RESET_ENABLE        = 1'b1,
  parameter logic        RESET_BAND_OVERRIDE = 1'b0,
  parameter logic [1:0]  RESET_CAL_MODE      = 2'd0,
  parameter logic        RESET_SSC_ENABLE    = 1'b0,
  parameter logic        RESET_REQUANT       = 1'b1,
  parameter logic [4:0]  RESET_N             = 5'd23,
  parameter logic [19:0] RESET_F             = 20'd16384,
  parameter logic [19:0] RESET_SSC_STEP      = 20'd0,
  parameter logic [12:0] RESET_SSC_HALF      = 13'd4000,
  parameter logic [3:0]  RESET_BAND          = 4'd8,
  parameter logic [7:0]  RESET_GAIN          = 8'd128,
  parameter logic [15:0] RESET_SETTLE        = 16'd6400,
  parameter logic [15:0] RESET_PRESET        = 16'd250,
  parameter logic [19:0] RESET_ACC1          = 20'd0,
  parameter logic [19:0] RESET_ACC2          = 20'd0
) (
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

  output logic        enable,
  output logic        band_override,
  output logic [1:0]  cal_mode,
  output logic        ssc_enable,
  output logic        requant,
  output logic [4:0]  n,
  output logic [19:0] f,
  output logic [19:0] ssc_step,
  output logic [12:0] ssc_half,
  output logic [3:0]  band_code,
  output logic [7:0]  gain_code,
  output logic [15:0] settle_cycles,
  output logic [15:0] preset_cycles,
  output logic [19:0] acc1,
  output logic [19:0] acc2,

  input  logic        lock,
  input  logic        pfd_en,
  input  logic        preset,
  input  logic        sensor_hold,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        cal_idle,
  input  logic        ready,
  input  logic [3:0]  band,
  input  logic [7:0]  gain
);

  // ---------------------------------------------------------------------------
  // Register map
  // ---------------------------------------------------------------------------

  localparam logic [7:0] CTRL     = 8'h00;
  localparam logic [7:0] FREQ     = 8'h04;
  localparam logic [7:0] SSC_STEP = 8'h08;
  localparam logic [7:0] SSC_HALF = 8'h0C;
  localparam logic [7:0] BAND     = 8'h10;
  localparam logic [7:0] GAIN     = 8'h14;
  localparam logic [7:0] TIMERS   = 8'h18;
  localparam logic [7:0] ACC1     = 8'h1C;
  localparam logic [7:0] ACC2     = 8'h20;
  localparam logic [7:0] STATUS   = 8'h24;

  // Limits of the setting
  localparam logic [24:0] NF_LOW    = 25'd20 << 20;
  localparam logic [24:0] NF_HIGH   = 25'd26 << 20;
  localparam logic [12:0] HALF_LOW  = 13'd3788;   // 33 kHz at 250 MHz
  localparam logic [12:0] HALF_HIGH = 13'd4166;   // 30 kHz at 250 MHz

  logic mapped, error;

  assign mapped = paddr[1:0] == 2'd0 && paddr <= STATUS;

  // ---------------------------------------------------------------------------
  // Candidate setting
  // ---------------------------------------------------------------------------
  // A write is checked as the setting it would leave, so N.F and spread are
  // judged together whichever register is written.

  logic        next_ssc_enable;
  logic [1:0]  next_cal_mode;
  logic [24:0] next_nf;
  logic [19:0] next_step;
  logic [12:0] next_half;

  assign next_cal_mode   = paddr == CTRL     ? pwdata[3:2]  : cal_mode;
  assign next_ssc_enable = paddr == CTRL     ? pwdata[4]    : ssc_enable;
  assign next_nf         = paddr == FREQ     ? pwdata[24:0] : {n, f};
  assign next_step       = paddr == SSC_STEP ? pwdata[19:0] : ssc_step;
  assign next_half       = paddr == SSC_HALF ? pwdata[12:0] : ssc_half;

  // Deepest spread in units of 2^-32 and 2^-20
  // A write that leaves the spread on waits while step x half is formed by
  // shift and add, one bit of half a PCLK cycle, since a multiplier of 20 by
  // 13 bits was a third of the logic. APB holds the candidate steady through
  // the wait states.
  logic        access, check_needed, check_busy, check_done;
  logic [3:0]  check_bit;
  logic [32:0] depth;
  logic [20:0] depth_nf;
  logic [40:0] depth_share;
  logic [36:0] nf_scaled;
  logic        spread_ok, valid;

  assign access       = psel && penable;
  assign check_needed = access && pwrite && mapped && next_ssc_enable;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      check_busy <= 1'b0;
      check_done <= 1'b0;
      check_bit  <= '0;
      depth      <= '0;
    end else if (!check_needed) begin
      check_busy <= 1'b0;
      check_done <= 1'b0;
    end else if (!check_busy && !check_done) begin
      check_busy <= 1'b1;
      check_bit  <= 4'd12;
      depth      <= '0;
    end else if (check_busy) begin
      depth <= {depth[31:0], 1'b0} + (next_half[check_bit] ? 33'(next_step) : 33'd0);
      if (check_bit == 4'd0) begin
        check_busy <= 1'b0;
        check_done <= 1'b1;
      end else begin
        check_bit <= check_bit - 4'd1;
      end
    end
  end

  // 200 parts of the deepest spread against N.F is 5000 ppm
  assign depth_nf    = 21'(depth >> 12);
  assign depth_share = (41'(depth) << 7) + (41'(depth) << 6) + (41'(depth) << 3);
  assign nf_scaled   = {next_nf, 12'd0};

  assign spread_ok = !next_ssc_enable
                  || (next_half >= HALF_LOW && next_half <= HALF_HIGH
                      && next_nf - 25'(depth_nf) >= NF_LOW
                      && depth_share <= 41'(nf_scaled));

  assign valid = next_cal_mode != 2'd3 && next_nf >= NF_LOW && next_nf <= NF_HIGH && spread_ok;

  // ---------------------------------------------------------------------------
  // Write
  // ---------------------------------------------------------------------------

  logic write, reject;

  assign pready = !check_needed || check_done;
  assign write  = access && pwrite && pready;
  assign reject = write && mapped && !valid;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      enable        <= RESET_ENABLE;
      band_override <= RESET_BAND_OVERRIDE;
      cal_mode      <= RESET_CAL_MODE;
      ssc_enable    <= RESET_SSC_ENABLE;
      requant       <= RESET_REQUANT;
      n             <= RESET_N;
      f             <= RESET_F;
      ssc_step      <= RESET_SSC_STEP;
      ssc_half      <= RESET_SSC_HALF;
      band_code     <= RESET_BAND;
      gain_code     <= RESET_GAIN;
      settle_cycles <= RESET_SETTLE;
      preset_cycles <= RESET_PRESET;
      acc1          <= RESET_ACC1;
      acc2          <= RESET_ACC2;
      error         <= 1'b0;
    end else if (reject) begin
      error <= 1'b1;
    end else if (write) begin
      case (paddr)
        CTRL: begin
          enable        <= pwdata[0];
          band_override <= pwdata[1];
          cal_mode      <= pwdata[3:2];
          ssc_enable    <= pwdata[4];
          requant       <= pwdata[5];
        end
        FREQ:     {n, f}                         <= pwdata[24:0];
        SSC_STEP: ssc_step                       <= pwdata[19:0];
        SSC_HALF: ssc_half                       <= pwdata[12:0];
        BAND:     band_code                      <= pwdata[3:0];
        GAIN:     gain_code                      <= pwdata[7:0];
        TIMERS:   {preset_cycles, settle_cycles} <= pwdata;
        ACC1:     acc1                           <= pwdata[19:0];
        ACC2:     acc2                           <= pwdata[19:0];
        STATUS:   if (pwdata[7]) error <= 1'b0;
        default: ;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Read and response
  // ---------------------------------------------------------------------------

  always_comb begin
    case (paddr)
      CTRL:     prdata = {26'd0, requant, ssc_enable, cal_mode, band_override, enable};
      FREQ:     prdata = {7'd0, n, f};
      SSC_STEP: prdata = {12'd0, ssc_step};
      SSC_HALF: prdata = {19'd0, ssc_half};
      BAND:     prdata = {28'd0, band_code};
      GAIN:     prdata = {24'd0, gain_code};
      TIMERS:   prdata = {preset_cycles, settle_cycles};
      ACC1:     prdata = {12'd0, acc1};
      ACC2:     prdata = {12'd0, acc2};
      STATUS:   prdata = {8'd0, gain, 3'd0, ready, band, error, cal_idle, cal_fail, cal_done,
                          sensor_hold, preset, pfd_en, lock};
      default:  prdata = '0;
    endcase
  end

  assign pslverr = access && pready && (!mapped || reject);

endmodule
