// ============================================================================
// belq_model_bias.sv          Bias with a fixed settling delay
// ============================================================================
module belq_model_bias (
  input  logic bias_en,
  input  real  t_settle,
  output logic ready
);

  initial ready = 1'b0;

  // ready follows bias_en after t_settle and drops at once
  always begin
    @(bias_en);
    if (!bias_en) begin
      ready = 1'b0;
    end else begin
      #(t_settle);
      ready = bias_en;
    end
  end

endmodule
