// ============================================================================
// belq_model_top.sv           Loop model around belq_logic
// ============================================================================
module belq_model_top;

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------
  real    fref, period, fvco, kvi, kvp, band_ratio, vi0, vmid, vdd;
  real    ii, ci, ip_unit, rp, cp, t_reset, t_div, t_bb, t_bias;
  real    pump_mismatch, prop_mismatch, phase_step, pm_amplitude, pm_frequency, jitter_rms;
  real    ring_scale, kvi_scale, kvp_scale, vi_min, vi_max, vp_min, vp_max, vi_start;
  real    kvt, vt_mid, vt_min, vt_max, step_up, step_down, leakage, leak_tick;
  real    window_half, window_offset_low, window_offset_high, t_window;
  int     updates;
  int     m, pcode_preset, band_preset, weight, cycles, seed, lms, dither, dither_start, dither_stop;
  logic   frequency_scheme, coldstart, measured;
  string  csv_path, scheme, mode, table_path, far_path, track_path, track_far_path;

  function automatic real real_arg(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  function automatic int int_arg(input string name, input int fallback);
    int value;
    if ($value$plusargs({name, "=%d"}, value)) return value;
    return fallback;
  endfunction

  // --------------------------------------------------------------------------
  // Measured ring tables
  // --------------------------------------------------------------------------
  // Written by run_logic_bench.py from a vco_sweep table: the three vi points,
  // the vp of those points, then a row a band with its frequencies (MHz) and
  // Kv_p / f (1/V). The far table is the ring at the other temperature end,
  // on the same vi points and vp.
  real  table_vi  [3];
  real  table_f   [16][3];
  real  table_kvp [16];
  real  table_vp;
  real  far_vi    [3];
  real  far_f     [16][3];
  real  far_kvp   [16];
  real  far_vp;
  logic drifting;
  real  drift;
  int   drift_revision;

  task automatic load_table(input string path, output real vi [3], output real f [16][3],
                            output real ratios [16], output real vp);
    int    file, count, band_code;
    real   f0, f1, f2, ratio;
    string key;

    file = $fopen(path, "r");
    assert (file != 0) else $fatal(1, "cannot open ring table %s", path);
    count = $fscanf(file, "%s %f %f %f", key, vi[0], vi[1], vi[2]);
    assert (count == 4 && key == "vi") else $fatal(1, "%s: no vi line", path);
    count = $fscanf(file, "%s %f", key, vp);
    assert (count == 2 && key == "vp") else $fatal(1, "%s: no vp line", path);
    for (int b = 0; b < 16; b++) begin
      count = $fscanf(file, "%d %f %f %f %f", band_code, f0, f1, f2, ratio);
      assert (count == 5 && band_code == b) else $fatal(1, "%s: no row for band %0d", path, b);
      assert (f0 > 0.0 && f1 > f0 && f2 > f1 && ratio > 0.0)
        else $fatal(1, "%s: band %0d does not rise with vi and vp", path, b);
      f[b][0]   = f0;
      f[b][1]   = f1;
      f[b][2]   = f2;
      ratios[b] = ratio;
    end
    $fclose(file);
  endtask

  // Track tables, written by run_logic_bench.py from a track table: the five
  // vt points, then a row a band with f(vt) / f(vt_mid) at each of them. The
  // middle point is vt_mid, the preset level, and the ends are vt's range.
  logic tracking;
  real  track_vt    [5];
  real  track_ratio [16][5];
  real  far_vt      [5];
  real  far_ratio   [16][5];

  task automatic load_track(input string path, output real vt_points [5], output real ratios [16][5]);
    int    file, count, band_code;
    real   r [5];
    string key;

    file = $fopen(path, "r");
    assert (file != 0) else $fatal(1, "cannot open track table %s", path);
    count = $fscanf(file, "%s %f %f %f %f %f", key, vt_points[0], vt_points[1], vt_points[2], vt_points[3],
                    vt_points[4]);
    assert (count == 6 && key == "vt") else $fatal(1, "%s: no vt line", path);
    for (int k = 0; k < 4; k++)
      assert (vt_points[k + 1] > vt_points[k]) else $fatal(1, "%s: vt points do not rise", path);
    for (int b = 0; b < 16; b++) begin
      count = $fscanf(file, "%d %f %f %f %f %f", band_code, r[0], r[1], r[2], r[3], r[4]);
      assert (count == 6 && band_code == b) else $fatal(1, "%s: no row for band %0d", path, b);
      for (int k = 0; k < 5; k++) begin
        assert (r[k] > 0.0 && (k == 0 || r[k] > r[k - 1]))
          else $fatal(1, "%s: band %0d does not rise with vt", path, b);
        ratios[b][k] = r[k];
      end
      assert (r[2] > 0.999999 && r[2] < 1.000001) else $fatal(1, "%s: band %0d is not 1 at vt_mid", path, b);
    end
    $fclose(file);
  endtask

  // --------------------------------------------------------------------------
  // Nets
  // --------------------------------------------------------------------------
  logic       ref_clk, fb, bb, rst_n, reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic [3:0] mod, band, counter_mod, study_mod;
  logic [4:0] pcode;
  logic       preset, bias_en, lock, loss_of_lock, cal_failed, bias_ready;
  logic       up, dn, ring_clk, prescaler_q;
  logic       hold;
  logic       configured;
  logic       ref_stopped;
  int         close_edge;
  int         count_start;
  real        phase_start, t_first;
  real        stop_time, stop_length, t_last_rise;
  logic       stop_high;
  real        vmid_now;
  int         vmid_revision;
  int         speed_revision;
  real        vi_time, vi_value, vi_slope, vp_time, vp_value, vp_target, vp_tau;
  int         vi_revision, vp_revision;
  logic       track_up, track_dn, track_preset, logic_preset, vi_high, vi_low;
  logic       study_up, study_dn, pump_up, pump_dn;
  real        vt;
  int         vt_revision;

  // --------------------------------------------------------------------------
  // Blocks
  // --------------------------------------------------------------------------
  belq_model_reference u_reference (
    .period       (period),
    .t_first      (t_first),
    .pm_amplitude (pm_amplitude),
    .pm_frequency (pm_frequency),
    .jitter_rms   (jitter_rms),
    .seed         (seed),
    .run          (configured),
    .stop_time    (stop_time),
    .stop_length  (stop_length),
    .stop_high    (stop_high),
    .ref_clk      (ref_clk),
    .stopped      (ref_stopped),
    .t_last_rise  (t_last_rise)
  );

  belq_logic u_logic (
    .ref_clk      (ref_clk),
    .fb           (fb),
    .bb           (bb),
    .rst_n        (rst_n),
    .reg_we       (reg_we),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .vi_high      (vi_high),
    .vi_low       (vi_low),
    .mod          (mod),
    .band         (band),
    .pcode        (pcode),
    .preset       (preset),
    .bias_en      (bias_en),
    .lock         (lock),
    .loss_of_lock (loss_of_lock),
    .cal_failed   (cal_failed),
    .track_up     (track_up),
    .track_dn     (track_dn),
    .track_preset (logic_preset)
  );

  belq_model_bias u_bias (
    .bias_en  (bias_en),
    .t_settle (t_bias),
    .vmid     (vmid),
    .vmid_now (vmid_now),
    .revision (vmid_revision),
    .ready    (bias_ready)
  );

  belq_model_pfd u_pfd (
    .ref_clk (ref_clk),
    .fb      (fb),
    .hold    (hold),
    .t_reset (t_reset),
    .up      (up),
    .dn      (dn)
  );

  belq_model_cp_int u_cp_int (
    .up            (up),
    .dn            (dn),
    .preset        (preset),
    .enable        (bias_ready),
    .hold          (hold),
    .current       (ii),
    .capacitance   (ci),
    .mismatch      (pump_mismatch),
    .vmid          (vmid_now),
    .vmid_revision (vmid_revision),
    .vdd           (vdd),
    .vi_min        (vi_min),
    .vi_max        (vi_max),
    .vi_start      (vi_start),
    .vi_time       (vi_time),
    .vi_value      (vi_value),
    .vi_slope      (vi_slope),
    .revision      (vi_revision)
  );

  belq_model_cp_prop u_cp_prop (
    .up            (up),
    .dn            (dn),
    .pcode         (pcode),
    .enable        (bias_ready),
    .hold          (hold),
    .unit_current  (ip_unit),
    .resistance    (rp),
    .capacitance   (cp),
    .mismatch      (prop_mismatch),
    .vmid          (vmid_now),
    .vmid_revision (vmid_revision),
    .vdd           (vdd),
    .vp_min        (vp_min),
    .vp_max        (vp_max),
    .vp_time       (vp_time),
    .vp_value      (vp_value),
    .vp_target     (vp_target),
    .vp_tau        (vp_tau),
    .revision      (vp_revision)
  );

  belq_model_ring u_ring (
    .band           (band),
    .hold           (hold),
    .fvco           (fvco),
    .band_ratio     (band_ratio),
    .band_fit       (band_preset),
    .kvi            (kvi),
    .kvp            (kvp),
    .vi0            (vi0),
    .vmid           (vmid),
    .measured       (measured),
    .table_vi       (table_vi),
    .table_f        (table_f),
    .table_kvp      (table_kvp),
    .table_vp       (table_vp),
    .drifting       (drifting),
    .far_f          (far_f),
    .far_kvp        (far_kvp),
    .drift          (drift),
    .drift_revision (drift_revision),
    .tracking       (tracking),
    .track_vt       (track_vt),
    .track_ratio    (track_ratio),
    .far_ratio      (far_ratio),
    .kvt            (kvt),
    .vt_mid         (vt_mid),
    .vt             (vt),
    .vt_revision    (vt_revision),
    .speed          (ring_scale),
    .speed_revision (speed_revision),
    .kvi_scale      (kvi_scale),
    .kvp_scale      (kvp_scale),
    .phase_start    (phase_start),
    .vi_time        (vi_time),
    .vi_value       (vi_value),
    .vi_slope       (vi_slope),
    .vi_revision    (vi_revision),
    .vp_time        (vp_time),
    .vp_value       (vp_value),
    .vp_target      (vp_target),
    .vp_tau         (vp_tau),
    .vp_revision    (vp_revision),
    .clk            (ring_clk)
  );

  belq_model_prescaler u_prescaler (
    .clk  (ring_clk),
    .hold (hold),
    .q    (prescaler_q)
  );

  belq_model_counter u_counter (
    .clk         (prescaler_q),
    .hold        (hold),
    .mod         (counter_mod),
    .count_start (count_start),
    .t_div       (t_div),
    .fb          (fb)
  );

  belq_model_bbpd u_bbpd (
    .ref_clk      (ref_clk),
    .fb           (fb),
    .t_clock_to_q (t_bb),
    .bb           (bb)
  );

  // A study drives the pump with its own burst, a cold start through the logic.
  assign pump_up = (coldstart && track_up) || study_up;
  assign pump_dn = (coldstart && track_dn) || study_dn;

  belq_model_track_pump u_track_pump (
    .ref_clk   (ref_clk),
    .track_up  (pump_up),
    .track_dn  (pump_dn),
    .preset    (track_preset),
    .period    (period),
    .step_up   (step_up),
    .step_down (step_down),
    .vt_mid    (vt_mid),
    .vt_min    (vt_min),
    .vt_max    (vt_max),
    .leakage   (leakage),
    .leak_tick (leak_tick),
    .vt        (vt),
    .revision  (vt_revision)
  );

  belq_model_vi_window u_vi_window (
    .ref_clk     (ref_clk),
    .vi_time     (vi_time),
    .vi_value    (vi_value),
    .vi_slope    (vi_slope),
    .vmid        (vmid_now),
    .half_width  (window_half),
    .offset_low  (window_offset_low),
    .offset_high (window_offset_high),
    .t_decision  (t_window),
    .vi_high     (vi_high),
    .vi_low      (vi_low)
  );

  // --------------------------------------------------------------------------
  // Frequency-dither study
  // --------------------------------------------------------------------------
  // Candidate scheme only: M + x[k] from a balanced 32-cycle sequence whose
  // running sum stays within two steps, set on the falling reference edge.
  localparam logic [31:0] FREQUENCY_PATTERN = 32'hD26AB25A;

  longint cycle;
  logic   study_running;

  initial begin
    cycle         = -1;
    study_running = 1'b0;
  end

  always @(negedge ref_clk) begin
    if (study_running) study_mod <= FREQUENCY_PATTERN[cycle[4:0]] ? 4'(m + 1) : 4'(m - 1);
    else               study_mod <= 4'(m);
  end

  assign counter_mod = frequency_scheme ? study_mod : mod;

  // --------------------------------------------------------------------------
  // Tracking burst study
  // --------------------------------------------------------------------------
  // A study holds vt at vt_mid until the loop closes, and can then give the
  // pump a burst of pulses of one sign at the logic's fastest rate, each one
  // reference cycle long and track_spacing cycles apart.
  int   track_burst, track_sign, track_burst_cycle, track_spacing;
  logic study_preset;

  initial begin
    study_up     = 1'b0;
    study_dn     = 1'b0;
    study_preset = 1'b0;
  end

  task automatic track_burst_run();
    wait (cycle >= longint'(close_edge) + longint'(track_burst_cycle));
    // Each edge is taken 100 ps after the reference edge, as through the
    // logic's output buffers, so that the pump sees it after that edge.
    for (int k = 0; k < track_burst; k++) begin
      @(posedge ref_clk);
      #(100.0e-12);
      if (track_sign > 0) study_up = 1'b1;
      else                study_dn = 1'b1;
      @(posedge ref_clk);
      #(100.0e-12);
      study_up = 1'b0;
      study_dn = 1'b0;
      repeat (track_spacing - 2) @(posedge ref_clk);
    end
  endtask

  assign track_preset = study_preset || (coldstart && logic_preset);

  // --------------------------------------------------------------------------
  // Register port
  // --------------------------------------------------------------------------
  // Writes from concurrent processes take turns on the port.
  logic port_busy;
  initial port_busy = 1'b0;

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    while (port_busy) @(negedge ref_clk);
    port_busy = 1'b1;
    @(negedge ref_clk);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_we    = 1'b0;
    if (coldstart) reg_addr = 4'd6;
    port_busy = 1'b0;
  endtask

  function automatic logic [7:0] control_word(input logic calibrate);
    return {4'b0000, calibrate && lms != 0, calibrate && dither != 0 && !frequency_scheme, 2'b01};
  endfunction

  // --------------------------------------------------------------------------
  // Monitor
  // --------------------------------------------------------------------------
  int  csv;
  real t_close, t_ref_rise, t_fb_rise, window_sum;
  logic window_end;

  function automatic real vi_now();
    return vi_value + vi_slope * ($realtime - vi_time);
  endfunction

  function automatic real vp_now();
    return vp_target + (vp_value - vp_target) * $exp(-($realtime - vp_time) / vp_tau);
  endfunction

  initial begin
    hold       = 1'b0;
    configured = 1'b0;
    close_edge = 0;
    t_ref_rise = 0.0;
    t_fb_rise  = -1.0;
    window_sum = 0.0;
  end

  always @(posedge ref_clk) begin
    t_ref_rise = $realtime;
    cycle      = cycle + 1;
  end

  always @(posedge fb) t_fb_rise = $realtime;

  // phase offset of the latest cycle, fb less ref, taken mid-cycle
  real last_offset;
  initial last_offset = 0.0;
  always @(negedge ref_clk) if (t_fb_rise > t_ref_rise - period / 2.0) last_offset = t_fb_rise - t_ref_rise;

  // one row a reference cycle, taken mid-cycle when the cycle's fb edge is in
  always @(negedge ref_clk) if (cycle >= longint'(close_edge) && !hold) begin
    string offset;

    window_end = u_logic.u_dither.cycle == 5'd0;
    if (window_end) window_sum = real'(u_logic.u_lms.accumulator) / 32.0;
    if (t_fb_rise > t_ref_rise - period / 2.0)
      offset = $sformatf("%.4f", (t_fb_rise - t_ref_rise) * 1.0e12);
    else
      offset = "nan";

    $fdisplay(csv, "%0d,%.4f,%s,%.6f,%.6f,%0d,%0d,%.5f,%0d,%0d,%0d,%0d,%0d",
              cycle - longint'(close_edge), (t_ref_rise - t_close) * 1.0e9, offset,
              vi_now(), vp_now(), pcode, u_logic.u_dither.cycle, window_sum, window_end,
              counter_mod, bb, u_logic.u_dither.running || study_running, cal_failed);
  end

  // --------------------------------------------------------------------------
  // Cold start monitor
  // --------------------------------------------------------------------------
  // Events go to the log as "event <us> <cycle> <name> <value>". Time counts
  // from the release of rst_n, and cycle from the reference edge at which the
  // logic leaves its two-stage reset synchroniser (cycle 0). Cycle 1 is the
  // first edge that takes a register write.
  real    t_release, t_lock, t_relock, t_lock_fall, t_loss_rise, t_ref_back, t_stop_rise;
  real    vi_low_seen, vi_high_seen, vi_stop_low, vi_stop_high;
  longint released_cycle;
  int     lock_rises, lock_falls, fb_in_stop, band_changes;
  logic   released, stop_armed;

  initial begin
    released       = 1'b0;
    released_cycle = -2;
    t_release      = 0.0;
    t_lock         = -1.0;
    t_relock       = -1.0;
    t_lock_fall    = -1.0;
    t_loss_rise    = -1.0;
    t_ref_back     = -1.0;
    t_stop_rise    = -1.0;
    vi_low_seen    = 1.0e9;
    vi_high_seen   = -1.0e9;
    vi_stop_low    = 1.0e9;
    vi_stop_high   = -1.0e9;
    lock_rises     = 0;
    lock_falls     = 0;
    fb_in_stop     = 0;
    band_changes   = 0;
    stop_armed     = 1'b0;
  end

  function automatic real since_release_us();
    return ($realtime - t_release) * 1.0e6;
  endfunction

  task automatic note(input string name, input int value);
    if (coldstart) $display("event %.4f %0d %s %0d", since_release_us(), released_cycle, name, value);
  endtask

  always @(posedge ref_clk) if (released) released_cycle = released_cycle + 1;

  always @(lock) begin
    note("lock", int'(lock));
    if (lock) begin
      lock_rises++;
      if (t_lock < 0.0) t_lock = $realtime;
      else if (t_ref_back >= 0.0 && t_relock < 0.0) t_relock = $realtime;
    end else if (lock_rises > 0) begin
      lock_falls++;
      note("fall_count", window_edges());
      note("fall_offset_ps", int'(last_offset * 1.0e12));
      if (stop_armed && t_lock_fall < 0.0) t_lock_fall = $realtime;
    end
  end

  always @(loss_of_lock) begin
    note("loss_of_lock", int'(loss_of_lock));
    if (loss_of_lock && stop_armed && t_loss_rise < 0.0) t_loss_rise = $realtime;
  end

  always @(band) if (coldstart) begin
    note("probe_count", window_edges());
    note("band", int'(band));
    band_changes++;
  end

  always @(pcode)        note("pcode", int'(pcode));
  always @(preset)       note("preset", int'(preset));
  always @(cal_failed)   note("cal_failed", int'(cal_failed));
  always @(bias_en)      note("bias_en", int'(bias_en));
  always @(bias_ready)   note("bias_ready", int'(bias_ready));

  always @(ref_stopped) begin
    note("ref_stopped", int'(ref_stopped));
    if (!ref_stopped && stop_armed) t_ref_back = $realtime;
  end

  always @(posedge fb) if (ref_stopped) fb_in_stop++;

  int step_seen, search_cycle;
  initial begin
    step_seen    = -1;
    search_cycle = -1;
  end

  // STEP is read a quarter period after the rising edge, away from the
  // writes, which change the port on falling edges
  always begin
    @(posedge ref_clk);
    #(period / 4.0);
    if (coldstart && released && !reg_we && reg_addr == 4'd6 && int'(reg_rdata[3:0]) != step_seen) begin
      step_seen = int'(reg_rdata[3:0]);
      note("step", step_seen);
      if (step_seen == 2 && search_cycle < 0) search_cycle = int'(released_cycle);
      assert (step_seen != 2 || bias_ready)
        else $error("assertion: band search started at cycle %0d before the bias was ready", released_cycle);
    end
  end

  // --------------------------------------------------------------------------
  // Tracking monitor
  // --------------------------------------------------------------------------
  // TRACK (bit 0 enable, bit 1 limit, bits 7:4 the count's bits 11:8) and
  // TRACK_COUNT (the count's bits 7:0) are read after STEP, and each pulse,
  // vt step, count and limit change goes to the log as an event.
  localparam logic [3:0] ADDRESS_TRACK       = 4'd7;
  localparam logic [3:0] ADDRESS_TRACK_COUNT = 4'd8;

  int     track_ups, track_downs, track_both, track_unlocked, track_in_stop, track_limit_seen;
  int     track_spacing_min, track_count_seen, track_register;
  longint last_pulse_cycle;
  real    up_rise, dn_rise, pulse_width_min, pulse_width_max, vt_low_seen, vt_high_seen;

  initial begin
    track_ups         = 0;
    track_downs       = 0;
    track_both        = 0;
    track_unlocked    = 0;
    track_in_stop     = 0;
    track_limit_seen  = -1;
    track_spacing_min = 1 << 30;
    track_count_seen  = 0;
    track_register    = -1;
    last_pulse_cycle  = -1;
    pulse_width_min   = 1.0;
    pulse_width_max   = 0.0;
    vt_low_seen       = 1.0e9;
    vt_high_seen      = -1.0e9;
  end

  function automatic int signed_count(input logic [7:0] high, input logic [7:0] low);
    logic [11:0] count;
    count = {high[7:4], low};
    return count[11] ? int'(count) - 4096 : int'(count);
  endfunction

  always begin
    @(posedge ref_clk);
    #(period / 4.0 + 1.0e-12);
    if (coldstart && released && !reg_we && reg_addr == 4'd6) begin
      logic [7:0] track_value, count_value;
      reg_addr = ADDRESS_TRACK;
      #(1.0e-12) track_value = reg_rdata;
      reg_addr = ADDRESS_TRACK_COUNT;
      #(1.0e-12) count_value = reg_rdata;
      reg_addr = 4'd6;
      track_register = int'(track_value);
      if (signed_count(track_value, count_value) != track_count_seen) begin
        track_count_seen = signed_count(track_value, count_value);
        note("track_count", track_count_seen);
      end
      if (int'(track_value[1]) != track_limit_seen) begin
        track_limit_seen = int'(track_value[1]);
        note("track_limit", track_limit_seen);
      end
    end
  end

  task automatic pulse_start(input string name, input int count);
    note(name, count);
    if (track_up && track_dn) begin
      track_both++;
      note("track_both", track_both);
    end
    if (!lock) track_unlocked++;
    if (ref_stopped) track_in_stop++;
    if (last_pulse_cycle >= 0 && int'(released_cycle - last_pulse_cycle) < track_spacing_min)
      track_spacing_min = int'(released_cycle - last_pulse_cycle);
    last_pulse_cycle = released_cycle;
  endtask

  task automatic pulse_end(input real since);
    real width;
    width = $realtime - since;
    if (width < pulse_width_min) pulse_width_min = width;
    if (width > pulse_width_max) pulse_width_max = width;
  endtask

  always @(posedge track_up) if (coldstart) begin
    up_rise = $realtime;
    track_ups++;
    pulse_start("track_up", track_ups);
  end

  always @(posedge track_dn) if (coldstart) begin
    dn_rise = $realtime;
    track_downs++;
    pulse_start("track_dn", track_downs);
  end

  always @(negedge track_up) if (coldstart && track_ups > 0) pulse_end(up_rise);
  always @(negedge track_dn) if (coldstart && track_downs > 0) pulse_end(dn_rise);

  always @(track_preset) note("track_preset", int'(track_preset));

  always @(vt_revision) if (coldstart && released) begin
    note("vt_uv", int'(vt * 1.0e6));
    if (vt < vt_low_seen)  vt_low_seen  = vt;
    if (vt > vt_high_seen) vt_high_seen = vt;
  end

  // feedback edges in the last 32 reference cycles, counted apart from the
  // logic, and given with each band change
  int fb_in_cycle, fb_history [32], fb_slot;
  initial begin
    fb_in_cycle = 0;
    fb_slot     = 0;
    for (int k = 0; k < 32; k++) fb_history[k] = 0;
  end

  always @(posedge fb) fb_in_cycle++;

  always @(posedge ref_clk) begin
    fb_history[fb_slot] = fb_in_cycle;
    fb_slot             = (fb_slot + 1) % 32;
    fb_in_cycle         = 0;
  end

  function automatic int window_edges();
    int total;
    total = 0;
    for (int k = 0; k < 32; k++) total += fb_history[k];
    return total;
  endfunction

  // last reference rise before the stop, the origin of the watchdog delays
  always @(posedge ref_stopped) t_stop_rise = t_last_rise;

  // vi range once the bias is up, sampled on the feedback edges
  always @(posedge fb) if (coldstart && bias_ready) begin
    real v;
    v = vi_now();
    if (v < vi_low_seen)  vi_low_seen  = v;
    if (v > vi_high_seen) vi_high_seen = v;
    if (ref_stopped) begin
      if (v < vi_stop_low)  vi_stop_low  = v;
      if (v > vi_stop_high) vi_stop_high = v;
    end
  end

  // --------------------------------------------------------------------------
  // Cold start
  // --------------------------------------------------------------------------
  task automatic figure(input string name, input real value);
    $display("%s = %.6g", name, value);
  endtask

  function automatic real after_us(input real t, input real origin);
    return t < 0.0 ? -1.0 : (t - origin) * 1.0e6;
  endfunction

  task automatic report_coldstart();
    logic [7:0] status, track_value, count_value;
    int         track_count;
    logic       up_in_flight, dn_in_flight;
    @(negedge ref_clk);
    reg_addr = 4'd5;
    #(period / 4.0);
    status = reg_rdata;
    // A pulse is counted at its end, so one still high is not in the count.
    reg_addr = ADDRESS_TRACK;
    #(1.0e-12) track_value = reg_rdata;
    reg_addr = ADDRESS_TRACK_COUNT;
    #(1.0e-12) count_value = reg_rdata;
    track_count  = signed_count(track_value, count_value);
    up_in_flight = track_up;
    dn_in_flight = track_dn;
    figure("lock_time_us", after_us(t_lock, t_release));
    figure("band", real'(band));
    figure("pcode", real'(pcode));
    figure("vi_final", vi_now());
    figure("vp_final", vp_now());
    figure("cal_failed", real'(cal_failed));
    figure("lock", real'(lock));
    figure("loss_of_lock", real'(loss_of_lock));
    figure("status", real'(status));
    figure("lock_rises", real'(lock_rises));
    figure("lock_falls", real'(lock_falls));
    figure("band_changes", real'(band_changes));
    figure("vi_min", vi_low_seen);
    figure("vi_max", vi_high_seen);
    figure("cycles", real'(released_cycle));
    figure("search_cycle", real'(search_cycle));
    figure("track_ups", real'(track_ups));
    figure("track_downs", real'(track_downs));
    figure("track_both", real'(track_both));
    figure("track_unlocked", real'(track_unlocked));
    figure("track_in_stop", real'(track_in_stop));
    figure("track_spacing_min", real'(track_ups + track_downs > 1 ? track_spacing_min : -1));
    figure("track_width_min_ns", track_ups + track_downs > 0 ? pulse_width_min * 1.0e9 : -1.0);
    figure("track_width_max_ns", track_ups + track_downs > 0 ? pulse_width_max * 1.0e9 : -1.0);
    figure("track_count", real'(track_count));
    figure("track_up_in_flight", real'(up_in_flight));
    figure("track_dn_in_flight", real'(dn_in_flight));
    figure("track_register", real'(track_value));
    figure("track_limit", real'(track_limit_seen));
    figure("vt_final", vt);
    figure("vt_min", vt_low_seen < 1.0e8 ? vt_low_seen : vt);
    figure("vt_max", vt_high_seen > -1.0e8 ? vt_high_seen : vt);
    figure("vt_mid", vt_mid);
    figure("vt_low_end", vt_min);
    figure("vt_high_end", vt_max);
    if (stop_armed) begin
      figure("stop_lock_fall_ns", t_lock_fall < 0.0 ? -1.0 : (t_lock_fall - t_stop_rise) * 1.0e9);
      figure("stop_loss_rise_ns", t_loss_rise < 0.0 ? -1.0 : (t_loss_rise - t_stop_rise) * 1.0e9);
      figure("stop_fb_edges", real'(fb_in_stop));
      figure("stop_vi_min", vi_stop_low);
      figure("stop_vi_max", vi_stop_high);
      figure("relock_time_us", after_us(t_relock, t_ref_back));
    end
  endtask

  // up to three more writes this long after lock, in their order
  task automatic lock_writes();
    real after;
    int  address, data;
    for (int k = 1; k <= 3; k++) begin
      after   = real_arg($sformatf("lock_write%0d_us", k), -1.0) * 1.0e-6;
      address = int_arg($sformatf("lock_write%0d_addr", k), 0);
      data    = int_arg($sformatf("lock_write%0d_data", k), 0);
      if (after >= 0.0) begin
        wait (t_lock >= 0.0);
        if (t_lock + after > $realtime) #(t_lock + after - $realtime);
        write_register(4'(address), 8'(data));
        note($sformatf("write%0d", address), data);
      end
    end
  endtask

  // writes at fixed cycles after the release, up to eight
  task automatic scheduled_writes();
    int at [8];
    int address [8];
    int data [8];
    for (int k = 0; k < 8; k++) begin
      at[k]      = int_arg($sformatf("write%0d_cycle", k), -1);
      address[k] = int_arg($sformatf("write%0d_addr", k), 0);
      data[k]    = int_arg($sformatf("write%0d_data", k), 0);
    end
    for (int k = 0; k < 8; k++) if (at[k] >= 0) begin
      wait (released_cycle >= longint'(at[k]) - 1);
      write_register(4'(address[k]), 8'(data[k]));
      note($sformatf("write%0d", address[k]), data[k]);
    end
  endtask

  real  t_reset_release, ref_delay, stop_at, stop_after_lock, lock_write_after, after_lock, limit;
  real  speed_after, speed_new, speed_ramp, drift_after, drift_ramp;
  int   lock_write_address, lock_write_data, modulus_cycle, drift_steps;
  logic drift_done, drift_return;
  real  stop_after_drift;

  // ring speed moved to speed_new at once or in 100 steps over speed_ramp
  task automatic speed_change();
    real start;
    start = ring_scale;
    for (int k = 1; k <= 100; k++) begin
      if (speed_ramp > 0.0) #(speed_ramp / 100.0);
      ring_scale = k == 100 ? speed_new : start + (speed_new - start) * real'(k) / 100.0;
      speed_revision++;
      if (speed_ramp <= 0.0) break;
    end
  endtask

  // drift fraction moved to target in drift_steps steps over drift_ramp
  task automatic drift_ramp_to(input real target);
    real from;
    from = drift;
    for (int k = 1; k <= drift_steps; k++) begin
      #(drift_ramp / real'(drift_steps));
      drift = from + (target - from) * real'(k) / real'(drift_steps);
      drift_revision++;
    end
  endtask

  // drift fraction to the far end and back, or to the far end only
  task automatic drift_cycle();
    real start;
    start = drift;
    note("drift", 1);
    drift_ramp_to(1.0);
    note("drift", 2);
    if (drift_return) begin
      drift_ramp_to(start);
      note("drift", 0);
    end
    drift_done = 1'b1;
  endtask

  task automatic run_coldstart();

    t_reset_release    = real_arg("release_us", 0.2) * 1.0e-6;
    ref_delay          = real_arg("ref_delay_us", 0.0) * 1.0e-6;
    stop_at            = real_arg("stop_us", -1.0) * 1.0e-6;
    stop_after_lock    = real_arg("stop_after_lock_us", -1.0) * 1.0e-6;
    stop_length        = real_arg("stop_length_us", 5.0) * 1.0e-6;
    stop_high          = int_arg("stop_high", 0) != 0;
    lock_write_after   = real_arg("lock_write_us", -1.0) * 1.0e-6;
    lock_write_address = int_arg("lock_write_addr", 1);
    lock_write_data    = int_arg("lock_write_data", 0);
    modulus_cycle      = int_arg("modulus_cycle", 1);
    after_lock         = real_arg("after_lock_us", 2.0) * 1.0e-6;
    limit              = real_arg("max_us", 60.0) * 1.0e-6;
    speed_after        = real_arg("speed_step_us", -1.0) * 1.0e-6;
    speed_new          = real_arg("speed_step", ring_scale);
    speed_ramp         = real_arg("speed_ramp_us", 0.0) * 1.0e-6;
    drift_after        = real_arg("drift_after_us", -1.0) * 1.0e-6;
    drift_ramp         = real_arg("drift_ramp_us", 50.0) * 1.0e-6;
    drift_steps        = int_arg("drift_steps", 100);
    drift_return       = int_arg("drift_return", 1) != 0;
    stop_after_drift   = real_arg("stop_after_drift_us", -1.0) * 1.0e-6;
    drift_done         = 1'b0;
    assert (drift_after < 0.0 || (drifting && drift_ramp > 0.0 && drift_steps > 0))
      else $fatal(1, "a drift needs ring_table_far, a positive drift_ramp_us and drift_steps");

    // power-up: ring and pumps run from discharged nodes, logic in reset
    t_first    = ref_delay + period / 2.0;
    vi_start   = 0.0;
    count_start = 1;
    phase_start = 0.0;
    // The logic's flops start at zero, where a chip's start unknown and are
    // cleared by the asynchronous reset. The internal resets are forced high
    // for an instant so that rst_n falling gives them the edge that clears
    // every flop, with or without a reference.
    rst_n      = 1'b1;
    reg_we     = 1'b0;
    reg_addr   = 4'd6;
    reg_wdata  = '0;
    hold       = 1'b1;
    configured = 1'b1;
    force u_logic.reset_n    = 1'b1;
    force u_logic.fb_reset_n = 1'b1;
    #(0.5e-12);
    release u_logic.reset_n;
    release u_logic.fb_reset_n;
    #(0.5e-12) rst_n = 1'b0;

    // Calibration ends after the given count of updates in place of the
    // sequencer's own, as a logic built with that count would.
    if (updates > 0)
      force u_logic.u_sequencer.updates_full = u_logic.u_sequencer.lms_update
                                             && u_logic.u_sequencer.updates == 5'(updates - 1);
    #(1.0e-12) hold = 1'b0;
    #(t_reset_release - $realtime);
    rst_n     = 1'b1;
    t_release = $realtime;
    released  = 1'b1;
    note("release", 1);
    if (stop_at >= 0.0) begin
      stop_time  = t_release + stop_at;
      stop_armed = 1'b1;
    end

    fork
      begin
        if (modulus_cycle >= 0) begin
          wait (released_cycle >= longint'(modulus_cycle) - 1);
          write_register(4'd1, 8'(m));
          note("write1", m);
        end
      end
      scheduled_writes();
      begin
        if (stop_after_lock >= 0.0) begin
          wait (t_lock >= 0.0);
          stop_time  = t_lock + stop_after_lock;
          stop_armed = 1'b1;
        end
      end
      begin
        if (speed_after >= 0.0) begin
          wait (t_lock >= 0.0);
          #(t_lock + speed_after - $realtime);
          note("speed_change", 1);
          speed_change();
          note("speed_change", 0);
        end
      end
      begin
        if (drift_after >= 0.0) begin
          wait (t_lock >= 0.0);
          #(t_lock + drift_after - $realtime);
          drift_cycle();
          if (stop_after_drift >= 0.0) begin
            stop_time  = $realtime + stop_after_drift;
            stop_armed = 1'b1;
          end
        end
      end
      begin
        if (lock_write_after >= 0.0) begin
          wait (t_lock >= 0.0);
          #(t_lock + lock_write_after - $realtime);
          write_register(4'(lock_write_address), 8'(lock_write_data));
          note($sformatf("write%0d", lock_write_address), lock_write_data);
        end
      end
      lock_writes();
    join_none

    // run until lock has held long enough after the last planned event
    fork
      begin
        wait (t_lock >= 0.0);
        if (drift_after >= 0.0 && stop_after_drift >= 0.0) begin
          wait (drift_done);
          wait (t_relock >= 0.0);
          #(t_relock + after_lock - $realtime);
        end else if (drift_after >= 0.0) begin
          wait (drift_done);
          #(after_lock);
        end else if (speed_after >= 0.0) begin
          #(t_release + limit - $realtime);
        end else if (stop_armed || stop_after_lock >= 0.0) begin
          wait (stop_armed);
          wait (t_relock >= 0.0);
          #(t_relock + after_lock - $realtime);
        end else begin
          #(t_lock + after_lock + (lock_write_after > 0.0 ? lock_write_after : 0.0) - $realtime);
        end
      end
      #(t_release + limit - $realtime);
    join_any
    report_coldstart();
    $fclose(csv);
    if (t_lock < 0.0) $display("coldstart: no lock within %.1f us", limit * 1.0e6);
    else              $display("model done: coldstart, lock = %0d", lock);
    $finish;
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------
  initial begin
    real t_start, t_target, n_total;
    int  n_edges;

    // parameters, SI units
    if (!$value$plusargs("mode=%s", mode)) mode = "study";
    coldstart     = mode == "coldstart";
    updates       = int_arg("updates", 0);
    m             = int_arg("m", 8);
    fref          = real_arg("fref", 50.0e6);
    period        = 1.0 / fref;
    fvco          = real_arg("fvco", 2.0 * real'(m) * fref);
    kvi           = real_arg("kvi", 300.0e6 * fvco / 800.0e6);
    kvp           = real_arg("kvp", 200.0e6 * fvco / 800.0e6);
    band_ratio    = real_arg("band_ratio", 1.10);
    vi0           = real_arg("vi0", 0.85);
    vmid          = real_arg("vmid", 0.85);
    vdd           = real_arg("vdd", 1.8);
    ii            = real_arg("ii", 5.0e-6);
    ci            = real_arg("ci", 8.0e-12);
    ip_unit       = real_arg("ip_unit", 2.2e-6);
    rp            = real_arg("rp", 20.0e3);
    cp            = real_arg("cp", 1.0e-12);
    t_reset       = real_arg("t_reset", 120.0e-12);
    t_div         = real_arg("t_div", 0.0);
    t_bb          = real_arg("t_bb", 50.0e-12);
    t_bias        = real_arg("t_bias", 1.0e-6);
    pump_mismatch = real_arg("pump_mismatch", 0.0);
    prop_mismatch = real_arg("prop_mismatch", 0.0);
    phase_step    = real_arg("phase_step_ps", 1000.0) * 1.0e-12;
    pm_amplitude  = real_arg("pm_amplitude_ps", 0.0) * 1.0e-12;
    pm_frequency  = real_arg("pm_frequency", 0.0);
    jitter_rms    = real_arg("jitter_ps", 0.0) * 1.0e-12;
    ring_scale    = real_arg("ring_scale", 1.0);
    kvi_scale     = real_arg("kvi_scale", 1.0);
    kvp_scale     = real_arg("kvp_scale", 1.0);
    vi_min        = real_arg("vi_min", coldstart ? 0.2 : -1.0e9);
    vi_max        = real_arg("vi_max", coldstart ? 1.6 : 1.0e9);
    vp_min        = real_arg("vp_min", coldstart ? 0.2 : -1.0e9);
    vp_max        = real_arg("vp_max", coldstart ? 1.6 : 1.0e9);

    // Tracking path. The pump steps and the window thresholds are the design
    // values (0.33 mV a pulse, vmid -/+ 0.15 V) until their benches give them.
    kvt                = real_arg("kvt", 0.0);
    vt_mid             = real_arg("vt_mid", vmid);
    vt_min             = real_arg("vt_min", 0.35);
    vt_max             = real_arg("vt_max", vdd - 0.45);
    step_up            = real_arg("track_step_up", 0.33e-3);
    step_down          = real_arg("track_step_down", 0.33e-3);
    leakage            = real_arg("track_leak", 0.0);
    window_half        = real_arg("window_half", 0.15);
    window_offset_low  = real_arg("window_offset_low", 0.0);
    window_offset_high = real_arg("window_offset_high", 0.0);
    t_window           = real_arg("t_window", 1.0e-9);
    pcode_preset  = int_arg("pcode", 16);
    band_preset   = int_arg("band", 8);
    weight        = int_arg("g", -1);
    cycles        = int_arg("cycles", 400);
    seed          = int_arg("seed", 1);
    lms           = int_arg("lms", 0);
    dither        = int_arg("dither", 0);
    dither_start  = int_arg("dither_start", 0);
    dither_stop   = int_arg("dither_stop", 0);
    track_burst       = int_arg("track_burst", 0);
    track_sign        = int_arg("track_sign", 1);
    track_burst_cycle = int_arg("track_burst_cycle", 0);
    track_spacing     = int_arg("track_spacing", 16);
    assert (track_burst >= 0 && (track_sign == 1 || track_sign == -1) && track_spacing >= 2)
      else $fatal(1, "track burst of %0d pulses, sign %0d, spacing %0d", track_burst, track_sign, track_spacing);
    if (!$value$plusargs("scheme=%s", scheme)) scheme = "pair";
    if (!$value$plusargs("csv=%s", csv_path)) csv_path = "model.csv";
    measured = $value$plusargs("ring_table=%s", table_path) != 0;
    if (measured) load_table(table_path, table_vi, table_f, table_kvp, table_vp);
    drifting       = $value$plusargs("ring_table_far=%s", far_path) != 0;
    drift          = real_arg("drift", 0.0);
    drift_revision = 0;
    if (drifting) begin
      assert (measured) else $fatal(1, "ring_table_far needs ring_table");
      load_table(far_path, far_vi, far_f, far_kvp, far_vp);
      assert (far_vi == table_vi && far_vp == table_vp)
        else $fatal(1, "%s: vi points or vp differ from %s", far_path, table_path);
    end
    assert (drift >= 0.0 && drift <= 1.0 && (drifting || drift == 0.0))
      else $fatal(1, "drift = %f needs ring_table_far and lies within 0 to 1", drift);
    tracking = $value$plusargs("track_table=%s", track_path) != 0;
    if (tracking) begin
      assert (measured || !coldstart) else $fatal(1, "a cold start's track_table needs ring_table");
      load_track(track_path, track_vt, track_ratio);
      far_vt    = track_vt;
      far_ratio = track_ratio;
      vt_mid    = track_vt[2];
      vt_min    = track_vt[0];
      vt_max    = track_vt[4];
    end
    if ($value$plusargs("track_table_far=%s", track_far_path)) begin
      assert (tracking && drifting) else $fatal(1, "track_table_far needs track_table and ring_table_far");
      load_track(track_far_path, far_vt, far_ratio);
      assert (far_vt == track_vt) else $fatal(1, "%s: vt points differ from %s", track_far_path, track_path);
    end else begin
      assert (!(tracking && drifting)) else $fatal(1, "a drift with a track table needs track_table_far");
    end
    assert (vt_min < vt_mid && vt_mid < vt_max && step_up >= 0.0 && step_down >= 0.0)
      else $fatal(1, "vt range %f to %f V about %f V or the pump steps are wrong", vt_min, vt_max, vt_mid);
    // the leakage tick last, which starts the pump's leakage process
    leak_tick = real_arg("track_leak_tick", 1.0e-6);
    stop_time   = -1.0;
    stop_length = 0.0;
    stop_high   = 1'b0;
    t_first     = period / 2.0;
    vi_start    = vi0;

    assert (mode == "study" || mode == "coldstart") else $fatal(1, "unknown mode %s", mode);
    assert (updates == 0 || (updates >= 2 && updates <= 31)) else $fatal(1, "updates = %0d out of range", updates);
    assert (scheme == "pair" || scheme == "frequency") else $fatal(1, "unknown scheme %s", scheme);
    assert (m >= 4 && m <= 8) else $fatal(1, "M = %0d is outside 4 to 8", m);
    assert (phase_step - t_div > -period / 4.0 && phase_step < period / 4.0)
      else $fatal(1, "initial phase error out of range");
    assert (ring_scale > 0.0 && kvi_scale > 0.0 && kvp_scale > 0.0)
      else $fatal(1, "ring and gain scales must be positive");
    frequency_scheme = scheme == "frequency";

    csv = $fopen(csv_path, "w");
    assert (csv != 0) else $fatal(1, "cannot open %s", csv_path);
    $fdisplay(csv, "cycle,time_ns,offset_ps,vi,vp,pcode,window_cycle,window_sum,window_end,mod,bb,dither,cal_failed");

    if (coldstart) begin
      close_edge = 0;
      t_close    = 0.0;
      run_coldstart();
    end else begin
      hold       = 1'b1;
      configured = 1'b1;

      // reset and presets, with the analog blocks held as an initial condition
      rst_n     = 1'b0;
      reg_we    = 1'b0;
      reg_addr  = '0;
      reg_wdata = '0;
      @(negedge ref_clk) rst_n = 1'b1;
      study_preset = 1'b1;
      repeat (2) @(posedge ref_clk);
      // BAND and PCODE load only with their override bit. In manual mode the
      // LMS runs whatever that bit, so a study still trims from its preset.
      write_register(4'd0, control_word(1'b0));
      write_register(4'd1, 8'(m));
      write_register(4'd2, 8'h80 | 8'(band_preset));
      write_register(4'd3, 8'h80 | 8'(pcode_preset));
      if (weight >= 0) write_register(4'd4, 8'(weight));

      // The loop closes on a reference edge once the bias has settled. The
      // ring, prescaler and counter start low, so that no edge is counted at
      // the start, and the first fb edge lands phase_step after the reference
      // edge with the ring at fvco. The start moves by half a ring period for a
      // low ring and by a whole one for an odd count of ring edges.
      close_edge = int'(cycle) + 2 + int'($ceil(t_bias / period));
      t_close    = period / 2.0 + real'(close_edge) * period;
      t_target   = t_close + phase_step - t_div;
      t_start    = t_close - period / 2.0;
      n_total    = (t_target - t_start) * fvco;
      if (real'(int'($ceil(n_total))) - n_total < 0.5) t_start += 0.5 / fvco;
      n_total    = (t_target - t_start) * fvco;
      if (int'($ceil(n_total)) % 2 == 0) t_start += 1.0 / fvco;
      n_total     = (t_target - t_start) * fvco;
      n_edges     = int'($ceil(n_total));
      phase_start = real'(n_edges) - n_total;
      count_start = (n_edges + 1) / 2;

      #(t_start - $realtime) hold = 1'b0;
      study_preset = 1'b0;
      if (track_burst > 0) fork track_burst_run(); join_none

      // calibration on later, and the run
      if (dither != 0 || lms != 0) begin
        wait (cycle >= longint'(close_edge) + longint'(dither_start));
        write_register(4'd0, control_word(1'b1));
      end
      if (frequency_scheme && dither != 0) begin
        wait (cycle % 32 == 31 && cycle >= longint'(close_edge) + longint'(dither_start));
        @(negedge ref_clk) study_running = 1'b1;
      end
      if (dither_stop > dither_start) begin
        wait (cycle >= longint'(close_edge) + longint'(dither_stop));
        write_register(4'd0, control_word(1'b0));
        study_running = 1'b0;
      end
      wait (cycle >= longint'(close_edge) + longint'(cycles));
      @(negedge ref_clk);
      #1.0e-12;
      $fclose(csv);
      $display("model done: cycles = %0d, pcode = %0d, cal_failed = %0d", cycles, pcode, cal_failed);
      $finish;
    end
  end

endmodule
