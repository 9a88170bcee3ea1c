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
  int     m, pcode_preset, band_preset, weight, cycles, seed, lms, dither, dither_start, dither_stop;
  logic   frequency_scheme;
  string  csv_path, scheme;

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
  // Nets
  // --------------------------------------------------------------------------
  logic       ref_clk, fb, bb, rst_n, reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [3:0] mod, band, counter_mod, study_mod;
  logic [4:0] pcode;
  logic       preset, bias_en, cal_failed, bias_ready;
  logic       up, dn, ring_clk, prescaler_q;
  logic       hold;
  logic       configured;
  int         close_edge;
  int         count_start;
  real        phase_start;
  real        vi_time, vi_value, vi_slope, vp_time, vp_value, vp_target, vp_tau;
  int         vi_revision, vp_revision;

  // --------------------------------------------------------------------------
  // Blocks
  // --------------------------------------------------------------------------
  belq_model_reference u_reference (
    .period       (period),
    .t_first      (period / 2.0),
    .pm_amplitude (pm_amplitude),
    .pm_frequency (pm_frequency),
    .jitter_rms   (jitter_rms),
    .seed         (seed),
    .run          (configured),
    .ref_clk      (ref_clk)
  );

  belq_logic u_logic (
    .ref_clk    (ref_clk),
    .fb         (fb),
    .bb         (bb),
    .rst_n      (rst_n),
    .reg_we     (reg_we),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .mod        (mod),
    .band       (band),
    .pcode      (pcode),
    .preset     (preset),
    .bias_en    (bias_en),
    .cal_failed (cal_failed)
  );

  belq_model_bias u_bias (
    .bias_en  (bias_en),
    .t_settle (t_bias),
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
    .up          (up),
    .dn          (dn),
    .preset      (preset),
    .enable      (bias_ready),
    .hold        (hold),
    .current     (ii),
    .capacitance (ci),
    .mismatch    (pump_mismatch),
    .vmid        (vmid),
    .vdd         (vdd),
    .vi_start    (vi0),
    .vi_time     (vi_time),
    .vi_value    (vi_value),
    .vi_slope    (vi_slope),
    .revision    (vi_revision)
  );

  belq_model_cp_prop u_cp_prop (
    .up           (up),
    .dn           (dn),
    .pcode        (pcode),
    .enable       (bias_ready),
    .hold         (hold),
    .unit_current (ip_unit),
    .resistance   (rp),
    .capacitance  (cp),
    .mismatch     (prop_mismatch),
    .vmid         (vmid),
    .vdd          (vdd),
    .vp_time      (vp_time),
    .vp_value     (vp_value),
    .vp_target    (vp_target),
    .vp_tau       (vp_tau),
    .revision     (vp_revision)
  );

  belq_model_ring u_ring (
    .band        (band),
    .hold        (hold),
    .fvco        (fvco),
    .band_ratio  (band_ratio),
    .band_fit    (band_preset),
    .kvi         (kvi),
    .kvp         (kvp),
    .vi0         (vi0),
    .vmid        (vmid),
    .phase_start (phase_start),
    .vi_time     (vi_time),
    .vi_value    (vi_value),
    .vi_slope    (vi_slope),
    .vi_revision (vi_revision),
    .vp_time     (vp_time),
    .vp_value    (vp_value),
    .vp_target   (vp_target),
    .vp_tau      (vp_tau),
    .vp_revision (vp_revision),
    .clk         (ring_clk)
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
  // Register port
  // --------------------------------------------------------------------------
  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_we    = 1'b0;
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
  // Run
  // --------------------------------------------------------------------------
  initial begin
    real t_start, t_target, n_total;
    int  n_edges;

    // parameters, SI units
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
    pcode_preset  = int_arg("pcode", 16);
    band_preset   = int_arg("band", 8);
    weight        = int_arg("g", -1);
    cycles        = int_arg("cycles", 400);
    seed          = int_arg("seed", 1);
    lms           = int_arg("lms", 0);
    dither        = int_arg("dither", 0);
    dither_start  = int_arg("dither_start", 0);
    dither_stop   = int_arg("dither_stop", 0);
    if (!$value$plusargs("scheme=%s", scheme)) scheme = "pair";
    if (!$value$plusargs("csv=%s", csv_path)) csv_path = "model.csv";

    assert (scheme == "pair" || scheme == "frequency") else $fatal(1, "unknown scheme %s", scheme);
    assert (m >= 4 && m <= 8) else $fatal(1, "M = %0d is outside 4 to 8", m);
    assert (phase_step - t_div > -period / 4.0 && phase_step < period / 4.0)
      else $fatal(1, "initial phase error out of range");
    frequency_scheme = scheme == "frequency";

    csv = $fopen(csv_path, "w");
    assert (csv != 0) else $fatal(1, "cannot open %s", csv_path);
    $fdisplay(csv, "cycle,time_ns,offset_ps,vi,vp,pcode,window_cycle,window_sum,window_end,mod,bb,dither,cal_failed");
    hold       = 1'b1;
    configured = 1'b1;

    // reset and presets, with the analog blocks held as an initial condition
    rst_n     = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = '0;
    reg_wdata = '0;
    @(negedge ref_clk) rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);
    write_register(3'd1, 8'(m));
    write_register(3'd2, 8'(band_preset));
    write_register(3'd3, 8'(pcode_preset));
    if (weight >= 0) write_register(3'd4, 8'(weight));
    write_register(3'd0, control_word(1'b0));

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

    // calibration on later, and the run
    if (dither != 0 || lms != 0) begin
      wait (cycle >= longint'(close_edge) + longint'(dither_start));
      write_register(3'd0, control_word(1'b1));
    end
    if (frequency_scheme && dither != 0) begin
      wait (cycle % 32 == 31 && cycle >= longint'(close_edge) + longint'(dither_start));
      @(negedge ref_clk) study_running = 1'b1;
    end
    if (dither_stop > dither_start) begin
      wait (cycle >= longint'(close_edge) + longint'(dither_stop));
      write_register(3'd0, control_word(1'b0));
      study_running = 1'b0;
    end
    wait (cycle >= longint'(close_edge) + longint'(cycles));
    @(negedge ref_clk);
    #1.0e-12;
    $fclose(csv);
    $display("model done: cycles = %0d, pcode = %0d, cal_failed = %0d", cycles, pcode, cal_failed);
    $finish;
  end

endmodule
