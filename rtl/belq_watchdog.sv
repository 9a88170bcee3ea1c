// ============================================================================
// belq_watchdog.sv            Stopped reference seen from the feedback clock
// ============================================================================
module belq_watchdog #(
  parameter int LIMIT = 4
) (
  input  logic ref_clk,
  input  logic reset_n,
  input  logic fb,
  input  logic fb_reset_n,
  input  logic watch,
  input  logic acknowledge,
  output logic stopped
);

  logic [3:0] ref_count;
  logic [3:0] ref_count_next;
  logic [3:0] ref_phase;
  logic [3:0] phase_meta;
  logic [3:0] phase_seen;
  logic [3:0] phase_last;
  logic [1:0] watch_sync;
  logic [1:0] acknowledge_sync;
  logic [2:0] idle_cycles;
  logic       armed;
  logic       change;

  // Reference activity is a 4-bit Gray count of falling reference edges. A
  // single toggle would alias when fb runs at or below half the reference,
  // as a slow band does during search, and read as a stopped reference.
  assign ref_count_next = ref_count + 4'd1;

  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      ref_count <= '0;
      ref_phase <= '0;
    end else begin
      ref_count <= ref_count_next;
      ref_phase <= ref_count_next ^ (ref_count_next >> 1);
    end

  // feedback domain
  always_ff @(posedge fb or negedge fb_reset_n)
    if (!fb_reset_n) begin
      phase_meta       <= '0;
      phase_seen       <= '0;
      phase_last       <= '0;
      watch_sync       <= '0;
      acknowledge_sync <= '0;
    end else begin
      phase_meta       <= ref_phase;
      phase_seen       <= phase_meta;
      phase_last       <= phase_seen;
      watch_sync       <= {watch_sync[0], watch};
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
    end

  assign change = phase_seen != phase_last;

  // feedback cycles since the reference last moved
  always_ff @(posedge fb or negedge fb_reset_n)
    if (!fb_reset_n)                      idle_cycles <= '0;
    else if (change)                      idle_cycles <= '0;
    else if (idle_cycles != 3'(LIMIT))    idle_cycles <= idle_cycles + 3'd1;

  // Armed once the reference has been seen to move, so that a reference
  // still in reset does not trip it. Cleared only after the reference
  // domain has acknowledged and the reference moves again.
  always_ff @(posedge fb or negedge fb_reset_n)
    if (!fb_reset_n) begin
      armed   <= 1'b0;
      stopped <= 1'b0;
    end else if (!watch_sync[1]) begin
      armed   <= 1'b0;
      stopped <= 1'b0;
    end else begin
      if (change) armed <= 1'b1;
      if (armed && !change && idle_cycles == 3'(LIMIT - 1)) stopped <= 1'b1;
      else if (acknowledge_sync[1] && change)               stopped <= 1'b0;
    end

endmodule
