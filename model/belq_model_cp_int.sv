// ============================================================================
// belq_model_cp_int.sv        Integral pump into C_I
// ============================================================================
module belq_model_cp_int (
  input  logic up,
  input  logic dn,
  input  logic preset,
  input  logic enable,
  input  logic hold,
  input  real  current,
  input  real  capacitance,
  input  real  mismatch,
  input  real  vmid,
  input  int   vmid_revision,
  input  real  vdd,
  input  real  vi_min,
  input  real  vi_max,
  input  real  vi_start,
  output real  vi_time,
  output real  vi_value,
  output real  vi_slope,
  output int   revision
);

  // vi(t) = vi_value + vi_slope (t - vi_time) until the next revision
  function automatic real vi_at(input real t);
    return vi_value + vi_slope * (t - vi_time);
  endfunction

  // vi is set when the loop closes, as an initial condition
  logic        started;
  int unsigned token;

  initial begin
    started  = 1'b0;
    revision = 0;
    token    = 0;
  end

  // hold rises once the parameters are set and falls when the loop closes
  always begin
    @(hold);
    vi_time  = $realtime;
    vi_value = vi_start;
    vi_slope = 0.0;
    started  = !hold;
    token    = token + 1;
    revision = revision + 1;
  end

  // The pump output saturates at vi_min and vi_max, where its sources run
  // out of headroom, so a ramp that reaches either stops there.
  task automatic stop_at(input real limit, input real delay, input int unsigned ticket);
    fork
      begin
        #(delay);
        if (ticket == token) begin
          vi_time  = $realtime;
          vi_value = limit;
          vi_slope = 0.0;
          revision = revision + 1;
        end
      end
    join_none
  endtask

  // up/down mismatch splits evenly, up larger for a positive value
  task automatic update();
    real now, v, i_up, i_dn, slope;

    now  = $realtime;
    v    = preset ? vmid : vi_at(now);
    i_up = up && enable && !preset ? current * (1.0 + mismatch / 2.0) : 0.0;
    i_dn = dn && enable && !preset ? current * (1.0 - mismatch / 2.0) : 0.0;

    assert (v >= 0.0 && v <= vdd) else $error("assertion: vi = %f V left the rails at %e s", v, now);

    slope = (i_up - i_dn) / capacitance;
    if (!preset) begin
      if (v >= vi_max && slope > 0.0) slope = 0.0;
      if (v <= vi_min && slope < 0.0) slope = 0.0;
    end

    token    = token + 1;
    vi_time  = now;
    vi_value = v;
    vi_slope = slope;
    revision = revision + 1;
    if (slope > 0.0) stop_at(vi_max, (vi_max - v) / slope, token);
    if (slope < 0.0) stop_at(vi_min, (vi_min - v) / slope, token);
  endtask

  always begin
    @(up or dn or preset or enable or vmid_revision);
    if (started) update();
  end

endmodule
