// Gain calibration over a grid of clk4 rates, each result printed for the model's rule to check.
`timescale 1ps / 1fs

module gain_cal_tb;

  localparam realtime REFERENCE_HALF = 1666.667;
  localparam int WINDOW = 512;

  logic        ref_clk = 1'b0;
  logic        clk4 = 1'b0;
  logic        reset = 1'b1;
  logic        start = 1'b0;
  logic [4:0]  n;
  logic [1:0]  kv;
  logic        counting, done, fail;
  logic signed [12:0] difference;
  logic [3:0]  code;
  real         rate [3] = '{2048.0, 2000.0, 2100.0};  // clk4 edges a window at kv = 00, 01 and 10
  int          offsets [3] = '{-60, 25, 60};
  integer      trials, mid, chord, bend;

  gain_cal #(.SETTLE(16)) dut (
    .clock(ref_clk), .reset, .clk4, .clk4_reset(reset), .start, .abort(1'b0), .n, .kv, .counting, .done, .fail,
    .difference, .code
  );

  // CLOCKS
  always #(REFERENCE_HALF) ref_clk = !ref_clk;

  always begin
    #(WINDOW * REFERENCE_HALF / rate[kv === 2'b01 ? 1 : kv === 2'b10 ? 2 : 0]) clk4 = !clk4;
  end

  task automatic calibrate(input integer divide, input real at_mid, input real at_high, input real at_low);
    n = 5'(divide);
    rate[0] = at_mid;
    rate[1] = at_high;
    rate[2] = at_low;
    @(posedge ref_clk) start <= 1'b1;
    @(posedge ref_clk) start <= 1'b0;
    @(posedge done);
    @(negedge ref_clk);
    $display("trial %0d %0d %0d %0d %0d %0d %0d", dut.low_count, dut.window_count, dut.high_count, divide, code, fail,
             difference);
    trials++;
  endtask

  initial begin
    n = 5'd16;
    trials = 0;
    repeat (4) @(posedge ref_clk);
    reset = 1'b0;
    repeat (4) @(posedge ref_clk);

    // GRID
    // Chords from beyond the table at both ends, bends of both signs and lock points either side of vmid.
    for (int divide = 11; divide <= 16; divide += 5) begin
      for (chord = -8; chord <= 300; chord += 53) begin
        for (bend = -40; bend <= 40; bend += 40) begin
          foreach (offsets[i]) begin
            mid = 128 * divide + offsets[i];
            calibrate(divide, mid + 0.37, mid - chord / 2.0 + bend / 2.0 + 0.21, mid + chord / 2.0 + bend / 2.0 + 0.53);
          end
        end
      end
    end
    $display("PASS %0d trials", trials);
    $finish;
  end

endmodule
