// ============================================================================
// belq_cosim.sv               Single-vector wrapper for d_cosim
// ============================================================================
module belq_cosim #(
  parameter logic [7:0] CONTROL_RESET = 8'd0,
  parameter logic [3:0] MODULUS_RESET = 4'd8,
  parameter logic [3:0] BAND_RESET    = 4'd8,
  parameter logic [5:0] WEIGHT_RESET  = 6'd21
) (
  input  logic [15:0] din,
  output logic [15:0] dout
);

  belq_logic #(
    .CONTROL_RESET (CONTROL_RESET),
    .MODULUS_RESET (MODULUS_RESET),
    .BAND_RESET    (BAND_RESET),
    .WEIGHT_RESET  (WEIGHT_RESET)
  ) u_logic (
    .ref_clk    (din[15]),
    .fb         (din[14]),
    .bb         (din[13]),
    .rst_n      (din[12]),
    .reg_we     (din[11]),
    .reg_addr   (din[10:8]),
    .reg_wdata  (din[7:0]),
    .mod        (dout[15:12]),
    .band       (dout[11:8]),
    .pcode      (dout[7:3]),
    .preset     (dout[2]),
    .bias_en    (dout[1]),
    .cal_failed (dout[0])
  );

endmodule
