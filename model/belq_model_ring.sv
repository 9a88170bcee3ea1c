// ============================================================================
// belq_model_ring.sv          Ring oscillator with integral and proportional tuning
// ============================================================================
module belq_model_ring (
  input  logic [3:0] band,
  input  logic       hold,
  input  real        fvco,
  input  real        band_ratio,
  input  int         band_fit,
  input  real        kvi,
  input  real        kvp,
  input  real        vi0,
  input  real        vmid,
  input  real        phase_start,
  input  real        vi_time,
  input  real        vi_value,
  input  real        vi_slope,
  input  int         vi_revision,
  input  real        vp_time,
  input  real        vp_value,
  input  real        vp_target,
  input  real        vp_tau,
  input  int         vp_revision,
  output logic       clk
);

  // f = f_band (1 + a_i (vi - vi0) + a_p (vp - vmid)), so both gains scale
  // with the band's frequency; fvco, kvi and kvp are given at band_fit.
  real         gain_i;
  real         gain_p;
  real         f_band;
  real         phase;
  real         t_phase;
  real         i_time, i_value, i_slope;
  real         p_time, p_value, p_target, p_tau;
  logic        started;
  int unsigned token;

  // trajectory held since the last event
  function automatic real vi_at(input real t);
    return i_value + i_slope * (t - i_time);
  endfunction

  function automatic real vp_at(input real t);
    return p_target + (p_value - p_target) * $exp(-(t - p_time) / p_tau);
  endfunction

  function automatic real frequency_at(input real t);
    return f_band * (1.0 + gain_i * (vi_at(t) - vi0) + gain_p * (vp_at(t) - vmid));
  endfunction

  // cycles run from ta to ta + d on the held trajectory
  function automatic real cycles(input real ta, input real d);
    real base, vp_a;
    vp_a = vp_at(ta);
    base = 1.0 + gain_i * (vi_at(ta) - vi0) + gain_p * (p_target - vmid);
    return f_band * (d * base + gain_i * i_slope * d * d / 2.0
                     + gain_p * (vp_a - p_target) * p_tau * (1.0 - $exp(-d / p_tau)));
  endfunction

  // time to run a given number of cycles from ta, Newton on a monotonic phase
  function automatic real time_for(input real ta, input real target);
    real d, error;
    int  k;
    d = target / frequency_at(ta);
    for (k = 0; k < 40; k++) begin
      error = cycles(ta, d) - target;
      if (error < 1.0e-12 && error > -1.0e-12) break;
      d = d - error / frequency_at(ta + d);
      if (d < 0.0) d = 0.0;
    end
    assert (k < 40) else $error("ring phase did not converge at %e s", ta);
    return d;
  endfunction

  task automatic latch();
    i_time   = vi_time;
    i_value  = vi_value;
    i_slope  = vi_slope;
    p_time   = vp_time;
    p_value  = vp_value;
    p_target = vp_target;
    p_tau    = vp_tau;
    f_band   = fvco * band_ratio ** (real'(int'(band)) - real'(band_fit));
  endtask

  task automatic advance();
    real now;
    now = $realtime;
    phase   += cycles(t_phase, now - t_phase);
    t_phase  = now;
    assert (frequency_at(now) > 0.05 * f_band)
      else $error("ring frequency %e Hz out of range at %e s", frequency_at(now), now);
  endtask

  // one timer is live at a time, older ones find their token stale
  task automatic schedule();
    real         delay;
    int unsigned ticket;
    delay  = time_for(t_phase, (clk ? 0.5 : 1.0) - phase);
    token  = token + 1;
    ticket = token;
    fork
      begin
        #(delay);
        if (ticket == token) toggle();
      end
    join_none
  endtask

  task automatic toggle();
    advance();
    if (clk) begin
      clk = 1'b0;
    end else begin
      clk   = 1'b1;
      phase = phase - 1.0;
    end
    schedule();
  endtask

  initial begin
    gain_i  = 0.0;
    gain_p  = 0.0;
    clk     = 1'b0;
    started = 1'b0;
    token   = 0;
  end

  // Start from the given phase when the loop closes. The processes wait on
  // their events inside the block, which keeps Verilator from scheduling them
  // as clocked logic ahead of the tasks they call.
  always begin
    @(negedge hold);
    gain_i  = kvi / fvco;
    gain_p  = kvp / fvco;
    latch();
    phase   = phase_start;
    t_phase = $realtime;
    clk     = phase < 0.5;
    started = 1'b1;
    schedule();
  end

  always begin
    @(vi_revision or vp_revision or band);
    if (started) begin
      advance();
      latch();
      schedule();
    end
  end

endmodule
