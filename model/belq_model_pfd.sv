// ============================================================================
// belq_model_pfd.sv           Tri-state PFD with reset pulse
// ============================================================================
module belq_model_pfd (
  input  logic ref_clk,
  input  logic fb,
  input  logic hold,
  input  real  t_reset,
  output logic up,
  output logic dn
);

  // An edge that lands inside the reset pulse is lost, as in the NAND PFD.
  /* verilator lint_off MULTIDRIVEN */
  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always begin
    @(posedge ref_clk);
    if (!hold) up = 1'b1;
  end

  always begin
    @(posedge fb);
    if (!hold) dn = 1'b1;
  end

  always begin
    @(posedge (up && dn));
    #(t_reset);
    up = 1'b0;
    dn = 1'b0;
  end
  /* verilator lint_on MULTIDRIVEN */

endmodule
