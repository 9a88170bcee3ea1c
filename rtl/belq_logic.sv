// ============================================================================
// belq_logic.sv               BELQ loop logic
// ============================================================================
module belq_logic #(
  parameter logic [7:0] CONTROL_RESET = 8'h1F,
  parameter logic [3:0] MODULUS_RESET = 4'd8,
  parameter logic [3:0] BAND_RESET    = 4'd8,
  parameter logic [5:0] WEIGHT_RESET  = 6'd8,
  parameter int         UPDATES       = 24,
  parameter int         DELAY_STAGES  = 2
) (
  // both clocks are also sampled as data by the phase window
  /* verilator lint_off SYNCASYNCNET */
  input  logic       ref_clk,
  input  logic       fb,
  /* verilator lint_on SYNCASYNCNET */
  input  logic       bb,
  input  logic       vi_high,
  input  logic       vi_low,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [3:0] mod,
  output logic [3:0] band,
  output logic [4:0] pcode,
  output logic       preset,
  output logic       bias_en,
  output logic       lock,
  output logic       loss_of_lock,
  output logic       cal_failed,
  output logic       track_up,
  output logic       track_dn,
  output logic       track_preset
);

  logic       reset_n;
  logic       reset_meta;
  logic       fb_reset_n;
  logic       fb_reset_meta;

  // registers
  logic       enable;
  logic       auto_sequence;
  logic       dither_enable;
  logic       lms_enable;
  logic       relock;
  logic       control_write;
  logic [3:0] modulus;
  logic       modulus_change;
  logic       band_override;
  logic       pcode_write;
  logic [4:0] pcode_value;
  logic       pcode_override;
  logic [5:0] weight;
  logic       clear_loss;
  logic       clear_failure;

  // sequence
  logic       active;
  logic [3:0] step;
  logic       search_start;
  logic       search_run;
  logic       search_finish;
  logic       search_done;
  logic       search_mark;
  logic       sequence_mark;
  logic       band_load;
  logic [3:0] band_next;
  logic       dither_request;
  logic       lms_request;
  logic       code_load;
  logic       calibration_start;
  logic       code_freeze;
  logic       calibration_fail;
  logic       sequence_preset;
  logic       sequence_lock;
  logic       sequence_loss;
  logic       acknowledge;

  // measurements
  logic [7:0] window_count;
  logic       phase_ok;
  logic       stopped;
  logic [1:0] stopped_sync;

  // dither and LMS
  logic       running;
  logic       sample_valid;
  logic       window_end;
  logic       window_valid;
  logic       reference_now;
  logic       reference_lagged;
  logic       lms_update;
  logic [4:0] code;

  // tracking
  logic        track_enable;
  logic        clear_limit;
  logic [11:0] track_count;
  logic        track_limit;

  // --------------------------------------------------------------------------
  // Resets, asserted at once and released on the second clock edge
  // --------------------------------------------------------------------------
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) {fb_reset_n, fb_reset_meta} <= 2'b00;
    else        {fb_reset_n, fb_reset_meta} <= {fb_reset_meta, 1'b1};

  // --------------------------------------------------------------------------
  // Registers and sequence
  // --------------------------------------------------------------------------
  belq_registers #(
    .CONTROL_RESET  (CONTROL_RESET),
    .MODULUS_RESET  (MODULUS_RESET),
    .BAND_RESET     (BAND_RESET),
    .WEIGHT_RESET   (WEIGHT_RESET)
  ) u_registers (
    .clk            (ref_clk),
    .reset_n        (reset_n),
    .reg_we         (reg_we),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_rdata      (reg_rdata),
    .enable         (enable),
    .auto_sequence  (auto_sequence),
    .dither_enable  (dither_enable),
    .lms_enable     (lms_enable),
    .relock         (relock),
    .control_write  (control_write),
    .modulus        (modulus),
    .modulus_change (modulus_change),
    .band           (band),
    .band_override  (band_override),
    .pcode_write    (pcode_write),
    .pcode_value    (pcode_value),
    .pcode_override (pcode_override),
    .weight         (weight),
    .clear_loss     (clear_loss),
    .clear_failure  (clear_failure),
    .track_enable   (track_enable),
    .clear_limit    (clear_limit),
    .band_load      (band_load),
    .band_next      (band_next),
    .pcode          (code),
    .lock           (lock),
    .loss_of_lock   (loss_of_lock),
    .cal_failed     (cal_failed),
    .search_done    (search_done),
    .step           (step),
    .track_count    (track_count),
    .track_limit    (track_limit)
  );

  belq_sequencer #(
    .UPDATES           (UPDATES)
  ) u_sequencer (
    .clk               (ref_clk),
    .reset_n           (reset_n),
    .enable            (enable),
    .auto_sequence     (auto_sequence),
    .dither_enable     (dither_enable),
    .lms_enable        (lms_enable),
    .relock            (relock),
    .band_override     (band_override),
    .pcode_override    (pcode_override),
    .control_write     (control_write),
    .modulus_change    (modulus_change),
    .clear_loss        (clear_loss),
    .window_count      (window_count),
    .phase_ok          (phase_ok),
    .search_finish     (search_finish),
    .running           (running),
    .lms_update        (lms_update),
    .cal_failed        (cal_failed),
    .reference_lost    (stopped_sync[1]),
    .step              (step),
    .search_start      (search_start),
    .search_run        (search_run),
    .search_done       (search_done),
    .window_mark       (sequence_mark),
    .dither_request    (dither_request),
    .lms_request       (lms_request),
    .code_load         (code_load),
    .calibration_start (calibration_start),
    .code_freeze       (code_freeze),
    .calibration_fail  (calibration_fail),
    .preset            (sequence_preset),
    .lock              (sequence_lock),
    .loss_of_lock      (sequence_loss),
    .acknowledge       (acknowledge)
  );

  belq_band_search u_band_search (
    .clk          (ref_clk),
    .reset_n      (reset_n),
    .start        (search_start),
    .run          (search_run),
    .window_count (window_count),
    .window_mark  (search_mark),
    .band_load    (band_load),
    .band_next    (band_next),
    .finish       (search_finish)
  );

  // --------------------------------------------------------------------------
  // Feedback count, phase window and watchdog
  // --------------------------------------------------------------------------
  belq_window_count u_window_count (
    .ref_clk    (ref_clk),
    .reset_n    (reset_n),
    .fb         (fb),
    .fb_reset_n (fb_reset_n),
    .mark       (search_mark || sequence_mark),
    .count      (window_count)
  );

  belq_phase_window #(
    .STAGES   (DELAY_STAGES)
  ) u_phase_window (
    .ref_clk  (ref_clk),
    .reset_n  (reset_n),
    .fb       (fb),
    .phase_ok (phase_ok)
  );

  assign active = enable && auto_sequence;

  belq_watchdog u_watchdog (
    .ref_clk     (ref_clk),
    .reset_n     (reset_n),
    .fb          (fb),
    .fb_reset_n  (fb_reset_n),
    .watch       (active),
    .acknowledge (acknowledge),
    .stopped     (stopped)
  );

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) stopped_sync <= 2'b00;
    else          stopped_sync <= {stopped_sync[0], stopped};

  // --------------------------------------------------------------------------
  // Dither and LMS
  // --------------------------------------------------------------------------
  belq_dither #(
    .MODULUS_RESET    (MODULUS_RESET)
  ) u_dither (
    .clk              (ref_clk),
    .reset_n          (reset_n),
    .enable           (active ? dither_request : enable && dither_enable),
    .modulus          (modulus),
    .mod              (mod),
    .running          (running),
    .sample_valid     (sample_valid),
    .window_end       (window_end),
    .window_valid     (window_valid),
    .reference_now    (reference_now),
    .reference_lagged (reference_lagged)
  );

  belq_lms u_lms (
    .clk               (ref_clk),
    .reset_n           (reset_n),
    .bb                (bb),
    .enable            ((active ? lms_request : lms_enable) && running),
    .weight            (weight),
    .sample_valid      (sample_valid),
    .window_end        (window_end),
    .window_valid      (window_valid),
    .reference_now     (reference_now),
    .reference_lagged  (reference_lagged),
    .clear_failure     (control_write || clear_failure),
    .pcode_write       (pcode_write),
    .pcode_value       (pcode_value),
    .code_load         (code_load),
    .calibration_start (calibration_start),
    .code_freeze       (code_freeze),
    .calibration_fail  (calibration_fail),
    .pcode             (code),
    .update            (lms_update),
    .cal_failed        (cal_failed)
  );

  // --------------------------------------------------------------------------
  // Tracking of the drift in lock
  // --------------------------------------------------------------------------
  // The tracking reads the stopped flag's first synchronized sample, which
  // keeps a pulse decided before the stop out of the count. The flag has
  // been steady for the whole stop when it is taken, and it is released only
  // after lock has fallen.
  belq_track u_track (
    .clk            (ref_clk),
    .reset_n        (reset_n),
    .enable         (track_enable),
    .lock           (sequence_lock),
    .stopped        (stopped),
    .reference_lost (stopped_sync[0]),
    .step           (step),
    .clear_limit    (clear_limit),
    .vi_high        (vi_high),
    .vi_low         (vi_low),
    .track_up       (track_up),
    .track_dn       (track_dn),
    .track_preset   (track_preset),
    .count          (track_count),
    .limit          (track_limit)
  );

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------
  // The watchdog acts while the reference is stopped, so its flag reaches
  // preset, lock and loss_of_lock without a reference-domain register. The
  // proportional pump is stopped by a zero code while preset holds vi.
  assign bias_en      = enable;
  assign preset       = active ? sequence_preset || stopped : !enable;
  assign pcode        = preset ? 5'd0 : code;
  assign lock         = sequence_lock && !stopped;
  assign loss_of_lock = sequence_loss || (active && stopped);

endmodule
