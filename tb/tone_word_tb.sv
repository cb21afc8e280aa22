// Tone words written through the register block and run in tone_gen, from a script of writes and runs.
`timescale 1ps / 1ps

module tone_word_tb;

  localparam int PERIOD = 3334;  // 300 MHz reference
  localparam logic [3:0] CONTROL = 4'h0, CLEAR = 4'hB;
  localparam logic [15:0] MISSION = 16'h0010, TEST_MODE = 16'h0030;

  logic        clock = 1'b0;
  logic        reset;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = CONTROL;
  logic [15:0] reg_write_data = '0;
  logic [15:0] reg_read_data;
  logic [4:0]  n;
  logic        test_mode, tone_select, reg_error;
  logic [23:0] coefficient, held_coefficient;
  logic [2:0]  coefficient_shift, held_shift;
  logic [3:0]  mash_shift;
  logic [14:0] amplitude, held_amplitude;
  logic signed [14:0] tone, held_tone;
  logic        attenuator_bit, held_bit;

  integer script, dump, status, address, data, refuse, count, stored, back, mismatches = 0, failures = 0;
  string  script_name, dump_name, operation;
  bit     stepped;

  control_registers registers (
    .clock, .reset, .reg_write, .reg_address, .reg_write_data, .reg_read_data,
    .n, .test_mode, .tone_select, .band_override(), .icp_override(), .hr_override(), .override_band(),
    .override_icp(), .override_hr(), .n_changed(),
    .coefficient, .coefficient_shift, .mash_shift, .amplitude,
    .loop_closed(1'b0), .lock(1'b0), .lock_lost(1'b0), .cal_fail(1'b0), .dcc_fail(1'b0), .ready(1'b0),
    .band(4'd0), .icp(4'd0), .hr(2'd0), .difference(13'sd0), .trim_applied(5'sd0), .trim_direct(5'sd0),
    .trim_swapped(5'sd0), .loss_of_lock(), .reg_error
  );

  tone_gen tone_gen (
    .clock, .reset, .enable(test_mode), .coefficient, .coefficient_shift, .amplitude, .tone, .attenuator_bit
  );

  // A second generator keeps the settings from before test mode, so a write that reached the running tone shows.
  tone_gen held (
    .clock, .reset, .enable(test_mode), .coefficient(held_coefficient), .coefficient_shift(held_shift),
    .amplitude(held_amplitude), .tone(held_tone), .attenuator_bit(held_bit)
  );

  always_ff @(posedge clock) begin
    if (!test_mode) begin
      held_coefficient <= coefficient;
      held_shift <= coefficient_shift;
      held_amplitude <= amplitude;
    end
  end

  always #(PERIOD / 2) clock = !clock;

  // Every clock that stepped the generators is dumped and compared with the held generator.
  always @(posedge clock) begin
    stepped = test_mode === 1'b1 && reset === 1'b0;
    #1000;
    if (stepped) begin
      $fdisplay(dump, "%0d", tone);
      if (tone !== held_tone || attenuator_bit !== held_bit) mismatches++;
    end
  end

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      $display("FAIL at %0t ps: %s", $time, message);
      failures++;
    end
  endtask

  task automatic write(input logic [3:0] where, input logic [15:0] value);
    @(negedge clock);
    reg_write = 1'b1;
    reg_address = where;
    reg_write_data = value;
    @(negedge clock);
    reg_write = 1'b0;
  endtask

  task automatic read(input logic [3:0] where, output integer value);
    @(negedge clock);
    reg_address = where;
    @(negedge clock);
    @(negedge clock);
    value = reg_read_data;
  endtask

  initial begin
    if (!$value$plusargs("script=%s", script_name)) $fatal(1, "no +script");
    if (!$value$plusargs("dump=%s", dump_name)) $fatal(1, "no +dump");
    script = $fopen(script_name, "r");
    if (script == 0) $fatal(1, "cannot read %s", script_name);
    dump = $fopen(dump_name, "w");
    if (dump == 0) $fatal(1, "cannot write %s", dump_name);

    reset = 1'b1;
    repeat (3) @(posedge clock);
    #(PERIOD / 4) reset = 1'b0;

    // SCRIPT
    // write ADDRESS DATA REFUSE: the write, then reg_error and the read-back as REFUSE says
    // run CYCLES: test mode for CYCLES clocks, then mission mode
    // hold CYCLES: CYCLES clocks as they are
    while ($fscanf(script, "%s", operation) == 1) begin
      if (operation == "write") begin
        status = $fscanf(script, "%d %d %d", address, data, refuse);
        if (status != 3) $fatal(1, "bad write line in %s", script_name);
        if (address == CONTROL) $fdisplay(dump, "control");
        read(4'(address), stored);
        write(4'(address), 16'(data));
        read(4'(address), back);
        check(reg_error == 1'(refuse), $sformatf("write %h to %0d: reg_error %b", data, address, reg_error));
        if (refuse != 0) check(back == stored, $sformatf("refused write %h to %0d: reads %h, was %h", data,
                                                         address, back, stored));
        else check(back == data || back == (data & 16'h7fff) || address == CONTROL, $sformatf("write %h to %0d: reads %h",
                                                                            data, address, back));
        write(CLEAR, 16'h0020);
      end else if (operation == "run") begin
        if ($fscanf(script, "%d", count) != 1) $fatal(1, "bad run line in %s", script_name);
        $fdisplay(dump, "run %0d", count);
        write(CONTROL, TEST_MODE);
        repeat (count) @(posedge clock);
        write(CONTROL, MISSION);
      end else if (operation == "hold") begin
        if ($fscanf(script, "%d", count) != 1) $fatal(1, "bad hold line in %s", script_name);
        repeat (count) @(posedge clock);
      end else begin
        $fatal(1, "unknown operation %s in %s", operation, script_name);
      end
    end
    $fclose(script);
    $fdisplay(dump, "end");
    $fclose(dump);

    // Failed checks are counted by the bench, so the run ends normally.
    $display("mismatches %0d", mismatches);
    $display("failures %0d", failures);
    $finish;
  end

endmodule
