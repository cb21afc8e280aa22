// Control logic of the Altone PLL.
module altone_logic #(
  parameter int BIAS_CYCLES = 150,
  parameter int BAND_WINDOW = 256,
  parameter int BAND_SETTLE = 4,
  parameter int CAPTURE_RANGE = 10,
  parameter int GAIN_SETTLE = 64,
  parameter int GAIN_WINDOW = 512,
  parameter int GAIN_STOP = 8,
  parameter int LOCK_WINDOW = 64,
  parameter int WINDOWS_TO_LOCK = 4,
  parameter int LOCK_TIMEOUT_WINDOWS = 8,
  parameter int FEEDBACK_TIMEOUT = 8,
  parameter int REFERENCE_TIMEOUT = 32,
  parameter int TRIM_SETTLE_PERIODS = 4,
  parameter int PROOF_CYCLES = 4096
) (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        clk4,
  input  logic        reset,
  input  logic        cmp,
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,
  output logic        start,
  output logic        cal,
  output logic [1:0]  kv,
  output logic [3:0]  band,
  output logic [3:0]  icp,
  output logic [1:0]  hr,
  output logic [4:0]  p,
  output logic [3:0]  code_up,
  output logic [3:0]  code_dn,
  output logic        cmpclk,
  output logic        swap,
  output logic        lock,
  output logic        ready,
  output logic        loss_of_lock,
  output logic        cal_fail,
  output logic        dcc_fail,
  output logic        reg_error
);

  logic        reset_ref;
  logic [3:0]  edges;
  logic        locked, lock_lost, window_done, feedback_lost, reference_lost, reference_seen;
  logic        search_start, search_done, search_fail, use_alternate;
  logic [3:0]  search_band;
  logic [1:0]  search_hr;
  logic        gain_start, gain_done, gain_fail, gain_counting;
  logic [3:0]  gain_code;
  logic signed [12:0] difference;
  logic        trim_start, trim_done, abort, loop_closed;
  logic signed [4:0]  trim_direct, trim_swapped, trim_applied;
  logic [4:0]  n;
  logic        test_mode, tone_select, band_override, icp_override, hr_override, n_changed;
  logic [3:0]  override_band, override_icp;
  logic [1:0]  override_hr;
  logic [23:0] coefficient;
  logic [2:0]  coefficient_shift;
  logic [3:0]  mash_shift;
  logic [14:0] amplitude;
  logic [23:0] tone_coefficient;
  logic [2:0]  tone_coefficient_shift;
  logic [3:0]  tone_mash_shift;
  logic [14:0] tone_amplitude;
  logic        tone_applied, tone_applied_last, tone_active;
  logic signed [14:0] tone;
  logic [4:0]  divide, n_program;

  // RESET
  // Asserted at once, released on ref_clk. The fb_clk and clk4 flops take the raw reset, because the Gray
  // counter moves one bit at a time and the clk4 counter is disabled when it is released.
  synchroniser #(.RESET_VALUE(1'b1)) reset_synchroniser (
    .clock(ref_clk), .reset, .in(1'b0), .out(reset_ref)
  );

  // FEEDBACK COUNT AND WATCHDOGS
  feedback_counter feedback_counter (.ref_clk, .fb_clk, .reset(reset_ref), .fb_reset(reset), .edges);

  reference_watchdog #(.TIMEOUT(REFERENCE_TIMEOUT)) reference_watchdog (
    .ref_clk, .fb_clk, .reset(reset_ref), .fb_reset(reset), .reference_lost, .reference_seen
  );

  // LOCK DETECT
  lock_detect #(.WINDOW(LOCK_WINDOW), .WINDOWS_TO_LOCK(WINDOWS_TO_LOCK), .FEEDBACK_TIMEOUT(FEEDBACK_TIMEOUT)) lock_detect (
    .clock(ref_clk), .reset(reset_ref), .enable(loop_closed), .edges, .reference_seen, .lock(locked),
    .lock_lost, .window_done, .feedback_lost
  );

  // A stopped reference freezes the ref_clk domain, so lock is also cleared from fb_clk.
  assign lock = locked && !reference_lost;

  // SEQUENCER
  sequencer #(.BIAS_CYCLES(BIAS_CYCLES), .LOCK_TIMEOUT_WINDOWS(LOCK_TIMEOUT_WINDOWS), .PROOF_CYCLES(PROOF_CYCLES)) sequencer (
    .clock(ref_clk), .reset(reset_ref), .restart(n_changed), .band_override, .test_mode, .search_done,
    .search_fail, .gain_done, .gain_fail, .lock(locked), .window_done, .feedback_lost, .trim_done, .start, .cal,
    .search_start, .gain_start, .trim_start, .abort, .use_alternate, .loop_closed, .ready, .cal_fail
  );

  // BAND SEARCH
  band_search #(.WINDOW(BAND_WINDOW), .SETTLE(BAND_SETTLE), .CAPTURE_RANGE(CAPTURE_RANGE)) band_search (
    .clock(ref_clk), .reset(reset_ref), .start(search_start), .abort, .edges, .use_alternate, .band(search_band),
    .hr(search_hr), .done(search_done), .fail(search_fail)
  );

  // GAIN CALIBRATION
  gain_cal #(.SETTLE(GAIN_SETTLE), .WINDOW(GAIN_WINDOW), .STOP(GAIN_STOP)) gain_cal (
    .clock(ref_clk), .reset(reset_ref), .clk4, .clk4_reset(reset), .start(gain_start), .abort, .n, .kv,
    .counting(gain_counting), .done(gain_done), .fail(gain_fail), .difference, .code(gain_code)
  );

  // DUTY TRIM
  dcc_trim #(.SETTLE_PERIODS(TRIM_SETTLE_PERIODS)) dcc_trim (
    .clock(ref_clk), .reset(reset_ref), .start(trim_start), .abort, .cmp, .code_up, .code_dn, .cmpclk, .swap,
    .done(trim_done), .fail(dcc_fail), .direct(trim_direct), .swapped(trim_swapped), .applied(trim_applied)
  );

  // BAND, HEADER STEP AND PUMP CURRENT
  always_ff @(posedge ref_clk or posedge reset_ref) begin
    if (reset_ref) begin
      band <= '0;
      hr <= 2'b10;
      icp <= '0;
    end else begin
      band <= band_override ? override_band : search_band;
      hr <= hr_override ? override_hr : search_hr;
      icp <= icp_override ? override_icp : gain_code;
    end
  end

  // REGISTERS
  control_registers control_registers (
    .clock(ref_clk), .reset(reset_ref), .reg_write, .reg_address, .reg_write_data, .reg_read_data, .n, .test_mode,
    .tone_select, .band_override, .icp_override, .hr_override, .override_band, .override_icp, .override_hr,
    .n_changed, .coefficient, .coefficient_shift, .mash_shift, .amplitude, .loop_closed, .lock(locked), .lock_lost,
    .cal_fail, .dcc_fail, .ready, .band, .icp, .hr, .difference, .trim_applied, .trim_direct, .trim_swapped, .loss_of_lock, .reg_error
  );

  // SELF-TEST TONE
  // The selected tone's settings are registered to keep the register mux off the tone generator's long
  // path. The tone runs only in lock once the sequence is done, and a new selection holds the generator
  // for the cycle in which its registered settings arrive, so the new tone starts from its peak.
  always_ff @(posedge ref_clk or posedge reset_ref) begin
    if (reset_ref) begin
      tone_coefficient <= '0;
      tone_coefficient_shift <= '0;
      tone_mash_shift <= '0;
      tone_amplitude <= '0;
      tone_applied <= 1'b0;
      tone_applied_last <= 1'b0;
    end else begin
      tone_coefficient <= coefficient;
      tone_coefficient_shift <= coefficient_shift;
      tone_mash_shift <= mash_shift;
      tone_amplitude <= amplitude;
      tone_applied <= tone_select;
      tone_applied_last <= tone_applied;
    end
  end

  assign tone_active = test_mode && ready && locked && tone_applied == tone_applied_last;

  tone_gen tone_gen (
    .clock(ref_clk), .reset(reset_ref), .enable(tone_active), .coefficient(tone_coefficient),
    .coefficient_shift(tone_coefficient_shift), .amplitude($signed(tone_amplitude)), .tone,
    /* verilator lint_off PINCONNECTEMPTY */
    .attenuator_bit()  // observed by the tone testbench only
    /* verilator lint_on PINCONNECTEMPTY */
  );

  mash11 mash11 (
    .clock(ref_clk), .reset(reset_ref), .enable(tone_active), .tone, .shift(tone_mash_shift),
    /* verilator lint_off PINCONNECTEMPTY */
    .y(),  // N = 16 + y carries it
    /* verilator lint_on PINCONNECTEMPTY */
    .divide
  );

  // DIVIDER WORD
  // The divider is set to 16 over the three counts, because its second cell runs at exactly a quarter of
  // the oscillator only when N is a multiple of four. N is back several cycles before the loop closes.
  assign n_program = gain_counting ? 5'd16 : n;

  p_register p_register (
    .ref_clk, .fb_clk, .reset(reset_ref), .direct(tone_active), .divide, .n_program, .p
  );

endmodule
