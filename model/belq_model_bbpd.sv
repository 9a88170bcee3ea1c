// ============================================================================
// belq_model_bbpd.sv          Bang-bang sampler on the rising reference edge
// ============================================================================
module belq_model_bbpd (
  input  logic ref_clk,
  input  logic fb,
  input  real  t_clock_to_q,
  output logic bb
);

  initial bb = 1'b0;

  // fb is taken at the edge and appears after the flop's delay
  task automatic drive(input logic value);
    fork
      begin
        #(t_clock_to_q);
        bb = value;
      end
    join_none
  endtask

  always begin
    @(posedge ref_clk);
    drive(fb);
  end

endmodule
