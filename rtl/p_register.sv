// Divider program word, launched on the falling reference edge and taken on fb_clk.
module p_register #(
  parameter logic [4:0] N_RESET = 5'd16
) (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       reset,
  input  logic       test_mode,
  input  logic [4:0] divide,     // MASH output, ref_clk
  input  logic [4:0] n_program,  // mission N
  output logic [4:0] p
);

  logic [4:0] launch;

  // LAUNCH
  always_ff @(negedge ref_clk or posedge reset) begin
    if (reset) launch <= N_RESET;
    else       launch <= test_mode ? divide : n_program;
  end

  // CAPTURE
  // launch to p crosses into fb_clk. In lock fb_clk rises within about 0.2 ns of the rising reference
  // edge, half a period away from the launch, so this path is held by phase and is excluded from STA.
  always_ff @(posedge fb_clk or posedge reset) begin
    if (reset) p <= N_RESET;
    else       p <= launch;
  end

endmodule
