// ============================================================================
// tb_logic_reset.sv           Unknown outputs of the logic after reset
// ============================================================================
`timescale 1ns / 1ps

module tb_logic_reset;

  localparam real RESET_NS      = 1000.0;
  localparam real PERIOD_NS     = 20.0;
  localparam real FB_OFFSET_NS  = 0.2;
  localparam real SAMPLE_NS     = 1.0;
  localparam real STOP_NS       = 1000.0;
  localparam real LOCK_LIMIT_NS = 80000.0;
  localparam real WINDOW_NS     = 1000.0;
  localparam int  OUTPUT_BITS   = 29;

  logic       ref_clk;
  logic       fb;
  logic       bb;
  logic       vi_high;
  logic       vi_low;
  logic       rst_n;
  logic       reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic [3:0] mod;
  logic [3:0] band;
  logic [4:0] pcode;
  logic       preset;
  logic       bias_en;
  logic       lock;
  logic       loss_of_lock;
  logic       cal_failed;
  logic       track_up;
  logic       track_dn;
  logic       track_preset;

  belq_logic u_logic (.*);

  // --------------------------------------------------------------------------
  // Outputs under watch
  // --------------------------------------------------------------------------
  logic [OUTPUT_BITS-1:0] outputs;

  assign outputs = {reg_rdata, mod, band, pcode, track_up, track_dn, track_preset,
                    preset, bias_en, lock, loss_of_lock, cal_failed};

  function automatic string bit_name(input int index);
    if (index >= 21) return $sformatf("reg_rdata[%0d]", index - 21);
    if (index >= 17) return $sformatf("mod[%0d]", index - 17);
    if (index >= 13) return $sformatf("band[%0d]", index - 13);
    if (index >= 8)  return $sformatf("pcode[%0d]", index - 8);
    case (index)
      7:       return "track_up";
      6:       return "track_dn";
      5:       return "track_preset";
      4:       return "preset";
      3:       return "bias_en";
      2:       return "lock";
      1:       return "loss_of_lock";
      default: return "cal_failed";
    endcase
  endfunction

  // --------------------------------------------------------------------------
  // Clocks
  // --------------------------------------------------------------------------
  // Both clocks are unknown through reset and start low 2 ns before its
  // release, so that their first edges are real edges. fb keeps running
  // while the reference is stopped, as the ring does.
  logic reference_run;
  logic clocks_on;

  initial begin
    ref_clk       = 1'bx;
    fb            = 1'bx;
    reference_run = 1'b1;
    clocks_on     = 1'b0;
    #(RESET_NS - 2.0);
    ref_clk   = 1'b0;
    fb        = 1'b0;
    clocks_on = 1'b1;
  end

  always begin
    wait (clocks_on);
    #(PERIOD_NS / 2.0);
    if (reference_run) ref_clk = 1'b1;
    #(PERIOD_NS / 2.0);
    ref_clk = 1'b0;
  end

  initial begin
    wait (clocks_on);
    #(PERIOD_NS / 2.0 + FB_OFFSET_NS);
    forever begin
      fb = 1'b1;
      #(PERIOD_NS / 2.0);
      fb = 1'b0;
      #(PERIOD_NS / 2.0);
    end
  end

  // --------------------------------------------------------------------------
  // Inputs
  // --------------------------------------------------------------------------
  int seed = 7;

  initial begin
    rst_n     = 1'bx;
    bb        = 1'bx;
    vi_high   = 1'bx;
    vi_low    = 1'bx;
    reg_we    = 1'bx;
    reg_addr  = 4'bxxxx;
    reg_wdata = 8'hxx;
    #1.0 rst_n = 1'b0;
    #(RESET_NS - 1.0);
    rst_n     = 1'b1;
    bb        = 1'b0;
    vi_high   = 1'b0;
    vi_low    = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = 4'd0;
    reg_wdata = 8'h00;
  end

  // a pseudo-random sign, and every address read in turn
  always @(negedge ref_clk) if (rst_n === 1'b1) begin
    bb <= 1'($random(seed));
    if (!reg_we) reg_addr <= reg_addr + 4'd1;
  end

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_we    = 1'b0;
    reg_wdata = 8'h00;
  endtask

  // --------------------------------------------------------------------------
  // Unknown bits, sampled on a grid off every clock edge
  // --------------------------------------------------------------------------
  int  samples;
  int  unknown_samples [OUTPUT_BITS];
  real unknown_first   [OUTPUT_BITS];
  bit  sampling;

  initial begin
    samples  = 0;
    sampling = 1'b0;
    foreach (unknown_samples[index]) begin
      unknown_samples[index] = 0;
      unknown_first[index]   = -1.0;
    end
    #(RESET_NS + 0.5);
    sampling = 1'b1;
    while (sampling) begin
      samples++;
      for (int index = 0; index < OUTPUT_BITS; index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
          if (unknown_samples[index] == 0) unknown_first[index] = $realtime;
          unknown_samples[index]++;
        end
      #(SAMPLE_NS);
    end
  end

  // --------------------------------------------------------------------------
  // Run: lock, vi outside each side, a stopped reference, lock again
  // --------------------------------------------------------------------------
  int  lock_rises;
  int  reference_stops;
  int  up_pulses;
  int  down_pulses;
  real t_start;

  always @(posedge lock)     lock_rises++;
  always @(posedge track_up) up_pulses++;
  always @(posedge track_dn) down_pulses++;

  task automatic hold_outside(input bit high);
    @(negedge ref_clk);
    if (high) vi_high = 1'b1;
    else      vi_low  = 1'b1;
    #(WINDOW_NS);
    @(negedge ref_clk);
    vi_high = 1'b0;
    vi_low  = 1'b0;
  endtask

  task automatic wait_lock();
    t_start = $realtime;
    while (lock !== 1'b1 && $realtime - t_start < LOCK_LIMIT_NS) #(PERIOD_NS);
  endtask

  initial begin
    int unknown_bits;

    lock_rises      = 0;
    reference_stops = 0;
    up_pulses       = 0;
    down_pulses     = 0;
    #(RESET_NS);

    wait_lock();
    if (lock === 1'b1) begin
      #2000.0;
      hold_outside(1'b1);
      hold_outside(1'b0);
      #2000.0;
      @(posedge ref_clk);
      #(PERIOD_NS / 4.0) reference_run = 1'b0;
      reference_stops++;
      #(STOP_NS);
      @(negedge fb);
      reference_run = 1'b1;
      repeat (4) @(posedge ref_clk);
      wait_lock();
      #2000.0;
      write_register(4'd5, 8'h22);
      #2000.0;
    end
    sampling = 1'b0;
    #(SAMPLE_NS);

    $display("logic_reset: output_bits = %0d", OUTPUT_BITS);
    $display("logic_reset: samples = %0d", samples);
    $display("logic_reset: lock_rises = %0d", lock_rises);
    $display("logic_reset: reference_stops = %0d", reference_stops);
    $display("logic_reset: up_pulses = %0d", up_pulses);
    $display("logic_reset: down_pulses = %0d", down_pulses);
    unknown_bits = 0;
    for (int index = OUTPUT_BITS - 1; index >= 0; index--)
      if (unknown_samples[index] > 0) begin
        unknown_bits++;
        $display("logic_reset: unknown %s samples %0d first_ns %.1f",
                 bit_name(index), unknown_samples[index], unknown_first[index]);
      end
    $display("logic_reset: unknown_bits = %0d", unknown_bits);
    $display("logic_reset: done");
    $finish;
  end

endmodule
