// ============================================================================
// belq_delay_line.sv          Delay of about 1 ns for the phase window
// ============================================================================
module belq_delay_line #(
  parameter int STAGES = 2
) (
  input  logic in,
  output logic out
);

`ifdef SYNTHESIS

  // kit delay cells, 0.50 to 0.53 ns each at tt with a light load
  logic [STAGES:0] node;

  assign node[0] = in;

  for (genvar stage = 0; stage < STAGES; stage++) begin : g_stage
    sky130_fd_sc_hd__dlygate4sd3_1 u_cell (
      .A (node[stage]),
      .X (node[stage + 1])
    );
  end

  assign out = node[STAGES];

`else

  // Icarus reads a time literal in a header parameter as zero, so the stage
  // delay is a local parameter. Each edge gets its own delayed assignment.
  localparam realtime STAGE_DELAY = 0.5ns;

`ifdef VERILATOR
`ifdef VERILATOR_TIMING
  always @(in) out <= #(STAGES * STAGE_DELAY) in;
`else
  // A Verilator build without --timing (the d_cosim library from vlnggen)
  // holds no delay, so the edge passes straight through and the phase
  // window stays shut.
  assign out = in;
`endif
`else
  always @(in) out <= #(STAGES * STAGE_DELAY) in;
`endif

`endif

endmodule
