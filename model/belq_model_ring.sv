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
  input  logic       measured,
  input  real        table_vi   [3],
  input  real        table_f    [16][3],
  input  real        table_kvp  [16],
  input  real        table_vp,
  input  logic       drifting,
  input  real        far_f      [16][3],
  input  real        far_kvp    [16],
  input  real        drift,
  input  int         drift_revision,
  input  logic       tracking,
  input  real        track_vt   [5],
  input  real        track_ratio [16][5],
  input  real        far_ratio  [16][5],
  input  real        kvt,
  input  real        vt_mid,
  input  real        vt,
  input  int         vt_revision,
  input  real        speed,
  input  int         speed_revision,
  input  real        kvi_scale,
  input  real        kvp_scale,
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

  // --------------------------------------------------------------------------
  // Tuning law
  // --------------------------------------------------------------------------
  // f = G(vi) (1 + r (vp - vp_ref)) + h (vp - vp_ref), G piecewise quadratic.
  // Without a table G is the straight line f_band (1 + a_i (vi - vi0)), r = 0
  // and h = f_band a_p, with fvco, kvi and kvp given at band_fit. With the
  // measured table G is the quadratic through the band's three vi points and
  // its tangents outside them, and r is the band's Kv_p / f. With a far
  // temperature end each of them moves on its own from the start table's
  // value y to the far table's y', as y + d (y' - y) at drift fraction d.
  // The tracking input multiplies the whole law by f(vt) / f(vt_mid), a
  // straight line of slope kvt without a track table, and piecewise linear
  // through the band's measured ratios with one, which drift in the same way.
  real         piece_c0 [3];
  real         piece_c1 [3];
  real         piece_c2 [3];
  real         vi_low, vi_high;
  real         r_share, h_gain, vp_ref;
  real         f_band;
  real         phase;
  real         t_phase;
  real         i_time, i_value, i_slope;
  real         p_time, p_value, p_target, p_tau;
  logic        started;
  int unsigned token;

  function automatic real vi_at(input real t);
    return i_value + i_slope * (t - i_time);
  endfunction

  function automatic real vp_at(input real t);
    return p_target + (p_value - p_target) * $exp(-(t - p_time) / p_tau);
  endfunction

  function automatic int piece_of(input real v);
    if (v < vi_low)  return 0;
    if (v > vi_high) return 2;
    return 1;
  endfunction

  function automatic real shape(input real v);
    int k;
    k = piece_of(v);
    return piece_c0[k] + piece_c1[k] * v + piece_c2[k] * v * v;
  endfunction

  function automatic real frequency_at(input real t);
    real vp;
    vp = vp_at(t) - vp_ref;
    return shape(vi_at(t)) * (1.0 + r_share * vp) + h_gain * vp;
  endfunction

  // G along the vi ramp as a0 + a1 u + a2 u^2, u from ta, on one piece
  function automatic void ramp_poly(input int k, input real va, output real a0, output real a1,
                                    output real a2);
    a0 = piece_c0[k] + piece_c1[k] * va + piece_c2[k] * va * va;
    a1 = (piece_c1[k] + 2.0 * piece_c2[k] * va) * i_slope;
    a2 = piece_c2[k] * i_slope * i_slope;
  endfunction

  // integral of (a0 + a1 u + a2 u^2) exp(-u / tau) from u1 to u2
  function automatic real decay_integral(input real a0, input real a1, input real a2,
                                         input real tau, input real u1, input real u2);
    real e1, e2, p1, p2;
    e1 = $exp(-u1 / tau);
    e2 = $exp(-u2 / tau);
    p1 = a0 + a1 * (u1 + tau) + a2 * (u1 * u1 + 2.0 * tau * u1 + 2.0 * tau * tau);
    p2 = a0 + a1 * (u2 + tau) + a2 * (u2 * u2 + 2.0 * tau * u2 + 2.0 * tau * tau);
    return tau * (e1 * p1 - e2 * p2);
  endfunction

  // cycles run from ta to ta + d on the held trajectory, split where vi
  // crosses the ends of the measured points
  function automatic real cycles(input real ta, input real d);
    real va, vp_a, k1, k2, total, a0, a1, a2, u1, u2, crossing;
    real bounds [4];
    int  n, j;

    va   = vi_at(ta);
    vp_a = vp_at(ta);
    k1   = 1.0 + r_share * (p_target - vp_ref);
    k2   = r_share * (vp_a - p_target);

    n = 1;
    bounds[0] = 0.0;
    if (i_slope != 0.0) begin
      crossing = (vi_low - va) / i_slope;
      if (crossing > 0.0 && crossing < d) begin bounds[n] = crossing; n++; end
      crossing = (vi_high - va) / i_slope;
      if (crossing > 0.0 && crossing < d) begin
        if (n == 2 && crossing < bounds[1]) begin bounds[2] = bounds[1]; bounds[1] = crossing; end
        else bounds[n] = crossing;
        n++;
      end
    end
    bounds[n] = d;

    total = h_gain * ((p_target - vp_ref) * d + (vp_a - p_target) * p_tau * (1.0 - $exp(-d / p_tau)));
    for (j = 0; j < n; j++) begin
      u1 = bounds[j];
      u2 = bounds[j + 1];
      ramp_poly(piece_of(va + i_slope * (u1 + u2) / 2.0), va, a0, a1, a2);
      total += k1 * (a0 * (u2 - u1) + a1 * (u2 * u2 - u1 * u1) / 2.0 + a2 * (u2 * u2 * u2 - u1 * u1 * u1) / 3.0);
      if (k2 != 0.0) total += k2 * decay_integral(a0, a1, a2, p_tau, u1, u2);
    end
    return total;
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
    assert (k < 40) else $error("assertion: ring phase did not converge at %e s", ta);
    return d;
  endfunction

  // --------------------------------------------------------------------------
  // Band coefficients
  // --------------------------------------------------------------------------
  task automatic set_linear();
    real gain_i, gain_p;
    gain_i   = kvi / fvco;
    gain_p   = kvp / fvco;
    f_band   = speed * fvco * band_ratio ** (real'(int'(band)) - real'(band_fit));
    vi_low   = -1.0e9;
    vi_high  = 1.0e9;
    for (int k = 0; k < 3; k++) begin
      piece_c0[k] = f_band * (1.0 - gain_i * vi0);
      piece_c1[k] = f_band * gain_i;
      piece_c2[k] = 0.0;
    end
    r_share = 0.0;
    h_gain  = f_band * gain_p;
    vp_ref  = vmid;
  endtask

  // band point and Kv_p / f at the drift fraction
  function automatic real point_frequency(input int b, input int k);
    if (!drifting) return table_f[b][k];
    return table_f[b][k] + drift * (far_f[b][k] - table_f[b][k]);
  endfunction

  function automatic real point_kvp(input int b);
    if (!drifting) return table_kvp[b];
    return table_kvp[b] + drift * (far_kvp[b] - table_kvp[b]);
  endfunction

  // ratio f(vt) / f(vt_mid) of the band at the drift fraction, held at the
  // end points outside the measured vt range
  function automatic real track_point(input int b, input int k);
    if (!drifting) return track_ratio[b][k];
    return track_ratio[b][k] + drift * (far_ratio[b][k] - track_ratio[b][k]);
  endfunction

  function automatic real vt_ratio(input int b);
    real x;
    if (!tracking) return 1.0 + kvt * (vt - vt_mid);
    if (vt <= track_vt[0]) return track_point(b, 0);
    if (vt >= track_vt[4]) return track_point(b, 4);
    for (int k = 0; k < 4; k++) if (vt <= track_vt[k + 1]) begin
      x = (vt - track_vt[k]) / (track_vt[k + 1] - track_vt[k]);
      return track_point(b, k) + x * (track_point(b, k + 1) - track_point(b, k));
    end
    return track_point(b, 4);
  endfunction

  // whole law times the tracking ratio
  task automatic apply_tracking();
    real ratio;
    ratio = vt_ratio(int'(band));
    assert (ratio > 0.0) else $error("assertion: tracking ratio %f at vt = %f V", ratio, vt);
    for (int k = 0; k < 3; k++) begin
      piece_c0[k] *= ratio;
      piece_c1[k] *= ratio;
      piece_c2[k] *= ratio;
    end
    h_gain *= ratio;
    f_band *= ratio;
  endtask

  // Lagrange quadratic through the band's three points, tangents outside
  // them. A falling tangent below the points is held flat, because the vi
  // device is off there and the ring runs on its fixed share of current.
  task automatic set_measured();
    real x0, x1, x2, y0, y1, y2, d0, d1, d2, c0, c1, c2, slope_low, slope_high, y_mid;
    int  b;
    b  = int'(band);
    x0 = table_vi[0];
    x1 = table_vi[1];
    x2 = table_vi[2];
    y0 = point_frequency(b, 0);
    y1 = point_frequency(b, 1);
    y2 = point_frequency(b, 2);
    d0 = y0 / ((x0 - x1) * (x0 - x2));
    d1 = y1 / ((x1 - x0) * (x1 - x2));
    d2 = y2 / ((x2 - x0) * (x2 - x1));
    c2 = d0 + d1 + d2;
    c1 = -(d0 * (x1 + x2) + d1 * (x0 + x2) + d2 * (x0 + x1));
    c0 = d0 * x1 * x2 + d1 * x0 * x2 + d2 * x0 * x1;
    slope_low  = c1 + 2.0 * c2 * x0;
    slope_high = c1 + 2.0 * c2 * x2;
    if (slope_low < 0.0) slope_low = 0.0;

    piece_c0[1] = c0;
    piece_c1[1] = c1;
    piece_c2[1] = c2;
    piece_c0[0] = y0 - slope_low * x0;
    piece_c1[0] = slope_low;
    piece_c2[0] = 0.0;
    piece_c0[2] = y2 - slope_high * x2;
    piece_c1[2] = slope_high;
    piece_c2[2] = 0.0;
    vi_low  = x0;
    vi_high = x2;

    // integral gain scaled about the preset point, then the whole ring speed
    y_mid = y1;
    for (int k = 0; k < 3; k++) begin
      piece_c0[k] = speed * (kvi_scale * piece_c0[k] + (1.0 - kvi_scale) * y_mid) * 1.0e6;
      piece_c1[k] = speed * kvi_scale * piece_c1[k] * 1.0e6;
      piece_c2[k] = speed * kvi_scale * piece_c2[k] * 1.0e6;
    end
    f_band  = speed * y1 * 1.0e6;
    r_share = kvp_scale * point_kvp(b);
    h_gain  = 0.0;
    vp_ref  = table_vp;
  endtask

  task automatic latch();
    i_time   = vi_time;
    i_value  = vi_value;
    i_slope  = vi_slope;
    p_time   = vp_time;
    p_value  = vp_value;
    p_target = vp_target;
    p_tau    = vp_tau;
    if (measured) set_measured();
    else          set_linear();
    apply_tracking();
  endtask

  task automatic advance();
    real now;
    now = $realtime;
    phase   += cycles(t_phase, now - t_phase);
    t_phase  = now;
    assert (frequency_at(now) > 0.05 * f_band)
      else $error("assertion: ring frequency %e Hz out of range at %e s", frequency_at(now), now);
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
    clk     = 1'b0;
    started = 1'b0;
    token   = 0;
  end

  // Start from the given phase when the loop closes. The processes wait on
  // their events inside the block, which keeps Verilator from scheduling them
  // as clocked logic ahead of the tasks they call.
  always begin
    @(negedge hold);
    latch();
    phase   = phase_start;
    t_phase = $realtime;
    clk     = phase < 0.5;
    started = 1'b1;
    schedule();
  end

  always begin
    @(vi_revision or vp_revision or band or speed_revision or drift_revision or vt_revision);
    if (started) begin
      advance();
      latch();
      schedule();
    end
  end

endmodule
