// Duty trim against the comparator decisions measured on one mismatch seed of the corrector.
`timescale 1ps / 1fs

module dcc_trim_tb;

  localparam realtime REFERENCE_HALF = 1666.667;
  localparam int      TIMEOUT = 20000;   // reference cycles; a whole trim takes about 1300

  logic              ref_clk = 1'b0;
  logic              reset = 1'b1;
  logic              start = 1'b0;
  logic              cmp = 1'b0;
  logic [3:0]        code_up, code_dn;
  logic              cmpclk, swap, done, fail;
  logic signed [4:0] direct, swapped, applied;
  logic [30:0]       direct_decisions, swapped_decisions;  // code -15 in the top bit
  integer            code, cycles;

  dcc_trim dut (
    .clock(ref_clk), .reset, .start, .abort(1'b0), .cmp, .code_up, .code_dn, .cmpclk, .swap, .done, .fail,
    .direct, .swapped, .applied
  );

  always #(REFERENCE_HALF) ref_clk = !ref_clk;

  // COMPARATOR
  // The StrongARM decides on the rising comparator clock and its latch holds the result.
  always_comb code = code_up != 4'd0 ? integer'(code_up) : -integer'(code_dn);

  always @(posedge cmpclk) begin
    if (code_up != 4'd0 && code_dn != 4'd0) $fatal(1, "legs switched on in both directions (up %b, down %b)", code_up, code_dn);
    cmp <= #50 (swap ? swapped_decisions[15 - code] : direct_decisions[15 - code]);
  end

  // TRIM
  initial begin
    if (!$value$plusargs("direct=%b", direct_decisions) || !$value$plusargs("swapped=%b", swapped_decisions))
      $fatal(1, "give +direct= and +swapped= as 31 decisions each, code -15 first");
    repeat (4) @(posedge ref_clk);
    reset = 1'b0;
    @(posedge ref_clk);
    start <= 1'b1;
    @(posedge ref_clk);
    start <= 1'b0;
    for (cycles = 0; cycles < TIMEOUT && !done; cycles++) @(posedge ref_clk);
    if (!done) $fatal(1, "the trim did not end within %0d reference cycles", TIMEOUT);
    $display("direct = %0d", direct);
    $display("swapped = %0d", swapped);
    $display("applied = %0d", applied);
    $display("fail = %0d", fail);
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule
