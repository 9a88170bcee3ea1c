// ============================================================================
// belq_cosim.sv               Single-vector wrapper for d_cosim
// ============================================================================
// Plain integer parameters, because vlnggen passes -G values to Verilator
// without the quotes that a sized literal needs.
module belq_cosim #(
  parameter int CONTROL_RESET = 31,
  parameter int MODULUS_RESET = 8,
  parameter int BAND_RESET    = 8,
  parameter int WEIGHT_RESET  = 8
) (
  input  logic [18:0] din,
  output logic [20:0] dout
);

  // the read-back stays inside, the loop deck has no pins for it
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] register_data;
  /* verilator lint_on UNUSEDSIGNAL */

  belq_logic #(
    .CONTROL_RESET (8'(CONTROL_RESET)),
    .MODULUS_RESET (4'(MODULUS_RESET)),
    .BAND_RESET    (4'(BAND_RESET)),
    .WEIGHT_RESET  (6'(WEIGHT_RESET))
  ) u_logic (
    .ref_clk      (din[16]),
    .fb           (din[15]),
    .bb           (din[14]),
    .vi_high      (din[18]),
    .vi_low       (din[17]),
    .rst_n        (din[13]),
    .reg_we       (din[12]),
    .reg_addr     (din[11:8]),
    .reg_wdata    (din[7:0]),
    .reg_rdata    (register_data),
    .mod          (dout[15:12]),
    .band         (dout[11:8]),
    .pcode        (dout[7:3]),
    .preset       (dout[2]),
    .bias_en      (dout[1]),
    .cal_failed   (dout[0]),
    .loss_of_lock (dout[16]),
    .lock         (dout[17]),
    .track_up     (dout[20]),
    .track_dn     (dout[19]),
    .track_preset (dout[18])
  );

endmodule
