// ============================================================================
// belq_logic.sv               BELQ loop logic, reference clock domain
// ============================================================================
module belq_logic #(
  parameter logic [7:0] CONTROL_RESET = 8'd0,
  parameter logic [3:0] MODULUS_RESET = 4'd8,
  parameter logic [3:0] BAND_RESET    = 4'd8,
  parameter logic [5:0] WEIGHT_RESET  = 6'd21
) (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       bb,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [3:0] mod,
  output logic [3:0] band,
  output logic [4:0] pcode,
  output logic       preset,
  output logic       bias_en,
  output logic       cal_failed
);

  logic       reset_n;
  logic       reset_meta;
  logic       enable;
  logic       dither_enable;
  logic       lms_enable;
  logic       control_write;
  logic [3:0] modulus;
  logic       pcode_write;
  logic [4:0] pcode_value;
  logic [5:0] weight;
  logic       running;
  logic       sample_valid;
  logic       window_end;
  logic       window_valid;
  logic       reference_now;
  logic       reference_lagged;

  // fb will clock the feedback-domain counter and watchdog, which are not in
  // this release. The port stays so that the analog top and the co-simulation
  // keep their pins.
  /* verilator lint_off UNUSEDSIGNAL */
  logic fb_unused;
  assign fb_unused = fb;
  /* verilator lint_on UNUSEDSIGNAL */

  // reset, asserted at once and released on the second rising edge
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  belq_registers #(
    .CONTROL_RESET (CONTROL_RESET),
    .MODULUS_RESET (MODULUS_RESET),
    .BAND_RESET    (BAND_RESET),
    .WEIGHT_RESET  (WEIGHT_RESET)
  ) u_registers (
    .clk           (ref_clk),
    .reset_n       (reset_n),
    .reg_we        (reg_we),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .enable        (enable),
    .dither_enable (dither_enable),
    .lms_enable    (lms_enable),
    .control_write (control_write),
    .modulus       (modulus),
    .band          (band),
    .pcode_write   (pcode_write),
    .pcode_value   (pcode_value),
    .weight        (weight)
  );

  belq_dither #(
    .MODULUS_RESET (MODULUS_RESET)
  ) u_dither (
    .clk              (ref_clk),
    .reset_n          (reset_n),
    .enable           (enable && dither_enable),
    .modulus          (modulus),
    .mod              (mod),
    .running          (running),
    .sample_valid     (sample_valid),
    .window_end       (window_end),
    .window_valid     (window_valid),
    .reference_now    (reference_now),
    .reference_lagged (reference_lagged)
  );

  belq_lms u_lms (
    .clk              (ref_clk),
    .reset_n          (reset_n),
    .bb               (bb),
    .enable           (lms_enable && running),
    .weight           (weight),
    .sample_valid     (sample_valid),
    .window_end       (window_end),
    .window_valid     (window_valid),
    .reference_now    (reference_now),
    .reference_lagged (reference_lagged),
    .control_write    (control_write),
    .pcode_write      (pcode_write),
    .pcode_value      (pcode_value),
    .pcode            (pcode),
    .cal_failed       (cal_failed)
  );

  // The bias follows CTRL.enable, so it runs from the reset value onward.
  assign bias_en = enable;
  assign preset  = !enable;

endmodule
