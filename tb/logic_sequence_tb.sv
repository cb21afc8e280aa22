// Start-up sequence of altone_logic around a behavioural oscillator, divider and comparator.
`timescale 1ps / 1fs

module logic_sequence_tb;

  localparam real PERIOD = 3333.333;  // 300 MHz reference
  localparam real VMID = 0.275;
  localparam real SETTLE_PS = 300e3;  // closed loop to exact counting

  logic        ref_clk = 1'b0, fb_clk = 1'b0, clk4 = 1'b0, reset = 1'b1, cmp = 1'b0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = '0;
  logic [15:0] reg_write_data = '0;
  logic [15:0] reg_read_data;
  logic        start, cal, cmpclk, swap, lock, ready, loss_of_lock, cal_fail, dcc_fail, reg_error;
  logic [1:0]  kv;
  logic [3:0]  band, icp, code_up, code_dn;
  logic [1:0]  hr;
  logic [4:0]  p;

  altone_logic dut (.*);

  // PLANT SETTINGS
  real    top_hz = 6.5e9;          // band 0 at vmid, so 4.8 GHz lies near band 7
  real    band_step = 0.05;        // f = top_hz / (1 + band_step band)
  real    kvco = -2.0e9;
  real    duty_offset = 1.25;      // % at code 0
  real    duty_step = 0.2;         // % a code
  real    comparator_offset = 0.7; // %
  real    frequency_error = 0.0;
  real    carrier_n = 16.0;        // 16 + 19661 / 2^19 under the MASH
  bit     reference_stopped = 1'b0;
  bit     following = 1'b0;        // fb_clk follows ref_clk
  string  scenario;

  // REFERENCE
  always #(PERIOD / 2) if (!reference_stopped) ref_clk = !ref_clk;

  // OSCILLATOR AND DIVIDER
  function automatic real frequency(input int code, input real vctrl);
    return top_hz / (1.0 + band_step * code) + kvco * (vctrl - VMID);
  endfunction

  real vctrl, lock_vctrl, hertz, closed_at = 0.0;
  int  half_periods = 0, divider = 0;

  always @* lock_vctrl = VMID + (carrier_n * 300e6 - frequency(band, VMID)) / kvco;

  initial forever begin
    if (cal) vctrl = VMID + (kv[0] ? 0.06 : 0.0) - (kv[1] ? 0.06 : 0.0);
    else     vctrl = lock_vctrl < 0.15 ? 0.15 : lock_vctrl > 0.40 ? 0.40 : lock_vctrl;
    hertz = frequency(band, vctrl) * (1.0 + frequency_error);
    #(0.5e12 / hertz);
    half_periods = (half_periods + 1) % 4;
    if (half_periods == 0) clk4 = !clk4;
    if (!following) begin
      divider = divider + 1;
      if (divider >= 2 * p) begin
        divider = 0;
        fb_clk = 1'b1;
      end else if (divider == p) begin
        fb_clk = 1'b0;
      end
    end
  end

  // CLOSED LOOP
  // The loop is taken as settled SETTLE_PS after cal falls when the lock voltage lies in the window.
  always @(negedge cal) closed_at = $realtime;
  always @(posedge cal or posedge reference_stopped) following = 1'b0;

  always @(posedge ref_clk) begin
    if (cal || frequency_error != 0.0) following <= 1'b0;
    else if (lock_vctrl >= 0.15 && lock_vctrl <= 0.40 && $realtime - closed_at > SETTLE_PS) following <= 1'b1;
    // The divider restarts at each followed edge, so the phase stays continuous when following stops.
    if (following) begin
      divider <= #50 0;
      fb_clk <= #50 1'b1;
      fb_clk <= #(50 + PERIOD / 2) 1'b0;
    end
  end

  // COMPARATOR
  real duty;
  always @(posedge cmpclk) begin
    duty = 50.0 + duty_offset + duty_step * (real'(code_up) - real'(code_dn));
    cmp <= #100 (duty + (swap ? -comparator_offset : comparator_offset)) > 50.0;
  end

  // DIVIDER WORD DURING THE GAIN STEPS
  int kv_cycles = 0, calibration_p_errors = 0;

  always @(posedge ref_clk) begin
    kv_cycles <= kv == 2'b00 ? 0 : kv_cycles + 1;
    if (kv != 2'b00 && kv_cycles > 8 && p != 5'd16) calibration_p_errors <= calibration_p_errors + 1;
  end

  // REGISTER ACCESS
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_write = 1'b1;
    reg_address = address;
    reg_write_data = data;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    reg_address = address;
    @(negedge ref_clk);
    data = reg_read_data;
  endtask

  function automatic int cycles_since(input realtime mark);
    return int'(($realtime - mark) / PERIOD);
  endfunction

  task automatic report_status();
    logic [15:0] value;
    read_register(4'h9, value);
    $display("cal_count = %0d", $signed(value));
    $display("cal_low = %0d", dut.gain_cal.low_count);
    $display("cal_mid = %0d", dut.gain_cal.window_count);
    $display("cal_high = %0d", dut.gain_cal.high_count);
    read_register(4'hA, value);
    $display("trim_applied = %0d", $signed(value[4:0]));
    $display("trim_direct = %0d", $signed(value[9:5]));
    $display("trim_swapped = %0d", $signed(value[14:10]));
    read_register(4'h8, value);
    $display("status = %0d", value);
    $display("band = %0d", band);
    $display("icp = %0d", icp);
    $display("code_up = %0d", code_up);
    $display("code_dn = %0d", code_dn);
    $display("cal_fail = %0d", cal_fail);
    $display("dcc_fail = %0d", dcc_fail);
    $display("ready = %0d", ready);
    $display("lock = %0d", lock);
    $display("loss_of_lock = %0d", loss_of_lock);
    $display("reg_error = %0d", reg_error);
    $display("calibration_p_errors = %0d", calibration_p_errors);
    $display("p = %0d", p);
  endtask

  realtime released, mark;
  int      n_program;
  logic [15:0] value;

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario");
    void'($value$plusargs("kvco=%f", kvco));
    void'($value$plusargs("top_hz=%f", top_hz));
    void'($value$plusargs("duty_offset=%f", duty_offset));
    void'($value$plusargs("comparator_offset=%f", comparator_offset));

    // START-UP
    #10000 reset = 1'b0;
    released = $realtime;
    if ($value$plusargs("n=%d", n_program)) begin
      carrier_n = n_program;
      repeat (4) @(posedge ref_clk);
      write_register(4'h0, 16'(n_program));
    end
    fork
      wait (lock);
      #16us;
    join_any
    $display("lock_cycles = %0d", cycles_since(released));
    fork
      wait (ready);
      #18us;
    join_any
    $display("ready_cycles = %0d", cycles_since(released));
    report_status();

    // Icarus 13 cannot take a string as a case expression
    if (scenario == "nominal") begin
      // start-up only

    end else if (scenario == "slip") begin
      // mission slip restarts the sequence
      frequency_error = 0.005;
      mark = $realtime;
      fork
        wait (!lock);
        #3us;
      join_any
      $display("slip_cycles = %0d", cycles_since(mark));
      #200ns frequency_error = 0.0;
      $display("ready_after_slip = %0d", ready);
      fork
        wait (ready);
        #32us;
      join_any
      report_status();

    end else if (scenario == "test_slip") begin
      // test mode flags a slip and carries on
      write_register(4'h0, 16'h0030);
      carrier_n = 16.0 + 19661.0 / 524288.0;
      #2us frequency_error = 0.005;
      mark = $realtime;
      fork
        wait (loss_of_lock);
        #3us;
      join_any
      $display("slip_cycles = %0d", cycles_since(mark));
      #2us report_status();

    end else if (scenario == "reference_stop") begin
      reference_stopped = 1'b1;
      mark = $realtime;
      fork
        wait (!lock);
        #1us;
      join_any
      $display("stop_ns = %0d", int'(($realtime - mark) / 1000.0));
      #500ns reference_stopped = 1'b0;
      #1us report_status();

    end else if (scenario == "refused") begin
      // N = 20, test mode at N = 17, b = -1, an accepted b of 784, then b = 33024 at shift 0
      write_register(4'h0, 16'h0014);
      write_register(4'h0, 16'h0031);
      write_register(4'h2, 16'h0000);
      write_register(4'h5, 16'h8eab);
      write_register(4'h6, 16'h00be);
      #1us read_register(4'h0, value);
      $display("control = %0d", value);
      read_register(4'h2, value);
      $display("tone0_b = %0d", value);
      read_register(4'h5, value);
      $display("tone1_b = %0d", value);
      read_register(4'h6, value);
      $display("tone1_shift = %0d", value);
      report_status();

    end else begin
      $fatal(1, "unknown scenario %s", scenario);
    end

    $display("DONE");
    $finish;
  end

endmodule
