// ============================================================================
// tb_belq_track.sv            Tracking logic and its registers, self-checking
// ============================================================================
`timescale 1ns / 1ps

module tb_belq_track;

  localparam real PERIOD_NS = 20.0;

  // STEP register values
  localparam logic [3:0] STEP_BIAS         = 4'd1;
  localparam logic [3:0] STEP_SEARCH       = 4'd2;
  localparam logic [3:0] STEP_SETTLE       = 4'd3;
  localparam logic [3:0] STEP_CALIBRATE    = 4'd4;
  localparam logic [3:0] STEP_LOCKED       = 4'd8;
  localparam logic [3:0] STEP_NO_REFERENCE = 4'd10;

  // register map
  localparam logic [3:0] ADDRESS_STATUS      = 4'd5;
  localparam logic [3:0] ADDRESS_TRACK       = 4'd7;
  localparam logic [3:0] ADDRESS_TRACK_COUNT = 4'd8;

  logic        clk;
  logic        reset_n;
  logic        reg_we;
  logic [3:0]  reg_addr;
  logic [7:0]  reg_wdata;
  logic [7:0]  reg_rdata;
  logic        sequence_lock;
  logic        stopped;
  logic        reference_lost;
  logic [3:0]  step;
  logic        vi_high;
  logic        vi_low;
  logic        track_up;
  logic        track_dn;
  logic        track_preset;
  logic        track_enable;
  logic        clear_limit;
  logic [11:0] count;
  logic        limit;

  // first synchronized sample of the stopped flag, as in belq_logic
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) reference_lost <= 1'b0;
    else          reference_lost <= stopped;

  // --------------------------------------------------------------------------
  // Tracking logic and the register block behind it
  // --------------------------------------------------------------------------
  belq_track u_track (
    .clk          (clk),
    .reset_n      (reset_n),
    .enable       (track_enable),
    .lock           (sequence_lock),
    .stopped        (stopped),
    .reference_lost (reference_lost),
    .step           (step),
    .clear_limit  (clear_limit),
    .vi_high      (vi_high),
    .vi_low       (vi_low),
    .track_up     (track_up),
    .track_dn     (track_dn),
    .track_preset (track_preset),
    .count        (count),
    .limit        (limit)
  );

  /* verilator lint_off PINCONNECTEMPTY */
  belq_registers u_registers (
    .clk            (clk),
    .reset_n        (reset_n),
    .reg_we         (reg_we),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_rdata      (reg_rdata),
    .enable         (),
    .auto_sequence  (),
    .dither_enable  (),
    .lms_enable     (),
    .relock         (),
    .control_write  (),
    .modulus        (),
    .modulus_change (),
    .band           (),
    .band_override  (),
    .pcode_write    (),
    .pcode_value    (),
    .pcode_override (),
    .weight         (),
    .clear_loss     (),
    .clear_failure  (),
    .track_enable   (track_enable),
    .clear_limit    (clear_limit),
    .band_load      (1'b0),
    .band_next      (4'd0),
    .pcode          (5'd16),
    .lock           (sequence_lock),
    .loss_of_lock   (1'b0),
    .cal_failed     (1'b0),
    .search_done    (1'b0),
    .step           (step),
    .track_count    (count),
    .track_limit    (limit)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // --------------------------------------------------------------------------
  // Clock, stoppable like the reference
  // --------------------------------------------------------------------------
  logic clock_run;

  initial begin
    clk       = 1'b0;
    clock_run = 1'b1;
    forever begin
      #(PERIOD_NS / 2.0);
      if (clock_run) clk = 1'b1;
      #(PERIOD_NS / 2.0);
      clk = 1'b0;
    end
  end

  // --------------------------------------------------------------------------
  // Pulse monitor
  // --------------------------------------------------------------------------
  int  cycle;
  int  up_pulses;
  int  down_pulses;
  int  last_rise;
  int  spacing_min;
  int  width_max;
  int  both_seen;
  int  width;

  always @(posedge clk) cycle++;

  always @(posedge clk) begin
    #1.0;
    if (track_up && track_dn) both_seen++;
    if (track_up || track_dn) begin
      width++;
      if (width > width_max) width_max = width;
    end else begin
      width = 0;
    end
  end

  task automatic note_rise();
    if (last_rise >= 0 && cycle - last_rise < spacing_min) spacing_min = cycle - last_rise;
    last_rise = cycle;
  endtask

  always @(posedge track_up) begin up_pulses++;   note_rise(); end
  always @(posedge track_dn) begin down_pulses++; note_rise(); end

  task automatic clear_monitor();
    up_pulses   = 0;
    down_pulses = 0;
    last_rise   = -1;
    spacing_min = 1 << 30;
    width_max   = 0;
    both_seen   = 0;
  endtask

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  int checks;
  int failures;

  task automatic check(input string name, input int found, input int expected);
    checks++;
    if (found == expected) begin
      $display("track_tb: pass %s found %0d expected %0d", name, found, expected);
    end else begin
      failures++;
      $display("track_tb: fail %s found %0d expected %0d", name, found, expected);
    end
  endtask

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  task automatic cycles(input int count_cycles);
    repeat (count_cycles) @(posedge clk);
    @(negedge clk);
  endtask

  // exactly samples rising edges see the flag
  task automatic hold(input bit high, input bit low, input int samples);
    @(negedge clk);
    vi_high = high;
    vi_low  = low;
    repeat (samples) @(posedge clk);
    @(negedge clk);
    vi_high = 1'b0;
    vi_low  = 1'b0;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk);
    reg_we    = 1'b0;
    reg_wdata = 8'h00;
  endtask

  int read_value;

  task automatic read_register(input logic [3:0] address);
    reg_addr = address;
    #0.1;
    read_value = int'(reg_rdata);
  endtask

  function automatic int signed_count();
    return int'($signed(count));
  endfunction

  // count as read through TRACK and TRACK_COUNT
  task automatic read_count();
    int high;
    read_register(ADDRESS_TRACK);
    high = read_value >> 4;
    read_register(ADDRESS_TRACK_COUNT);
    read_value = int'($signed(12'(high << 8 | read_value)));
  endtask

  task automatic enter_lock();
    @(negedge clk);
    step          = STEP_LOCKED;
    sequence_lock = 1'b1;
    cycles(2);
  endtask

  task automatic new_search();
    @(negedge clk);
    sequence_lock = 1'b0;
    step          = STEP_SEARCH;
    cycles(4);
    step = STEP_SETTLE;
    cycles(2);
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------
  int value;

  initial begin
    checks        = 0;
    failures      = 0;
    cycle         = 0;
    width         = 0;
    reset_n       = 1'b0;
    reg_we        = 1'b0;
    reg_addr      = 4'd0;
    reg_wdata     = 8'h00;
    sequence_lock = 1'b0;
    stopped       = 1'b0;
    step          = STEP_BIAS;
    vi_high       = 1'b0;
    vi_low        = 1'b0;
    clear_monitor();
    #(3.0 * PERIOD_NS);
    @(negedge clk) reset_n = 1'b1;
    cycles(2);

    // reset values
    read_register(ADDRESS_TRACK);
    check("reset_track_register", read_value, 8'h01);
    read_register(ADDRESS_TRACK_COUNT);
    check("reset_track_count_register", read_value, 8'h00);
    read_register(ADDRESS_STATUS);
    check("reset_status_limit", read_value >> 5 & 1, 0);
    check("preset_in_bias", int'(track_preset), 1);
    value = 0;
    for (int address = 9; address < 16; address++) begin
      read_register(4'(address));
      value |= read_value;
    end
    check("unused_addresses_read_zero", value, 0);

    // search, then settling: the preset follows the search alone
    new_search();
    check("preset_after_search", int'(track_preset), 0);
    @(negedge clk) step = STEP_CALIBRATE;
    cycles(20);
    check("no_preset_in_calibration", int'(track_preset), 0);

    // no pulse before lock, in either direction
    clear_monitor();
    @(negedge clk) step = STEP_LOCKED;
    hold(1'b1, 1'b0, 100);
    hold(1'b0, 1'b1, 100);
    check("no_pulse_before_lock", up_pulses + down_pulses, 0);

    // first pulse after 8 samples, then one every 16 cycles
    enter_lock();
    clear_monitor();
    @(negedge clk) vi_high = 1'b1;
    value = cycle;
    wait (track_up === 1'b1);
    check("first_pulse_latency", cycle - value, 9);
    hold(1'b1, 1'b0, 16 * 10 - 1);
    cycles(2);
    check("up_pulses_in_168_samples", up_pulses, 11);
    check("up_spacing_min", spacing_min, 16);
    check("pulse_width_max", width_max, 1);
    check("count_after_11_up", signed_count(), 11);
    read_count();
    check("count_read_back_11", read_value, 11);
    cycles(20);

    clear_monitor();
    @(negedge clk) vi_low = 1'b1;
    value = cycle;
    wait (track_dn === 1'b1);
    check("first_down_latency", cycle - value, 9);
    hold(1'b0, 1'b1, 16 * 15 - 1);
    cycles(2);
    check("down_pulses_in_248_samples", down_pulses, 16);
    check("down_spacing_min", spacing_min, 16);
    check("count_after_16_down", signed_count(), -5);
    read_count();
    check("count_read_back_minus_5", read_value, -5);
    read_register(ADDRESS_TRACK);
    check("track_register_high_bits", read_value >> 4, 4'hF);
    read_register(ADDRESS_TRACK_COUNT);
    check("track_count_register", read_value, 8'hFB);
    cycles(20);

    // 8 samples on one side give a pulse, 7 do not
    clear_monitor();
    hold(1'b1, 1'b0, 7);
    cycles(20);
    hold(1'b0, 1'b1, 7);
    cycles(20);
    check("seven_samples_no_pulse", up_pulses + down_pulses, 0);
    hold(1'b1, 1'b0, 8);
    cycles(20);
    check("eight_high_one_up", up_pulses, 1);
    check("eight_high_no_down", down_pulses, 0);
    hold(1'b0, 1'b1, 8);
    cycles(20);
    check("eight_low_one_down", down_pulses, 1);
    check("eight_low_total_up", up_pulses, 1);

    // a gap in the run restarts the history
    clear_monitor();
    hold(1'b1, 1'b0, 5);
    hold(1'b1, 1'b0, 5);
    cycles(20);
    check("broken_run_no_pulse", up_pulses, 0);

    // history restarts after a pulse: 8 + 7 samples give one pulse, 8 + 8 two
    clear_monitor();
    hold(1'b1, 1'b0, 8 + 7);
    cycles(20);
    check("history_restart_one", up_pulses, 1);
    clear_monitor();
    hold(1'b1, 1'b0, 8 + 16);
    cycles(20);
    check("history_restart_two", up_pulses, 2);

    // both flags at once give neither pulse
    clear_monitor();
    hold(1'b1, 1'b1, 200);
    cycles(20);
    check("both_flags_no_pulse", up_pulses + down_pulses, 0);

    // tracking disabled by TRACK, then enabled again
    clear_monitor();
    write_register(ADDRESS_TRACK, 8'h00);
    read_register(ADDRESS_TRACK);
    check("track_enable_cleared", read_value & 1, 0);
    hold(1'b1, 1'b0, 100);
    check("disabled_no_pulse", up_pulses, 0);
    write_register(ADDRESS_TRACK, 8'h01);
    hold(1'b1, 1'b0, 8);
    cycles(20);
    check("enabled_again_one_pulse", up_pulses, 1);

    // writes never move the count
    value = signed_count();
    write_register(ADDRESS_TRACK, 8'hF3);
    write_register(ADDRESS_TRACK_COUNT, 8'h55);
    write_register(ADDRESS_STATUS, 8'hFF);
    write_register(ADDRESS_TRACK, 8'h01);
    check("writes_keep_count", signed_count() - value, 0);
    read_register(ADDRESS_TRACK);
    check("track_write_keeps_high_bits", read_value >> 4, (value >> 8) & 4'hF);

    // no pulse while the reference is stopped, and a pulse is cut
    clear_monitor();
    @(negedge clk) stopped = 1'b1;
    hold(1'b1, 1'b0, 100);
    check("stopped_no_pulse", up_pulses, 0);
    @(negedge clk) stopped = 1'b0;
    cycles(20);
    @(negedge clk) vi_high = 1'b1;
    wait (track_up === 1'b1);
    #1.0 clock_run = 1'b0;
    #(5.0 * PERIOD_NS);
    check("pulse_held_without_edge", int'(track_up), 1);
    stopped = 1'b1;
    #1.0;
    check("stopped_cuts_pulse", int'(track_up), 0);
    #(5.0 * PERIOD_NS);
    vi_high   = 1'b0;
    clock_run = 1'b1;
    cycles(4);
    stopped = 1'b0;
    cycles(20);

    // a pulse decided before a stop starts on the first edge after it, cut
    clear_monitor();
    value = signed_count();
    @(negedge clk) vi_high = 1'b1;
    wait (track_up === 1'b1);
    repeat (15) @(posedge clk);
    #1.0 clock_run = 1'b0;
    #(5.0 * PERIOD_NS);
    stopped = 1'b1;
    #(5.0 * PERIOD_NS);
    clock_run = 1'b1;
    @(posedge clk);
    #1.0;
    check("pulse_after_stop_decided", int'(u_track.pulse_up), 1);
    check("pulse_after_stop_cut", int'(track_up), 0);
    @(negedge clk) vi_high = 1'b0;
    cycles(4);
    stopped = 1'b0;
    cycles(20);
    check("pulse_after_stop_not_counted", signed_count() - value, 1);
    check("pulses_seen_around_stop", up_pulses, 1);

    // a reference loss with relock clear keeps vt and the count
    value = signed_count();
    @(negedge clk) sequence_lock = 1'b0;
    step = STEP_NO_REFERENCE;
    cycles(10);
    step = STEP_SETTLE;
    cycles(150);
    check("no_preset_at_settling_reentry", int'(track_preset), 0);
    check("count_kept_at_reentry", signed_count() - value, 0);
    enter_lock();

    // limit at 4096 cycles outside, never at 4095, either side
    write_register(ADDRESS_STATUS, 8'h20);
    hold(1'b1, 1'b0, 4095);
    cycles(4);
    check("limit_high_4095", int'(limit), 0);
    hold(1'b1, 1'b0, 4096);
    cycles(4);
    check("limit_high_4096", int'(limit), 1);
    read_register(ADDRESS_STATUS);
    check("limit_in_status", read_value >> 5 & 1, 1);
    read_register(ADDRESS_TRACK);
    check("limit_in_track", read_value >> 1 & 1, 1);
    write_register(ADDRESS_STATUS, 8'h1F);
    check("limit_kept_other_bits", int'(limit), 1);
    write_register(ADDRESS_STATUS, 8'h20);
    check("limit_cleared", int'(limit), 0);
    hold(1'b0, 1'b1, 4095);
    cycles(4);
    check("limit_low_4095", int'(limit), 0);
    hold(1'b0, 1'b1, 4096);
    cycles(4);
    check("limit_low_4096", int'(limit), 1);
    write_register(ADDRESS_STATUS, 8'h20);
    @(negedge clk) vi_high = 1'b1;
    repeat (3000) @(posedge clk);
    @(negedge clk) {vi_high, vi_low} = 2'b01;
    repeat (3000) @(posedge clk);
    @(negedge clk) vi_low = 1'b0;
    cycles(4);
    check("limit_side_change", int'(limit), 0);
    @(negedge clk) sequence_lock = 1'b0;
    hold(1'b1, 1'b0, 5000);
    cycles(4);
    check("limit_not_before_lock", int'(limit), 0);
    enter_lock();

    // a new search presets and clears the count
    new_search();
    check("count_cleared_by_search", signed_count(), 0);
    check("preset_ends_after_search", int'(track_preset), 0);
    enter_lock();

    // saturation at 2047 and -2048
    clear_monitor();
    hold(1'b1, 1'b0, 8 + 16 * 2049);
    cycles(2);
    check("up_pulses_past_saturation", up_pulses, 2050);
    check("count_saturates_high", signed_count(), 2047);
    read_count();
    check("count_read_back_high", read_value, 2047);
    new_search();
    enter_lock();
    clear_monitor();
    hold(1'b0, 1'b1, 8 + 16 * 2050);
    cycles(2);
    check("down_pulses_past_saturation", down_pulses, 2051);
    check("count_saturates_low", signed_count(), -2048);
    read_count();
    check("count_read_back_low", read_value, -2048);
    check("never_both", both_seen, 0);

    $display("track_tb: checks = %0d", checks);
    $display("track_tb: failures = %0d", failures);
    $display("track_tb: done");
    $finish;
  end

endmodule
