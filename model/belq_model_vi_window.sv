// ============================================================================
// belq_model_vi_window.sv     vi window comparator sampled on the reference
// ============================================================================
module belq_model_vi_window (
  input  logic ref_clk,
  input  real  vi_time,
  input  real  vi_value,
  input  real  vi_slope,
  input  real  vmid,
  input  real  half_width,
  input  real  offset_low,
  input  real  offset_high,
  input  real  t_decision,
  output logic vi_high,
  output logic vi_low
);

  // thresholds at vmid - half_width + offset_low and vmid + half_width + offset_high
  initial begin
    vi_high = 1'b0;
    vi_low  = 1'b0;
  end

  always begin
    real v;
    @(posedge ref_clk);
    v = vi_value + vi_slope * ($realtime - vi_time);
    #(t_decision);
    vi_high = v > vmid + half_width + offset_high;
    vi_low  = v < vmid - half_width + offset_low;
  end

endmodule
