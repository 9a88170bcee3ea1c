// ============================================================================
// belq_registers.sv           Preset registers behind the write port
// ============================================================================
module belq_registers #(
  parameter logic [7:0] CONTROL_RESET = 8'd0,
  parameter logic [3:0] MODULUS_RESET = 4'd8,
  parameter logic [3:0] BAND_RESET    = 4'd8,
  parameter logic [5:0] WEIGHT_RESET  = 6'd21
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic       enable,
  output logic       dither_enable,
  output logic       lms_enable,
  output logic       control_write,
  output logic [3:0] modulus,
  output logic [3:0] band,
  output logic       pcode_write,
  output logic [4:0] pcode_value,
  output logic [5:0] weight
);

  // register map
  localparam logic [2:0] ADDRESS_CONTROL = 3'd0;
  localparam logic [2:0] ADDRESS_MODULUS = 3'd1;
  localparam logic [2:0] ADDRESS_BAND    = 3'd2;
  localparam logic [2:0] ADDRESS_PCODE   = 3'd3;
  localparam logic [2:0] ADDRESS_TARGET  = 3'd4;

  // CTRL bits 1 (auto sequence) and 4 (relock) belong to the sequencer and
  // are not held yet.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      enable        <= CONTROL_RESET[0];
      dither_enable <= CONTROL_RESET[2];
      lms_enable    <= CONTROL_RESET[3];
      modulus       <= MODULUS_RESET;
      band          <= BAND_RESET;
      weight        <= WEIGHT_RESET;
    end else if (reg_we) begin
      case (reg_addr)
        ADDRESS_CONTROL: begin
          enable        <= reg_wdata[0];
          dither_enable <= reg_wdata[2];
          lms_enable    <= reg_wdata[3];
        end
        ADDRESS_MODULUS: modulus <= reg_wdata[3:0];
        ADDRESS_BAND:    band    <= reg_wdata[3:0];
        ADDRESS_TARGET:  weight  <= reg_wdata[5:0];
        default: ;
      endcase
    end

  // the code itself lives in the LMS, which also writes it
  assign control_write = reg_we && reg_addr == ADDRESS_CONTROL;
  assign pcode_write   = reg_we && reg_addr == ADDRESS_PCODE;
  assign pcode_value   = reg_wdata[4:0];

endmodule
