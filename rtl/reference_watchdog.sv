// Flags on fb_clk a reference clock that has stopped.
module reference_watchdog #(
  parameter int TOGGLE_CYCLES = 8,  // reference cycles between marker toggles
  parameter int TIMEOUT = 32        // fb_clk cycles without a marker toggle
) (
  input  logic ref_clk,
  input  logic fb_clk,
  input  logic reset,           // ref_clk domain
  input  logic fb_reset,        // asynchronous, for the fb_clk flops
  output logic reference_lost,  // fb_clk domain, gates lock at once
  output logic reference_seen   // ref_clk domain, reference_lost after the reference returns
);

  localparam int TOGGLE_BITS = $clog2(TOGGLE_CYCLES);
  localparam int TIMEOUT_BITS = $clog2(TIMEOUT + 1);

  logic [TOGGLE_BITS-1:0]  divider;
  logic                    marker, marker_sync, marker_last, acknowledge;
  logic [TIMEOUT_BITS-1:0] silence;

  // REFERENCE MARKER
  // A slow marker rather than ref_clk / 2, which a feedback clock near ref_clk / 2 would alias into a
  // constant during acquisition.
  always_ff @(posedge ref_clk or posedge reset) begin
    if (reset) begin
      divider <= '0;
      marker <= 1'b0;
    end else begin
      divider <= divider + 1'b1;
      if (divider == TOGGLE_BITS'(TOGGLE_CYCLES - 1)) marker <= !marker;
    end
  end

  // WATCHDOG ON FB_CLK
  synchroniser marker_synchroniser (.clock(fb_clk), .reset(fb_reset), .in(marker), .out(marker_sync));
  synchroniser acknowledge_synchroniser (.clock(fb_clk), .reset(fb_reset), .in(reference_seen), .out(acknowledge));

  always_ff @(posedge fb_clk or posedge fb_reset) begin
    if (fb_reset) begin
      marker_last <= 1'b0;
      silence <= '0;
      reference_lost <= 1'b0;
    end else begin
      marker_last <= marker_sync;
      if (marker_sync != marker_last || acknowledge) silence <= '0;
      else if (silence != TIMEOUT_BITS'(TIMEOUT)) silence <= silence + 1'b1;

      // The flag stays up until the reference domain has seen it, because the reference may be gone.
      if (acknowledge) reference_lost <= 1'b0;
      else if (silence == TIMEOUT_BITS'(TIMEOUT)) reference_lost <= 1'b1;
    end
  end

  // HANDSHAKE INTO REF_CLK
  synchroniser lost_synchroniser (.clock(ref_clk), .reset, .in(reference_lost), .out(reference_seen));

endmodule
