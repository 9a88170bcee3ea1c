// ============================================================================
// belq_model_bias.sv          Bias start-up ramp of vmid
// ============================================================================
module belq_model_bias (
  input  logic bias_en,
  input  real  t_settle,
  input  real  vmid,
  output real  vmid_now,
  output int   revision,
  output logic ready
);

  // The ramp is taken in steps of t_settle / STEPS, so that vi in preset and
  // the rest level of vp stay piecewise constant and the pumps and the ring
  // keep their closed forms.
  localparam int STEPS = 40;

  int generation;

  initial begin
    ready      = 1'b0;
    vmid_now   = 0.0;
    revision   = 0;
    generation = 0;
  end

  // vmid falls at once with bias_en, and a ramp in progress is dropped
  always begin
    @(negedge bias_en);
    generation = generation + 1;
    ready      = 1'b0;
    vmid_now   = 0.0;
    revision   = revision + 1;
  end

  task automatic ramp(input int own);
    for (int k = 1; k <= STEPS && own == generation; k++) begin
      if (t_settle > 0.0) #(t_settle / real'(STEPS));
      if (own == generation) begin
        vmid_now = k == STEPS ? vmid : vmid * real'(k) / real'(STEPS);
        revision = revision + 1;
      end
    end
    if (own == generation) ready = 1'b1;
  endtask

  always begin
    @(posedge bias_en);
    generation = generation + 1;
    begin
      automatic int own = generation;
      fork
        ramp(own);
      join_none
    end
  end

endmodule
