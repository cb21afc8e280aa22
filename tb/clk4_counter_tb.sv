// clk4 counter against a count of the edges inside each enable window.
`timescale 1ps / 1ps

module clk4_counter_tb;

  localparam int WINDOWS = 40;

  logic        clk4 = 1'b0, reset = 1'b1, enable = 1'b0;
  logic [11:0] count, first;
  logic [15:0] lfsr = 16'hbeef;
  int          edges, length, errors = 0;

  clk4_counter clk4_counter (.clk4, .reset, .enable, .count);

  always #277 clk4 = !clk4;  // 1.8 GHz

  initial begin
    #1000 reset = 1'b0;
    for (int window = 0; window < WINDOWS; window++) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      length = 1 + lfsr % 4000;
      #5000 first = count;
      edges = 0;

      // the synchroniser delays both ends of the window alike
      @(negedge clk4) enable = 1'b1;
      repeat (length) @(posedge clk4) edges++;
      @(negedge clk4) enable = 1'b0;

      #10000;
      if (12'(count - first) !== 12'(edges)) begin
        $display("FAIL window %0d: counted %0d of %0d edges", window, 12'(count - first), edges);
        errors++;
      end
    end
    if (errors == 0) $display("PASS %0d windows", WINDOWS);
    $finish;
  end

endmodule
