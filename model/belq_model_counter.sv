// ============================================================================
// belq_model_counter.sv       Programmable counter, moduli 3 to 9
// ============================================================================
module belq_model_counter (
  input  logic       clk,
  input  logic       hold,
  input  logic [3:0] mod,
  input  int         count_start,
  input  real        t_div,
  output logic       fb
);

  // The modulus is taken at the load, when fb rises. The high half lasts
  // ceil(m / 2) clock cycles and the low half floor(m / 2).
  logic [3:0] modulus;
  logic       level;
  int         remaining;

  initial begin
    fb        = 1'b0;
    level     = 1'b0;
    remaining = 0;
    modulus   = 4'd0;
  end

  always begin
    @(negedge hold);
    level     = 1'b0;
    remaining = count_start;
  end

  // each edge is delayed on its own, so close edges are never swallowed
  task automatic drive(input logic value);
    fork
      begin
        #(t_div);
        fb = value;
      end
    join_none
  endtask

  always begin
    @(posedge clk);
    if (!hold) begin
      remaining = remaining - 1;
      if (remaining <= 0) begin
        if (!level) begin
          modulus = mod;
          assert (modulus >= 4'd3 && modulus <= 4'd9)
            else $error("assertion: counter loaded modulus %0d at %e s", modulus, $realtime);
          level     = 1'b1;
          remaining = (int'(modulus) + 1) / 2;
        end else begin
          level     = 1'b0;
          remaining = int'(modulus) / 2;
        end
        drive(level);
      end
    end
  end

endmodule
