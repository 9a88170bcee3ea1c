// ============================================================================
// belq_registers.sv           Register block behind the write port
// ============================================================================
module belq_registers #(
  parameter logic [7:0] CONTROL_RESET = 8'h1F,
  parameter logic [3:0] MODULUS_RESET = 4'd8,
  parameter logic [3:0] BAND_RESET    = 4'd8,
  parameter logic [5:0] WEIGHT_RESET  = 6'd8,
  parameter logic       TRACK_RESET   = 1'b1
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  // control
  output logic       enable,
  output logic       auto_sequence,
  output logic       dither_enable,
  output logic       lms_enable,
  output logic       relock,
  output logic       control_write,
  output logic [3:0] modulus,
  output logic       modulus_change,
  output logic [3:0] band,
  output logic       band_override,
  output logic       pcode_write,
  output logic [4:0] pcode_value,
  output logic       pcode_override,
  output logic [5:0] weight,
  output logic       clear_loss,
  output logic       clear_failure,
  output logic       track_enable,
  output logic       clear_limit,

  // search result
  input  logic       band_load,
  input  logic [3:0] band_next,

  // status
  input  logic [4:0] pcode,
  input  logic       lock,
  input  logic       loss_of_lock,
  input  logic       cal_failed,
  input  logic       search_done,
  input  logic [3:0] step,

  // tracking
  input  logic [11:0] track_count,
  input  logic        track_limit
);

  // register map
  localparam logic [3:0] ADDRESS_CONTROL     = 4'd0;
  localparam logic [3:0] ADDRESS_MODULUS     = 4'd1;
  localparam logic [3:0] ADDRESS_BAND        = 4'd2;
  localparam logic [3:0] ADDRESS_PCODE       = 4'd3;
  localparam logic [3:0] ADDRESS_TARGET      = 4'd4;
  localparam logic [3:0] ADDRESS_STATUS      = 4'd5;
  localparam logic [3:0] ADDRESS_STEP        = 4'd6;
  localparam logic [3:0] ADDRESS_TRACK       = 4'd7;
  localparam logic [3:0] ADDRESS_TRACK_COUNT = 4'd8;

  // STATUS bits cleared by writing 1
  localparam int STATUS_LOSS       = 1;
  localparam int STATUS_CAL_FAILED = 2;
  localparam int STATUS_ERROR      = 4;
  localparam int STATUS_LIMIT      = 5;

  logic       write_control;
  logic       write_modulus;
  logic       write_band;
  logic       write_pcode;
  logic       write_target;
  logic       write_status;
  logic       write_track;
  logic       load_band;
  logic       load_pcode;
  logic       modulus_legal;
  logic       error;
  logic [7:0] track_read;
  logic [7:0] track_count_read;

  assign write_control = reg_we && reg_addr == ADDRESS_CONTROL;
  assign write_modulus = reg_we && reg_addr == ADDRESS_MODULUS;
  assign write_band    = reg_we && reg_addr == ADDRESS_BAND;
  assign write_pcode   = reg_we && reg_addr == ADDRESS_PCODE;
  assign write_target  = reg_we && reg_addr == ADDRESS_TARGET;
  assign write_status  = reg_we && reg_addr == ADDRESS_STATUS;
  assign write_track   = reg_we && reg_addr == ADDRESS_TRACK;

  // M from 4 to 8, anything else is refused whole
  assign modulus_legal = reg_wdata >= 8'd4 && reg_wdata <= 8'd8;

  // CTRL
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      enable        <= CONTROL_RESET[0];
      auto_sequence <= CONTROL_RESET[1];
      dither_enable <= CONTROL_RESET[2];
      lms_enable    <= CONTROL_RESET[3];
      relock        <= CONTROL_RESET[4];
    end else if (write_control) begin
      enable        <= reg_wdata[0];
      auto_sequence <= reg_wdata[1];
      dither_enable <= reg_wdata[2];
      lms_enable    <= reg_wdata[3];
      relock        <= reg_wdata[4];
    end

  // MODULUS and the error bit
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      modulus <= MODULUS_RESET;
      error   <= 1'b0;
    end else if (write_modulus) begin
      if (modulus_legal) modulus <= reg_wdata[3:0];
      else               error   <= 1'b1;
    end else if (write_status && reg_wdata[STATUS_ERROR]) begin
      error <= 1'b0;
    end

  assign modulus_change = write_modulus && modulus_legal && reg_wdata[3:0] != modulus;

  // A BAND or PCODE write loads its value only with the override bit set.
  // With the bit clear it hands the choice back to the logic and must not
  // disturb a locked loop, so it changes the override bit alone.
  assign load_band  = write_band && reg_wdata[7];
  assign load_pcode = write_pcode && reg_wdata[7];

  // BAND, which the band search also loads unless overridden
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      band          <= BAND_RESET;
      band_override <= 1'b0;
    end else if (write_band) begin
      if (load_band) band <= reg_wdata[3:0];
      band_override <= reg_wdata[7];
    end else if (band_load && !band_override) begin
      band <= band_next;
    end

  // PCODE override; the code itself lives in the LMS, which also writes it
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)         pcode_override <= 1'b0;
    else if (write_pcode) pcode_override <= reg_wdata[7];

  // TARGET
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)          weight <= WEIGHT_RESET;
    else if (write_target) weight <= reg_wdata[5:0];

  // TRACK, whose count and flag are read only, so no write moves vt
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)         track_enable <= TRACK_RESET;
    else if (write_track) track_enable <= reg_wdata[0];

  // strobes
  assign control_write = write_control;
  assign pcode_write   = load_pcode;
  assign pcode_value   = reg_wdata[4:0];
  assign clear_loss    = write_status && reg_wdata[STATUS_LOSS];
  assign clear_failure = write_status && reg_wdata[STATUS_CAL_FAILED];
  assign clear_limit   = write_status && reg_wdata[STATUS_LIMIT];

  // read-back, combinational from reg_addr
  assign track_read       = {track_count[11:8], 2'b00, track_limit, track_enable};
  assign track_count_read = track_count[7:0];

  always_comb
    case (reg_addr)
      ADDRESS_CONTROL:     reg_rdata = {3'b000, relock, lms_enable, dither_enable, auto_sequence, enable};
      ADDRESS_MODULUS:     reg_rdata = {4'b0000, modulus};
      ADDRESS_BAND:        reg_rdata = {band_override, 3'b000, band};
      ADDRESS_PCODE:       reg_rdata = {pcode_override, 2'b00, pcode};
      ADDRESS_TARGET:      reg_rdata = {2'b00, weight};
      ADDRESS_STATUS:      reg_rdata = {2'b00, track_limit, error, search_done, cal_failed, loss_of_lock, lock};
      ADDRESS_STEP:        reg_rdata = {4'b0000, step};
      ADDRESS_TRACK:       reg_rdata = track_read;
      ADDRESS_TRACK_COUNT: reg_rdata = track_count_read;
      default:             reg_rdata = 8'h00;
    endcase

endmodule
