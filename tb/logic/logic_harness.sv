// Clocks and feedback pulses around altone_logic for the cocotb cases.
`timescale 1ps / 1fs

module logic_harness;

  localparam realtime REFERENCE_HALF = 1666.667;

  // STAND-IN CONTROLS
  logic reference_running = 1'b1;
  logic oscillator_running = 1'b0;
  real  clk4_half_period = 104.167;
  real  fb_high_time = 800.0;
  logic fb_request = 1'b0;  // every change is one feedback pulse

  // LOGIC PORTS
  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        clk4 = 1'b0;
  logic        reset;  // X until the first case raises it, so the asynchronous resets see an edge
  logic        cmp = 1'b0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = '0;
  logic [15:0] reg_write_data = '0;
  logic [15:0] reg_read_data;
  logic        start, cal;
  logic [1:0]  kv;
  logic [3:0]  band, icp;
  logic [1:0]  hr;
  logic [4:0]  p;
  logic [3:0]  code_up, code_dn;
  logic        cmpclk, swap;
  logic        lock, ready, loss_of_lock, cal_fail, dcc_fail, reg_error;

  // One read gives the oscillator and divider stand-ins all they follow.
  logic [18:0] plant_controls;
  logic [8:0]  trim_controls;
  logic [6:0]  flags;
  assign plant_controls = {hr, start, cal, kv, band, icp, p};
  assign trim_controls = {swap, code_up, code_dn};
  assign flags = {cal, lock, ready, loss_of_lock, cal_fail, dcc_fail, reg_error};

  altone_logic dut (.*);

  // CLOCKS
  always #(REFERENCE_HALF) if (reference_running) ref_clk = !ref_clk;

  always begin
    wait (oscillator_running);
    #(clk4_half_period) clk4 = !clk4;
  end

  always @(fb_request) begin
    fb_clk = 1'b1;
    #(fb_high_time) fb_clk = 1'b0;
  end

endmodule
