// ============================================================================
// belq_model_reference.sv     Reference source with modulation and stops
// ============================================================================
module belq_model_reference (
  input  real  period,
  input  real  t_first,
  input  real  pm_amplitude,
  input  real  pm_frequency,
  input  real  jitter_rms,
  input  int   seed,
  input  logic run,
  input  real  stop_time,
  input  real  stop_length,
  input  logic stop_high,
  output logic ref_clk,
  output logic stopped,
  output real  t_last_rise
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

  // A stop holds the level from the first rising edge at or after stop_time
  // (high) or from the last falling edge before it (low). The source keeps
  // its grid and resumes on the first rising edge after the stop.
  initial begin
    longint n;
    real    rise, stop_end;
    logic   stop_done;

    ref_clk     = 1'b0;
    stopped     = 1'b0;
    stop_done   = 1'b0;
    t_last_rise = -1.0;
    wait (run);
    void'($urandom(seed));
    for (n = 0; ; n++) begin
      rise = edge_time(n);
      if (!stop_done && stop_time >= 0.0 && rise >= stop_time) begin
        stop_done = 1'b1;
        stop_end  = stop_time + stop_length;
        if (stop_high) begin
          if (rise > $realtime) #(rise - $realtime);
          ref_clk     = 1'b1;
          t_last_rise = $realtime;
          stopped     = 1'b1;
          while (t_first + real'(n) * period + period / 2.0 < stop_end) n++;
          #(t_first + real'(n) * period + period / 2.0 - $realtime);
          ref_clk = 1'b0;
          stopped = 1'b0;
          continue;
        end
        if (stop_time > $realtime) #(stop_time - $realtime);
        stopped = 1'b1;
        while (t_first + real'(n) * period < stop_end) n++;
        rise    = edge_time(n);
        if (rise > $realtime) #(rise - $realtime);
        stopped = 1'b0;
      end
      if (rise > $realtime) #(rise - $realtime);
      ref_clk     = 1'b1;
      t_last_rise = $realtime;
      #(period / 2.0) ref_clk = 1'b0;
    end
  end

endmodule
