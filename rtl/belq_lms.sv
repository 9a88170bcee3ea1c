// ============================================================================
// belq_lms.sv                 Sign-sign LMS on the proportional code
// ============================================================================
module belq_lms (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       bb,
  input  logic       enable,
  input  logic [5:0] weight,
  input  logic       sample_valid,
  input  logic       window_end,
  input  logic       window_valid,
  input  logic       reference_now,
  input  logic       reference_lagged,
  input  logic       clear_failure,
  input  logic       pcode_write,
  input  logic [4:0] pcode_value,
  input  logic       code_load,
  input  logic       calibration_start,
  input  logic       code_freeze,
  input  logic       calibration_fail,
  output logic [4:0] pcode,
  output logic       update,
  output logic       cal_failed
);

  localparam logic [4:0] CODE_MID   = 5'd16;
  localparam logic [4:0] CODE_FLOOR = 5'd6;
  localparam logic [4:0] CODE_TOP   = 5'd31;
  localparam logic [2:0] RAIL_LIMIT = 3'd4;

  logic               sign_sample;
  logic signed  [7:0] reference;
  logic signed  [7:0] term;
  logic signed [11:0] accumulator;
  logic         [4:0] code_next;
  logic         [2:0] rail_count;
  logic         [4:0] settled_code;
  logic               settled_valid;

  // bb is stable for the whole cycle, so it is taken mid-cycle
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) sign_sample <= 1'b0;
    else          sign_sample <= bb;

  // correlator, in units of 1/32
  // s = +1 for an early feedback edge (bb = 1); reference x[j-3] - g x[j]
  assign reference = (reference_lagged ? 8'sd32 : -8'sd32)
                   - (reference_now ? $signed({2'b00, weight}) : -$signed({2'b00, weight}));
  assign term      = sign_sample ? reference : -reference;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)          accumulator <= '0;
    else if (window_end)   accumulator <= '0;
    else if (sample_valid) accumulator <= accumulator + 12'(term);

  // one code a window toward the sign of the sum, a positive sum is a slow loop
  assign update = enable && window_end && window_valid && !cal_failed;

  always_comb
    if (accumulator > 0)
      code_next = pcode == CODE_TOP ? CODE_TOP : pcode + 5'd1;
    else if (accumulator < 0)
      code_next = pcode <= CODE_FLOOR ? CODE_FLOOR : pcode - 5'd1;
    else
      code_next = pcode < CODE_FLOOR ? CODE_FLOOR : pcode;

  // code, rail count and failure
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pcode      <= CODE_MID;
      rail_count <= '0;
      cal_failed <= 1'b0;
    end else if (pcode_write) begin
      pcode      <= pcode_value;
      rail_count <= '0;
    end else if (code_load) begin
      pcode      <= CODE_MID;
      rail_count <= '0;
    end else if (calibration_fail) begin
      pcode      <= CODE_MID;
      rail_count <= '0;
      cal_failed <= 1'b1;
    end else if (code_freeze) begin
      if (settled_valid && !cal_failed) pcode <= settled_code;
    end else if (clear_failure || calibration_start) begin
      rail_count <= '0;
      cal_failed <= 1'b0;
    end else if (update) begin
      if (code_next != CODE_FLOOR && code_next != CODE_TOP) begin
        pcode      <= code_next;
        rail_count <= '0;
      end else if (rail_count == RAIL_LIMIT - 3'd1) begin
        pcode      <= CODE_MID;
        rail_count <= '0;
        cal_failed <= 1'b1;
      end else begin
        pcode      <= code_next;
        rail_count <= rail_count + 3'd1;
      end
    end

  // The LMS ends in a one-code cycle. The member frozen is the code after the
  // last update whose sum was zero or negative, whatever the update count.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      settled_code  <= CODE_MID;
      settled_valid <= 1'b0;
    end else if (calibration_start) begin
      settled_valid <= 1'b0;
    end else if (update && accumulator <= 0) begin
      settled_code  <= code_next;
      settled_valid <= 1'b1;
    end

endmodule
