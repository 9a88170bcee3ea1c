// ============================================================================
// belq_window_count.sv        Feedback edges counted between window marks
// ============================================================================
module belq_window_count (
  input  logic       ref_clk,
  input  logic       reset_n,
  input  logic       fb,
  input  logic       fb_reset_n,
  input  logic       mark,
  output logic [7:0] count
);

  logic [7:0] fb_count;
  logic [7:0] fb_next;
  logic [7:0] gray;
  logic [7:0] gray_sample;
  logic [7:0] binary;
  logic [7:0] binary_next;
  logic [7:0] start;
  logic [7:0] start_next;

  // Gray counter in the feedback domain
  assign fb_next = fb_count + 8'd1;

  always_ff @(posedge fb or negedge fb_reset_n)
    if (!fb_reset_n) begin
      fb_count <= '0;
      gray     <= '0;
    end else begin
      fb_count <= fb_next;
      gray     <= fb_next ^ (fb_next >> 1);
    end

  // Sampled on the falling reference edge, which in lock is half a period
  // from the feedback edge.
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) gray_sample <= '0;
    else          gray_sample <= gray;

  // Gray to binary
  always_comb
    for (int bit_index = 0; bit_index < 8; bit_index++)
      binary_next[bit_index] = ^(gray_sample >> bit_index);

  // The window count is formed in the half period after the sample and held
  // in a register, so that the band search's scoring has the whole reference
  // period to itself. It equals the binary sample less the count at the last
  // mark, both as held at the rising edge, modulo 256. Both differences are
  // formed ahead of the mark, which comes late from the sequencer, so that the
  // mark selects only between them.
  assign start_next = mark ? binary : start;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      binary <= '0;
      start  <= '0;
      count  <= '0;
    end else begin
      binary <= binary_next;
      start  <= start_next;
      count  <= mark ? binary_next - binary : binary_next - start;
    end

endmodule
