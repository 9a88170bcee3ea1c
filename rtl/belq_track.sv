// ============================================================================
// belq_track.sv               Tracking pulses that hold vi in its window
// ============================================================================
module belq_track #(
  parameter int SPACING_CYCLES = 16,
  parameter int HISTORY        = 8,
  parameter int LIMIT_CYCLES   = 4096
) (
  input  logic               clk,
  input  logic               reset_n,

  // control
  input  logic               enable,
  input  logic               lock,
  input  logic               stopped,
  input  logic               reference_lost,
  input  logic [3:0]         step,
  input  logic               clear_limit,

  // window comparator, held from one rising reference edge to the next
  input  logic               vi_high,
  input  logic               vi_low,

  // pump and read-back
  output logic               track_up,
  output logic               track_dn,
  output logic               track_preset,
  output logic signed [11:0] count,
  output logic               limit
);

  // steps of the STEP register that belong to a new band search
  localparam logic [3:0] STEP_IDLE   = 4'd0;
  localparam logic [3:0] STEP_BIAS   = 4'd1;
  localparam logic [3:0] STEP_SEARCH = 4'd2;

  localparam logic signed [11:0] COUNT_MAX = 12'sh7FF;
  localparam logic signed [11:0] COUNT_MIN = 12'sh800;

  logic        high_sample;
  logic        low_sample;
  logic        up_sample;
  logic        down_sample;
  logic        tracking;
  logic [3:0]  high_run;
  logic [3:0]  low_run;
  logic [3:0]  spacing;
  logic        spaced;
  logic        fire_up;
  logic        fire_down;
  logic        pulse_up;
  logic        pulse_down;
  logic [11:0] outside;
  logic        outside_high;
  logic        outside_now;
  logic        side_change;

  // --------------------------------------------------------------------------
  // Comparator samples
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {high_sample, low_sample} <= 2'b00;
    else          {high_sample, low_sample} <= {vi_high, vi_low};

  // Both flags at once cannot come from a working comparator, so such a
  // sample counts for neither side.
  assign up_sample   = high_sample && !low_sample;
  assign down_sample = low_sample && !high_sample;

  assign tracking = enable && lock && !reference_lost;

  // --------------------------------------------------------------------------
  // Pulses
  // --------------------------------------------------------------------------
  // Runs of earlier samples on one side, restarted by every pulse. With the
  // present sample they make the history.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      high_run <= '0;
      low_run  <= '0;
    end else if (!tracking || fire_up || fire_down) begin
      high_run <= '0;
      low_run  <= '0;
    end else begin
      if (!up_sample)                       high_run <= '0;
      else if (high_run != 4'(HISTORY - 1)) high_run <= high_run + 4'd1;
      if (!down_sample)                     low_run  <= '0;
      else if (low_run != 4'(HISTORY - 1))  low_run  <= low_run + 4'd1;
    end

  // Cycles since the last pulse, kept through any change of mode so that a
  // new lock cannot shorten the spacing.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                               spacing <= 4'(SPACING_CYCLES - 1);
    else if (fire_up || fire_down)              spacing <= '0;
    else if (spacing != 4'(SPACING_CYCLES - 1)) spacing <= spacing + 4'd1;

  assign spaced    = spacing == 4'(SPACING_CYCLES - 1);
  assign fire_up   = tracking && spaced && up_sample && high_run == 4'(HISTORY - 1);
  assign fire_down = tracking && spaced && down_sample && low_run == 4'(HISTORY - 1);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {pulse_up, pulse_down} <= 2'b00;
    else          {pulse_up, pulse_down} <= {fire_up, fire_down};

  // The reference may stop inside a pulse, and then no edge ends it. The
  // watchdog's flag ends it instead, without a reference-domain register.
  assign track_up = pulse_up && !stopped;
  assign track_dn = pulse_down && !stopped;

  // --------------------------------------------------------------------------
  // Preset of vt
  // --------------------------------------------------------------------------
  // Only a new band search presets vt. A re-entry at loop settling after a
  // lost reference keeps it, because vt then holds the drift that the kept
  // band needs to reach its target.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) track_preset <= 1'b1;
    else          track_preset <= step == STEP_IDLE || step == STEP_BIAS || step == STEP_SEARCH;

  // --------------------------------------------------------------------------
  // Net pulse count
  // --------------------------------------------------------------------------
  // A pulse is counted at its end. One that starts on the first edge after a
  // stopped reference was decided before the stop was seen, and the
  // watchdog's flag cuts it whole, so the first synchronized sample of that
  // flag keeps it out of the count.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                                count <= '0;
    else if (track_preset)                       count <= '0;
    else if (reference_lost)                     count <= count;
    else if (pulse_up && count != COUNT_MAX)     count <= count + 12'sd1;
    else if (pulse_down && count != COUNT_MIN)   count <= count - 12'sd1;

  // --------------------------------------------------------------------------
  // Limit, vi held outside the window with pulses running
  // --------------------------------------------------------------------------
  assign outside_now = tracking && (up_sample || down_sample);
  assign side_change = outside != '0 && outside_high != up_sample;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      outside      <= '0;
      outside_high <= 1'b0;
    end else begin
      outside_high <= up_sample;
      if (!outside_now)                          outside <= '0;
      else if (side_change)                      outside <= 12'd1;
      else if (outside != 12'(LIMIT_CYCLES - 1)) outside <= outside + 12'd1;
    end

  // sticky until written 1 in STATUS
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) limit <= 1'b0;
    else if (outside_now && !side_change && outside == 12'(LIMIT_CYCLES - 1))
      limit <= 1'b1;
    else if (clear_limit)
      limit <= 1'b0;

endmodule
