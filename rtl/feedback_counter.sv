// Feedback edges seen in each reference cycle, from a Gray count on fb_clk.
module feedback_counter #(
  parameter int BITS = 4
) (
  input  logic            ref_clk,
  input  logic            fb_clk,
  input  logic            reset,     // ref_clk domain
  input  logic            fb_reset,  // asynchronous, for the fb_clk flops
  output logic [BITS-1:0] edges
);

  logic [BITS-1:0] gray, gray_sample, gray_held, binary, binary_last;

  function automatic logic [BITS-1:0] to_binary(input logic [BITS-1:0] code);
    logic [BITS-1:0] value;
    value[BITS-1] = code[BITS-1];
    for (int i = BITS - 2; i >= 0; i--) value[i] = value[i+1] ^ code[i];
    return value;
  endfunction

  function automatic logic [BITS-1:0] to_gray(input logic [BITS-1:0] value);
    return value ^ (value >> 1);
  endfunction

  // GRAY COUNTER
  always_ff @(posedge fb_clk or posedge fb_reset) begin
    if (fb_reset) gray <= '0;
    else          gray <= to_gray(to_binary(gray) + 1'b1);
  end

  // SAMPLE
  // Taken on the falling reference edge, half a period from the aligned edges, so the sample is clean in
  // lock. During acquisition it can go metastable, and the rising-edge stage gives it half a period.
  always_ff @(negedge ref_clk or posedge reset) begin
    if (reset) gray_sample <= '0;
    else       gray_sample <= gray;
  end

  // EDGES PER CYCLE
  assign binary = to_binary(gray_held);

  always_ff @(posedge ref_clk or posedge reset) begin
    if (reset) begin
      gray_held <= '0;
      binary_last <= '0;
      edges <= '0;
    end else begin
      gray_held <= gray_sample;
      binary_last <= binary;
      edges <= binary - binary_last;
    end
  end

endmodule
