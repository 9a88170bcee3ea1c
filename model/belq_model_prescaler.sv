// ============================================================================
// belq_model_prescaler.sv     Divide-by-2 on the ring clock
// ============================================================================
module belq_model_prescaler (
  input  logic clk,
  input  logic hold,
  output logic q
);

  initial q = 1'b0;

  always begin
    @(posedge clk);
    if (!hold) q = !q;
  end

endmodule
