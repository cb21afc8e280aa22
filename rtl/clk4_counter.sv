// Free-running clk4 edge counter, gated by an enable from the reference domain.
module clk4_counter #(
  parameter int BITS = 12
) (
  input  logic            clk4,
  input  logic            reset,   // asynchronous
  input  logic            enable,  // ref_clk domain
  output logic [BITS-1:0] count
);

  localparam int DIGITS = BITS / 4;

  logic              counting;
  logic [DIGITS-1:1] carry;
  logic [DIGITS-1:0] advance;

  synchroniser enable_synchroniser (.clock(clk4), .reset, .in(enable), .out(counting));

  // NIBBLES WITH REGISTERED CARRIES
  // Each nibble steps one clk4 cycle after the carry out of the nibble below, so no carry chain is longer
  // than four bits at 1.8 GHz. A carry still in flight when counting stops is taken on the next edge, and
  // the count is read well after that.
  assign advance = {carry, counting};

  always_ff @(posedge clk4 or posedge reset) begin
    if (reset) begin
      count <= '0;
      carry <= '0;
    end else begin
      for (int i = 0; i < DIGITS; i++) begin
        if (advance[i]) count[4*i +: 4] <= count[4*i +: 4] + 1'b1;
        if (i > 0) carry[i] <= advance[i-1] && count[4*(i-1) +: 4] == 4'hf;
      end
    end
  end

endmodule
