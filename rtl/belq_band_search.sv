// ============================================================================
// belq_band_search.sv         Binary band search weighted by reach
// ============================================================================
module belq_band_search #(
  parameter int REACH_NUM     = 5,
  parameter int REACH_DEN     = 4,
  parameter int SETTLE_CYCLES = 4,
  parameter int WINDOW_CYCLES = 32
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

  logic               busy;
  logic         [1:0] step;
  logic         [5:0] timer;
  logic         [3:0] trial;
  logic         [3:0] best_band;
  logic        [15:0] best_cost;
  logic signed [10:0] previous_error;
  logic               step_end;
  logic signed [10:0] error;
  logic        [15:0] cost;
  logic         [3:0] bit_mask;
  logic         [3:0] kept;
  logic         [3:0] step_band;
  logic        [15:0] step_cost;
  logic signed [10:0] slowest_error;
  logic        [15:0] slowest_cost;
  logic         [3:0] final_band;

  // A fast band must slow down from the vi preset, which reaches less far
  // than speeding up, so a fast count error weighs REACH_NUM / REACH_DEN
  // times a slow one. Costs are scaled by REACH_DEN.
  function automatic logic [15:0] weighted(input logic signed [10:0] count_error);
    if (count_error > 0) return 16'(count_error) * 16'(REACH_NUM);
    else                 return 16'(-count_error) * 16'(REACH_DEN);
  endfunction

  function automatic logic better(input logic [15:0] cost_a, input logic [3:0] band_a,
                                  input logic [15:0] cost_b, input logic [3:0] band_b);
    // the slower band wins a tie, because it has more reach upward
    return cost_a < cost_b || (cost_a == cost_b && band_a < band_b);
  endfunction

  // count error of the band on trial, positive when fast
  assign error    = 11'(signed'({3'b000, window_count})) - 11'sd32;
  assign cost     = weighted(error);
  assign step_end = busy && timer == 6'(STEP_CYCLES - 1);
  assign bit_mask = 4'b1000 >> step;
  assign kept     = error > 0 ? trial & ~bit_mask : trial;

  // best of the bands tried so far, this one included
  always_comb
    if (step == 2'd0 || better(cost, trial, best_cost, best_band)) begin
      step_band = trial;
      step_cost = cost;
    end else begin
      step_band = best_band;
      step_cost = best_cost;
    end

  // When bands 8, 4, 2 and 1 were all fast, band 0 is never counted. Its
  // error is taken by extrapolation from bands 1 and 2.
  assign slowest_error = (error <<< 1) - previous_error;
  assign slowest_cost  = weighted(slowest_error);

  always_comb
    if (kept == 4'd0 && better(slowest_cost, 4'd0, step_cost, step_band)) final_band = 4'd0;
    else                                                                  final_band = step_band;

  // windows open after the band settles and close at the end of the step
  assign window_mark = busy && (timer == 6'(SETTLE_CYCLES - 1) || step_end);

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
      best_cost      <= '0;
      previous_error <= '0;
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
      best_cost      <= step_cost;
      previous_error <= error;
    end else if (busy) begin
      timer <= timer + 6'd1;
    end

endmodule
