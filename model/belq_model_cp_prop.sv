// ============================================================================
// belq_model_cp_prop.sv       Proportional pump into R_p and C_p
// ============================================================================
module belq_model_cp_prop (
  input  logic       up,
  input  logic       dn,
  input  logic [4:0] pcode,
  input  logic       enable,
  input  logic       hold,
  input  real        unit_current,
  input  real        resistance,
  input  real        capacitance,
  input  real        mismatch,
  input  real        vmid,
  input  int         vmid_revision,
  input  real        vdd,
  input  real        vp_min,
  input  real        vp_max,
  output real        vp_time,
  output real        vp_value,
  output real        vp_target,
  output real        vp_tau,
  output int         revision
);

  // vp(t) relaxes from vp_value toward vp_target with vp_tau = R_p C_p
  function automatic real vp_at(input real t);
    return vp_target + (vp_value - vp_target) * $exp(-(t - vp_time) / vp_tau);
  endfunction

  // vp rests at vmid when the loop closes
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
    vp_time   = $realtime;
    vp_value  = vmid;
    vp_target = vmid;
    vp_tau    = resistance * capacitance;
    started   = !hold;
    token     = token + 1;
    revision  = revision + 1;
  end

  // The pump's sources run out of headroom at vp_min and vp_max. vp follows
  // its exponential up to the limit and then stays there, with the current
  // that R_p draws at that level.
  task automatic stop_at(input real limit, input real delay, input int unsigned ticket);
    fork
      begin
        #(delay);
        if (ticket == token) begin
          vp_time   = $realtime;
          vp_value  = limit;
          vp_target = limit;
          revision  = revision + 1;
        end
      end
    join_none
  endtask

  task automatic update();
    real now, v, i_up, i_dn, i_code;

    now    = $realtime;
    v      = vp_at(now);
    i_code = unit_current * real'(pcode);
    i_up   = up && enable ? i_code * (1.0 + mismatch / 2.0) : 0.0;
    i_dn   = dn && enable ? i_code * (1.0 - mismatch / 2.0) : 0.0;

    assert (v >= 0.0 && v <= vdd) else $error("assertion: vp = %f V left the rails at %e s", v, now);

    token     = token + 1;
    vp_time   = now;
    vp_value  = v;
    vp_target = vmid + (i_up - i_dn) * resistance;
    vp_tau    = resistance * capacitance;
    if (vp_target > vp_max && vp_target > vmid) begin
      if (v >= vp_max) vp_target = v;
      else             stop_at(vp_max, vp_tau * $ln((vp_target - v) / (vp_target - vp_max)), token);
    end
    if (vp_target < vp_min && vp_target < vmid) begin
      if (v <= vp_min) vp_target = v;
      else             stop_at(vp_min, vp_tau * $ln((v - vp_target) / (vp_min - vp_target)), token);
    end
    revision  = revision + 1;
  endtask

  always begin
    @(up or dn or pcode or enable or vmid_revision);
    if (started) update();
  end

endmodule
