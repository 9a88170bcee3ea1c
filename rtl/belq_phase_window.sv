// ============================================================================
// belq_phase_window.sv        Reference and feedback within about 1 ns
// ============================================================================
module belq_phase_window #(
  parameter int STAGES = 2
) (
  input  logic ref_clk,
  input  logic reset_n,
  input  logic fb,
  output logic phase_ok
);

  logic ref_delayed;
  logic fb_delayed;
  logic fb_in_time;
  logic ref_in_time;

  belq_delay_line #(
    .STAGES (STAGES)
  ) u_ref_delay (
    .in  (ref_clk),
    .out (ref_delayed)
  );

  belq_delay_line #(
    .STAGES (STAGES)
  ) u_fb_delay (
    .in  (fb),
    .out (fb_delayed)
  );

  // fb has risen by the delayed reference edge, so it is not late
  always_ff @(posedge ref_delayed or negedge reset_n)
    if (!reset_n) fb_in_time <= 1'b0;
    else          fb_in_time <= fb;

  // ref has risen by the delayed feedback edge, so fb is not early
  always_ff @(posedge fb_delayed or negedge reset_n)
    if (!reset_n) ref_in_time <= 1'b0;
    else          ref_in_time <= ref_clk;

  // both taken on the falling reference edge, far from either sampling edge
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) phase_ok <= 1'b0;
    else          phase_ok <= fb_in_time && ref_in_time;

endmodule
