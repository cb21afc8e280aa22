// Divider program word, launched on the falling reference edge while locked, else handed over to fb_clk.
module p_register #(
  parameter logic [4:0] N_RESET = 5'd16
) (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       reset,
  input  logic       direct,     // tone running in lock
  input  logic [4:0] divide,     // MASH output, ref_clk
  input  logic [4:0] n_program,  // mission N or 16 for the calibration
  output logic [4:0] p
);

  logic [4:0] launch, word;
  logic       request, acknowledge, pending, direct_fb, request_fb, taken;

  // LAUNCH IN LOCK
  // launch to p crosses into fb_clk. In lock fb_clk rises within about 0.2 ns of the rising reference
  // edge, half a period away from the launch, so this path is held by phase and is excluded from STA.
  // launch holds its last word when the tone stops, so a slipping fb_clk never samples it changing.
  always_ff @(negedge ref_clk or posedge reset) begin
    if (reset)       launch <= N_RESET;
    else if (direct) launch <= divide;
  end

  // HANDSHAKE WHILE OPEN
  // With the loop open fb_clk slips past the reference, so a new word is held still and announced by a
  // request toggle, and the next word waits for its acknowledge. The tone's end asks for one more word.
  always_ff @(posedge ref_clk or posedge reset) begin
    if (reset) begin
      word <= N_RESET;
      request <= 1'b0;
      pending <= 1'b0;
    end else if (direct) begin
      pending <= 1'b1;
    end else if (request == acknowledge && (pending || word != n_program)) begin
      word <= n_program;
      request <= !request;
      pending <= 1'b0;
    end
  end

  synchroniser direct_synchroniser (.clock(fb_clk), .reset, .in(direct), .out(direct_fb));
  synchroniser request_synchroniser (.clock(fb_clk), .reset, .in(request), .out(request_fb));
  synchroniser acknowledge_synchroniser (.clock(ref_clk), .reset, .in(taken), .out(acknowledge));

  // CAPTURE
  always_ff @(posedge fb_clk or posedge reset) begin
    if (reset) begin
      p <= N_RESET;
      taken <= 1'b0;
    end else if (direct_fb) begin
      p <= launch;
    end else if (request_fb != taken) begin
      p <= word;
      taken <= request_fb;
    end
  end

endmodule
