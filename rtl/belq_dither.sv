// ============================================================================
// belq_dither.sv              Paired modulus dither and window timing
// ============================================================================
module belq_dither #(
  parameter logic [3:0] MODULUS_RESET = 4'd8
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       enable,
  input  logic [3:0] modulus,
  output logic [3:0] mod,
  output logic       running,
  output logic       sample_valid,
  output logic       window_end,
  output logic       window_valid,
  output logic       reference_now,
  output logic       reference_lagged
);

  // dither sequence, bit j is x[j] (1 for +1)
  localparam logic [15:0] PATTERN = 16'hF84C;
  localparam int          LAG     = 3;

  logic [4:0] cycle;
  logic [1:0] history;
  logic [3:0] pair;
  logic [3:0] pair_lagged;
  logic       step;

  // window position
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cycle <= '0;
    else          cycle <= cycle + 5'd1;

  // start and stop only at a window boundary so every window holds whole pairs
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      running <= 1'b0;
      history <= '0;
    end else if (cycle == 5'd31) begin
      running <= enable;
      history <= {history[0], running};
    end

  // modulus pairs M + x[j], M - x[j]
  assign step = PATTERN[cycle[4:1]] ^ cycle[0];

  // The counter loads the value set in cycle c at the feedback edge that
  // starts cycle c + 1, so it shapes the period ending at the start of c + 2.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)     mod <= MODULUS_RESET;
    else if (running) mod <= step ? modulus + 4'd1 : modulus - 4'd1;
    else              mod <= modulus;

  // sign alignment
  // The sign sampled in an odd cycle c belongs to the undisplaced edge that
  // closes pair (c - 3) / 2: the pair's moduli are set in cycles c - 3 and
  // c - 2, its undisplaced edge starts cycle c and is sampled there.
  assign pair             = 4'((cycle - 5'd3) >> 1);
  assign pair_lagged      = pair - 4'(LAG);
  assign sample_valid     = cycle[0];
  assign reference_now    = PATTERN[pair];
  assign reference_lagged = PATTERN[pair_lagged];

  // the sum of cycles 1 to 31 is complete in cycle 0
  assign window_end   = cycle == 5'd0;
  assign window_valid = &history;

endmodule
