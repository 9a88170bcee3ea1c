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
  input  real  vdd,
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
  logic started;

  initial begin
    started  = 1'b0;
    revision = 0;
  end

  // hold rises once the parameters are set and falls when the loop closes
  always begin
    @(hold);
    vi_time  = $realtime;
    vi_value = vi_start;
    vi_slope = 0.0;
    started  = !hold;
    revision = revision + 1;
  end

  // up/down mismatch splits evenly, up larger for a positive value
  task automatic update();
    real now, v, i_up, i_dn;

    now  = $realtime;
    v    = preset ? vmid : vi_at(now);
    i_up = up && enable && !preset ? current * (1.0 + mismatch / 2.0) : 0.0;
    i_dn = dn && enable && !preset ? current * (1.0 - mismatch / 2.0) : 0.0;

    assert (v > 0.0 && v < vdd) else $error("vi = %f V left the rails at %e s", v, now);

    vi_time  = now;
    vi_value = v;
    vi_slope = (i_up - i_dn) / capacitance;
    revision = revision + 1;
  endtask

  always begin
    @(up or dn or preset or enable);
    if (started) update();
  end

endmodule
