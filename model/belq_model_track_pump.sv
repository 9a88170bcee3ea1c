// ============================================================================
// belq_model_track_pump.sv    Tracking pump into the vt capacitor
// ============================================================================
module belq_model_track_pump (
  input  logic ref_clk,
  input  logic track_up,
  input  logic track_dn,
  input  logic preset,
  input  real  period,
  input  real  step_up,
  input  real  step_down,
  input  real  vt_mid,
  input  real  vt_min,
  input  real  vt_max,
  input  real  leakage,
  input  real  leak_tick,
  output real  vt,
  output int   revision
);

  // A pulse of one reference period moves vt by step_up or step_down. The
  // charge of a longer pulse is taken at each reference edge and at its end,
  // so vt steps instead of ramping and the ring keeps its closed form.
  real  up_since, down_since;

  initial begin
    vt         = 0.0;
    revision   = 0;
    up_since   = 0.0;
    down_since = 0.0;
  end

  task automatic move(input real delta);
    real next;
    next = vt + delta;
    if (next > vt_max) next = vt_max;
    if (next < vt_min) next = vt_min;
    if (next != vt) begin
      vt       = next;
      revision = revision + 1;
    end
  endtask

  function automatic real share(input real since);
    return ($realtime - since) / period;
  endfunction

  // preset to vt_mid, held while preset is high
  always begin
    @(preset or vt_mid);
    if (preset && vt != vt_mid) begin
      vt       = vt_mid;
      revision = revision + 1;
    end
  end

  always begin
    @(posedge track_up);
    up_since = $realtime;
  end

  always begin
    @(posedge track_dn);
    down_since = $realtime;
  end

  always begin
    @(negedge track_up);
    if (!preset) move(step_up * share(up_since));
  end

  always begin
    @(negedge track_dn);
    if (!preset) move(-step_down * share(down_since));
  end

  always begin
    @(posedge ref_clk);
    if (track_up && !preset && $realtime > up_since) begin
      move(step_up * share(up_since));
      up_since = $realtime;
    end
    if (track_dn && !preset && $realtime > down_since) begin
      move(-step_down * share(down_since));
      down_since = $realtime;
    end
  end

  // leakage in steps of leak_tick, signed in V/s
  initial begin
    wait (leak_tick > 0.0);
    if (leakage != 0.0)
      forever begin
        #(leak_tick);
        if (!preset) move(leakage * leak_tick);
      end
  end

endmodule
