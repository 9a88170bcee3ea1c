// ============================================================================
// belq_model_reference.sv     Reference source with phase modulation
// ============================================================================
module belq_model_reference (
  input  real  period,
  input  real  t_first,
  input  real  pm_amplitude,
  input  real  pm_frequency,
  input  real  jitter_rms,
  input  int   seed,
  input  logic run,
  output logic ref_clk
);

  localparam real PI = 3.14159265358979323846;

  // standard normal sample, Box-Muller on the seeded generator
  function automatic real gaussian();
    real u1, u2;
    u1 = (real'($urandom) + 1.0) / 4294967297.0;
    u2 = (real'($urandom) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // edge n sits on the ideal grid, moved by the sine and the jitter
  function automatic real edge_time(input longint n);
    real ideal;
    ideal = t_first + real'(n) * period;
    edge_time = ideal + pm_amplitude * $sin(2.0 * PI * pm_frequency * ideal);
    if (jitter_rms > 0.0) edge_time += jitter_rms * gaussian();
  endfunction

  initial begin
    longint n;
    real    rise;

    ref_clk = 1'b0;
    wait (run);
    void'($urandom(seed));
    for (n = 0; ; n++) begin
      rise = edge_time(n);
      if (rise > $realtime) #(rise - $realtime);
      ref_clk = 1'b1;
      #(period / 2.0) ref_clk = 1'b0;
    end
  end

endmodule
