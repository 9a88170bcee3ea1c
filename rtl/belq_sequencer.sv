// ============================================================================
// belq_sequencer.sv           Start-up sequence and lock detection
// ============================================================================
module belq_sequencer #(
  parameter int BIAS_CYCLES        = 50,
  parameter int SETTLE_CYCLES      = 150,
  parameter int UPDATES            = 24,
  parameter int CALIBRATION_CYCLES = 896,
  parameter int CHECK_WINDOWS      = 4,
  parameter int CHECK_ATTEMPTS     = 4,
  parameter int PHASE_LOSS_CYCLES  = 4
) (
  input  logic       clk,
  input  logic       reset_n,

  // control
  input  logic       enable,
  input  logic       auto_sequence,
  input  logic       dither_enable,
  input  logic       lms_enable,
  input  logic       relock,
  input  logic       band_override,
  input  logic       pcode_override,
  input  logic       control_write,
  input  logic       modulus_change,
  input  logic       clear_loss,

  // measurements
  input  logic [7:0] window_count,
  input  logic       phase_ok,
  input  logic       search_finish,
  input  logic       running,
  input  logic       lms_update,
  input  logic       cal_failed,
  input  logic       reference_lost,

  // sequence
  output logic [3:0] step,
  output logic       search_start,
  output logic       search_run,
  output logic       search_done,
  output logic       window_mark,
  output logic       dither_request,
  output logic       lms_request,
  output logic       code_load,
  output logic       calibration_start,
  output logic       code_freeze,
  output logic       calibration_fail,
  output logic       preset,
  output logic       lock,
  output logic       loss_of_lock,
  output logic       acknowledge
);

  // steps, as read from the STEP register
  typedef enum logic [3:0] {
    IDLE          = 4'd0,
    BIAS          = 4'd1,
    SEARCH        = 4'd2,
    SETTLE        = 4'd3,
    CALIBRATE     = 4'd4,
    STOP_DITHER   = 4'd5,
    SETTLE_FROZEN = 4'd6,
    CHECK         = 4'd7,
    LOCKED        = 4'd8,
    LOST          = 4'd9,
    NO_REFERENCE  = 4'd10
  } step_t;

  localparam logic [7:0] WINDOW_TARGET = 8'd32;

  step_t      state;
  step_t      state_next;
  logic [9:0] timer;
  logic [5:0] bias_timer;
  logic       bias_ready;
  logic       active;
  logic       calibrate;
  logic       restart;
  logic       entering_search;
  logic       skip_search;
  logic       timer_clear;
  logic       window_end;
  logic       window_good;
  logic       check_good;
  logic       check_last;
  logic       check_pass;
  logic       check_again;
  logic [2:0] check_attempts;
  logic [4:0] updates;
  logic       updates_full;
  logic       calibration_timeout;
  logic [2:0] phase_misses;
  logic       slip;

  assign active    = enable && auto_sequence;
  assign calibrate = lms_enable && !pcode_override;

  // bias start-up, timed from CTRL.enable
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)         bias_timer <= '0;
    else if (!enable)     bias_timer <= '0;
    else if (!bias_ready) bias_timer <= bias_timer + 6'd1;

  assign bias_ready = bias_timer == 6'(BIAS_CYCLES);

  // windows of 32 cycles in the lock check and in lock
  assign window_end   = (state == CHECK || state == LOCKED) && timer[4:0] == 5'd31;
  assign window_good  = window_count == WINDOW_TARGET;
  assign check_last   = window_end && timer[9:5] == 5'(CHECK_WINDOWS - 1);
  assign check_pass   = check_good && window_good && phase_ok;

  // calibration
  assign updates_full        = lms_update && updates == 5'(UPDATES - 1);
  assign calibration_timeout = timer == 10'(CALIBRATION_CYCLES - 1);

  // loss in lock, a slipped count or the phase window failing several cycles
  assign slip = (window_end && !window_good)
             || (!phase_ok && phase_misses == 3'(PHASE_LOSS_CYCLES - 1));

  // --------------------------------------------------------------------------
  // Next step
  // --------------------------------------------------------------------------
  always_comb begin
    state_next  = state;
    restart     = 1'b0;
    check_again = 1'b0;

    case (state)
      IDLE:          state_next = SEARCH;
      BIAS:          if (bias_ready) state_next = SEARCH;
      SEARCH:        if (search_finish) state_next = SETTLE;
      SETTLE:
        if (timer == 10'(SETTLE_CYCLES - 1)) begin
          if (calibrate) state_next = CALIBRATE;
          else           state_next = CHECK;
        end
      CALIBRATE:     if (cal_failed || updates_full || calibration_timeout) state_next = STOP_DITHER;
      STOP_DITHER:   if (!running) state_next = SETTLE_FROZEN;
      SETTLE_FROZEN: if (timer == 10'(SETTLE_CYCLES - 1)) state_next = CHECK;
      CHECK:
        if (check_last) begin
          if (check_pass)                                      state_next = LOCKED;
          else if (check_attempts == 3'(CHECK_ATTEMPTS - 1)) begin
            state_next = SEARCH;
            restart    = 1'b1;
          end else begin
            check_again = 1'b1;
          end
        end
      LOCKED:
        if (slip) begin
          if (relock) state_next = SEARCH;
          else        state_next = LOST;
        end
      LOST:          if (control_write) state_next = SEARCH;
      NO_REFERENCE:
        if (!reference_lost) begin
          if (search_done && !relock) state_next = SETTLE;
          else                        state_next = SEARCH;
        end
      default:       state_next = IDLE;
    endcase

    // an accepted change of M searches again, once the bias is up
    if (modulus_change && state != IDLE && state != BIAS && state != NO_REFERENCE) begin
      state_next = SEARCH;
      restart    = 1'b1;
    end

    // band search waits for the bias and is skipped for a forced band
    entering_search = state_next == SEARCH && (state != SEARCH || restart);
    skip_search     = 1'b0;
    if (entering_search) begin
      if (!bias_ready) begin
        state_next = BIAS;
      end else if (band_override) begin
        state_next  = SETTLE;
        skip_search = 1'b1;
      end
    end

    if (reference_lost && state != IDLE) state_next = NO_REFERENCE;
    if (!active)                         state_next = IDLE;
  end

  assign step         = state;
  assign search_start = entering_search && state_next == SEARCH;
  assign search_run   = state == SEARCH;
  assign timer_clear  = state_next != state || restart || check_again;

  // --------------------------------------------------------------------------
  // State, timer and counts
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      timer <= '0;
    end else begin
      state <= state_next;
      timer <= timer_clear ? '0 : timer + 10'd1;
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                                     search_done <= 1'b0;
    else if (state_next == IDLE || modulus_change)    search_done <= 1'b0;
    else if (entering_search && state_next != SETTLE) search_done <= 1'b0;
    else if (skip_search)                             search_done <= 1'b1;
    else if (state == SEARCH && search_finish)        search_done <= 1'b1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                updates <= '0;
    else if (state != CALIBRATE) updates <= '0;
    else if (lms_update)         updates <= updates + 5'd1;

  // the check restarts its four windows after a failure
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      check_good     <= 1'b1;
      check_attempts <= '0;
    end else if (state != CHECK) begin
      check_good     <= 1'b1;
      check_attempts <= '0;
    end else if (check_again) begin
      check_good     <= 1'b1;
      check_attempts <= check_attempts + 3'd1;
    end else begin
      check_good <= check_good && phase_ok && (!window_end || window_good);
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                                       phase_misses <= '0;
    else if (state != LOCKED || phase_ok)               phase_misses <= '0;
    else if (phase_misses != 3'(PHASE_LOSS_CYCLES - 1)) phase_misses <= phase_misses + 3'd1;

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------
  // window marks open the first check window and close every window after
  assign window_mark = (state_next == CHECK && state != CHECK) || window_end;

  // calibration strobes
  assign code_load         = state_next == SETTLE && state != SETTLE && !pcode_override;
  assign calibration_start = state_next == CALIBRATE && state != CALIBRATE;
  assign calibration_fail  = state == CALIBRATE && state_next == STOP_DITHER && calibration_timeout
                          && !cal_failed && !updates_full;

  // The freeze follows the last update by one cycle, so that the update's
  // own code is in the LMS before the frozen member replaces it.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) code_freeze <= 1'b0;
    else          code_freeze <= state == CALIBRATE && state_next == STOP_DITHER && updates_full
                              && !cal_failed;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      dither_request <= 1'b0;
      lms_request    <= 1'b0;
      preset         <= 1'b1;
      lock           <= 1'b0;
      acknowledge    <= 1'b0;
    end else begin
      dither_request <= state_next == CALIBRATE && dither_enable;
      lms_request    <= state_next == CALIBRATE;
      preset         <= state_next == IDLE || state_next == BIAS || state_next == SEARCH
                     || state_next == NO_REFERENCE;
      lock           <= state_next == LOCKED;
      acknowledge    <= state_next == NO_REFERENCE;
    end

  // sticky until written 1 in STATUS
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) loss_of_lock <= 1'b0;
    else if ((state == LOCKED && slip) || (state_next == NO_REFERENCE && state != NO_REFERENCE))
      loss_of_lock <= 1'b1;
    else if (clear_loss)
      loss_of_lock <= 1'b0;

endmodule
