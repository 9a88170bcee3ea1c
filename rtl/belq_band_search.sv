// ============================================================================
// belq_band_search.sv         Binary band search scored by reach
// ============================================================================
module belq_band_search #(
  parameter int SETTLE_CYCLES = 4,
  parameter int WINDOW_CYCLES = 64
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       start,
  input  logic       run,
  input  logic [7:0] window_count,
  output logic       window_mark,
  output logic       band_load,
  output logic [3:0] band_next,
  output logic       finish
);

  localparam int         STEP_CYCLES = SETTLE_CYCLES + WINDOW_CYCLES;
  localparam logic [3:0] BAND_FIRST  = 4'd8;
  localparam int         UNIT        = 256;

  // Reach of each band from the vi preset, in 1/256 of the preset frequency
  // at the same temperature, down to vi = 0.5 V and up to vi = 1.2 V: the
  // least over the tt, ss and ff tables of the extracted ring at -40 C, the
  // corner's own temperature and 105 C. Band 15 comes first. The tables are
  // flat vectors because Icarus takes no array parameters.
  localparam logic [79:0] REACH_DOWN = {
    5'd24, 5'd25, 5'd21, 5'd21, 5'd21, 5'd21, 5'd21, 5'd21,
    5'd22, 5'd22, 5'd21, 5'd21, 5'd21, 5'd21, 5'd21, 5'd21
  };
  localparam logic [79:0] REACH_UP = {
    5'd19, 5'd20, 5'd20, 5'd21, 5'd22, 5'd22, 5'd22, 5'd22,
    5'd24, 5'd24, 5'd23, 5'd23, 5'd23, 5'd23, 5'd23, 5'd23
  };

  logic               busy;
  logic         [1:0] step;
  logic         [6:0] timer;
  logic         [3:0] trial;
  logic         [3:0] best_band;
  logic signed [20:0] best_score;
  logic         [7:0] previous_count;
  logic               step_end;
  logic signed [20:0] score;
  logic               fast;
  logic         [3:0] bit_mask;
  logic         [3:0] kept;
  logic         [3:0] step_band;
  logic signed [20:0] step_score;
  logic signed [10:0] slowest_count;
  logic signed [20:0] slowest_score;
  logic         [3:0] final_band;
  logic         [4:0] trial_down;
  logic         [4:0] trial_up;

  // Margin left at the target on the tighter side, scaled by UNIT times the
  // window. The band that keeps more of its reach both ways wins, so a lock
  // point is not placed next to either end of vi.
  function automatic logic signed [20:0] reach_score(input logic signed [10:0] count, input logic [4:0] reach_down,
                                                     input logic [4:0] reach_up);
    int target, down, up;
    target = UNIT * WINDOW_CYCLES;
    down   = target - UNIT * int'(count) + int'(count) * int'(reach_down);
    up     = UNIT * int'(count) + int'(count) * int'(reach_up) - target;
    return 21'(down < up ? down : up);
  endfunction

  function automatic logic better(input logic signed [20:0] score_a, input logic [3:0] band_a,
                                  input logic signed [20:0] score_b, input logic [3:0] band_b);
    // the slower band wins a tie
    return score_a > score_b || (score_a == score_b && band_a < band_b);
  endfunction

  // band on trial
  // The trial band's reach is looked up a cycle after the band is loaded and
  // held through its step, because the table lookup in front of the products
  // left the score path 2.5 ns short of a reference cycle at the slow corner.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {trial_down, trial_up} <= '0;
    else          {trial_down, trial_up} <= {REACH_DOWN[5 * trial +: 5], REACH_UP[5 * trial +: 5]};

  assign score    = reach_score(11'(window_count), trial_down, trial_up);
  assign fast     = window_count > 8'(WINDOW_CYCLES);
  assign step_end = busy && timer == 7'(STEP_CYCLES - 1);
  assign bit_mask = 4'b1000 >> step;
  assign kept     = fast ? trial & ~bit_mask : trial;

  // best of the bands tried so far, this one included
  always_comb
    if (step == 2'd0 || better(score, trial, best_score, best_band)) begin
      step_band  = trial;
      step_score = score;
    end else begin
      step_band  = best_band;
      step_score = best_score;
    end

  // When bands 8, 4, 2 and 1 were all fast, band 0 is never counted. Its
  // count is taken by extrapolation from bands 1 and 2.
  assign slowest_count = (11'(window_count) <<< 1) - 11'(previous_count);
  assign slowest_score = reach_score(slowest_count, REACH_DOWN[4:0], REACH_UP[4:0]);

  always_comb
    if (kept == 4'd0 && better(slowest_score, 4'd0, step_score, step_band)) final_band = 4'd0;
    else                                                                    final_band = step_band;

  // windows open after the band settles and close at the end of the step
  assign window_mark = busy && (timer == 7'(SETTLE_CYCLES - 1) || step_end);

  // next band
  assign band_load = start || (step_end && run);
  assign finish    = step_end && run && step == 2'd3;

  always_comb
    if (start)              band_next = BAND_FIRST;
    else if (step == 2'd3)  band_next = final_band;
    else                    band_next = kept | (bit_mask >> 1);

  // step sequence
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      busy           <= 1'b0;
      step           <= '0;
      timer          <= '0;
      trial          <= BAND_FIRST;
      best_band      <= BAND_FIRST;
      best_score     <= '0;
      previous_count <= '0;
    end else if (start) begin
      busy  <= 1'b1;
      step  <= '0;
      timer <= '0;
      trial <= BAND_FIRST;
    end else if (!run) begin
      busy <= 1'b0;
    end else if (step_end) begin
      busy           <= step != 2'd3;
      step           <= step + 2'd1;
      timer          <= '0;
      trial          <= band_next;
      best_band      <= step_band;
      best_score     <= step_score;
      previous_count <= window_count;
    end else if (busy) begin
      timer <= timer + 7'd1;
    end

endmodule
