// Free-running clk4 edge counter, gated by an enable from the reference domain.
module clk4_counter #(
  parameter int BITS = 12
) (
  input  logic            clk4,
  input  logic            reset,   // asynchronous
  input  logic            enable,  // ref_clk domain
  output logic [BITS-1:0] count
);

  logic counting;

  synchroniser enable_synchroniser (.clock(clk4), .reset, .in(enable), .out(counting));

  always_ff @(posedge clk4 or posedge reset) begin
    if (reset)         count <= '0;
    else if (counting) count <= count + 1'b1;
  end

endmodule
