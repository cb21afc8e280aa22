// Tone generator, MASH and p register run for one tone, every clock dumped.
`timescale 1ps / 1ps

module tone_tb;

  localparam int PERIOD = 3334;    // 300 MHz reference
  localparam int FB_SPREAD = 208;  // fb_clk edge within this of the rising reference edge
  localparam int MISSION_CYCLES = 8;

  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        reset;
  logic        test_mode = 1'b0;
  logic [23:0] coefficient;
  logic [2:0]  coefficient_shift;
  logic signed [14:0] amplitude;
  logic [3:0]  mash_shift;
  logic signed [14:0] tone;
  logic        attenuator_bit;
  logic signed [2:0]  y;
  logic [4:0]  divide, p;
  logic [15:0] lfsr = 16'hace1;

  integer samples, dump, value, failures = 0;
  string  dump_name;

  tone_gen tone_gen (
    .clock(ref_clk), .reset, .enable(test_mode), .coefficient, .coefficient_shift, .amplitude,
    .tone, .attenuator_bit
  );

  mash11 mash11 (
    .clock(ref_clk), .reset, .enable(test_mode), .tone, .shift(mash_shift), .y, .divide
  );

  p_register p_register (
    .ref_clk, .fb_clk, .reset, .direct(test_mode), .divide, .n_program(5'd16), .p
  );

  // CLOCKS
  always #(PERIOD / 2) ref_clk = !ref_clk;

  // fb_clk follows the reference with a pseudo-random phase, as the MASH moves it in test mode
  always @(posedge ref_clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    fb_clk <= #(PERIOD - FB_SPREAD + lfsr % (2 * FB_SPREAD + 1)) 1'b1;
    fb_clk <= #(PERIOD - FB_SPREAD + lfsr % (2 * FB_SPREAD + 1) + PERIOD / 2) 1'b0;
  end

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      $display("FAIL at %0t ps: %s", $time, message);
      failures++;
    end
  endtask

  // Icarus 13 misreads $isunknown of this concatenation here, so the reduction is used
  task automatic check_known(input string phase);
    check((^{tone, attenuator_bit, y, divide, p}) !== 1'bx,
          $sformatf("unknown output %s: tone %b bit %b y %b divide %b p %b", phase, tone, attenuator_bit, y,
                    divide, p));
  endtask

  initial begin
    // SETTINGS
    if (!$value$plusargs("coefficient=%d", value)) $fatal(1, "no +coefficient");
    coefficient = value;
    if (!$value$plusargs("coefficient_shift=%d", value)) $fatal(1, "no +coefficient_shift");
    coefficient_shift = value;
    if (!$value$plusargs("amplitude=%d", value)) $fatal(1, "no +amplitude");
    amplitude = value;
    if (!$value$plusargs("mash_shift=%d", value)) $fatal(1, "no +mash_shift");
    mash_shift = value;
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "no +samples");
    if (!$value$plusargs("dump=%s", dump_name)) $fatal(1, "no +dump");

    // RESET
    reset = 1'b1;
    #1;
    check_known("in reset");
    repeat (3) @(posedge ref_clk);
    #(PERIOD / 4) reset = 1'b0;

    // MISSION MODE
    repeat (MISSION_CYCLES) begin
      @(posedge ref_clk);
      #1000;
      check_known("in mission mode");
      check(y == 0 && divide == 16 && p == 16, "mission mode must hold N = 16");
      check(tone == amplitude, "idle tone must hold the amplitude");
    end

    // TEST MODE
    dump = $fopen(dump_name, "w");
    if (dump == 0) $fatal(1, "cannot write %s", dump_name);
    @(posedge ref_clk);
    test_mode <= 1'b1;
    repeat (samples) begin
      @(posedge ref_clk);
      #1000;
      $fdisplay(dump, "%0d %0d %0d %0d %0d", tone, attenuator_bit, y, divide, p);
    end
    $fdisplay(dump, "end %0d", samples);
    $fclose(dump);

    if (failures != 0) $fatal(1, "%0d checks failed", failures);
    $display("PASS %0d samples", samples);
    $finish;
  end

endmodule
