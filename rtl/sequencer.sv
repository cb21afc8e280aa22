// Start-up sequencer from reset to a trimmed, locked clock.
module sequencer #(
  parameter int BIAS_CYCLES = 150,         // filter precharge to vmid; start settles the header bias in reset
  parameter int LOCK_TIMEOUT_WINDOWS = 8,
  parameter int PROOF_CYCLES = 4096        // lock held this long before the trim and READY
) (
  input  logic clock,
  input  logic reset,
  input  logic restart,        // accepted change of N
  input  logic band_override,
  input  logic test_mode,
  input  logic search_done,
  input  logic search_fail,
  input  logic gain_done,
  input  logic gain_fail,
  input  logic lock,
  input  logic window_done,
  input  logic feedback_lost,
  input  logic trim_done,
  output logic start,
  output logic cal,
  output logic search_start,
  output logic gain_start,
  output logic trim_start,
  output logic abort,          // stops a search, calibration or trim in progress
  output logic use_alternate,
  output logic loop_closed,
  output logic ready,
  output logic cal_fail
);

  localparam int TIMER_BITS = $clog2(PROOF_CYCLES > BIAS_CYCLES ? PROOF_CYCLES : BIAS_CYCLES);
  localparam int WINDOW_BITS = $clog2(LOCK_TIMEOUT_WINDOWS + 1);

  typedef enum logic [3:0] {PRECHARGE, SEARCH, CALIBRATE, ACQUIRE, PROVE, RETRY, TRIM, READY, FAILED} state_t;

  state_t                 state;
  logic [TIMER_BITS-1:0]  timer;
  logic [WINDOW_BITS-1:0] windows;
  logic                   timed_out, lost, restarted;

  assign timed_out = windows == WINDOW_BITS'(LOCK_TIMEOUT_WINDOWS) || feedback_lost;

  // Only mission mode restarts on a loss of lock, and the self-test keeps running with the flag set.
  assign lost = !lock && !test_mode;

  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      state <= PRECHARGE;
      timer <= '0;
      windows <= '0;
      start <= 1'b1;
      cal <= 1'b1;
      search_start <= 1'b0;
      gain_start <= 1'b0;
      trim_start <= 1'b0;
      abort <= 1'b0;
      use_alternate <= 1'b0;
      loop_closed <= 1'b0;
      ready <= 1'b0;
      cal_fail <= 1'b0;
      restarted <= 1'b0;
    end else begin
      start <= 1'b0;
      search_start <= 1'b0;
      gain_start <= 1'b0;
      trim_start <= 1'b0;
      abort <= 1'b0;
      timer <= timer + 1'b1;
      if (window_done) windows <= windows + 1'b1;

      // RESTARTS
      // Every restart on a loss of lock is counted until READY is reached again, and the second one ends in
      // FAILED, so a loop that cannot hold lock never reaches READY. A change of N starts afresh.
      if (restart || (lost && (state == PROVE || state == TRIM || state == READY) && !restarted)) begin
        state <= PRECHARGE;
        timer <= '0;
        cal <= 1'b1;
        abort <= 1'b1;
        loop_closed <= 1'b0;
        ready <= 1'b0;
        restarted <= !restart;
      end else if (lost && (state == PROVE || state == TRIM || state == READY)) begin
        state <= FAILED;
        abort <= 1'b1;
        cal_fail <= 1'b1;
      end else begin
        case (state)
          // BIAS WAIT AND PRECHARGE
          PRECHARGE: if (timer == TIMER_BITS'(BIAS_CYCLES - 1)) begin
            state <= state_t'(band_override ? CALIBRATE : SEARCH);
            search_start <= !band_override;
            gain_start <= band_override;
            use_alternate <= 1'b0;
            cal_fail <= 1'b0;
          end

          // BAND SEARCH
          SEARCH: if (search_done) begin
            state <= CALIBRATE;
            gain_start <= 1'b1;
            cal_fail <= search_fail;
          end

          // GAIN CALIBRATION
          CALIBRATE: if (gain_done) begin
            state <= ACQUIRE;
            cal <= 1'b0;
            loop_closed <= 1'b1;
            windows <= '0;
            cal_fail <= cal_fail || gain_fail;
          end

          // LOCK WAIT
          // A timeout on the kept band precharges again and tries the band on the other side of the target.
          ACQUIRE: if (lock) begin
            state <= PROVE;
            timer <= '0;
          end else if (timed_out && !use_alternate) begin
            state <= RETRY;
            timer <= '0;
            cal <= 1'b1;
            loop_closed <= 1'b0;
            use_alternate <= 1'b1;
          end else if (timed_out) begin
            state <= FAILED;
            cal_fail <= 1'b1;
          end

          // PROOF OF LOCK
          // In test mode a loss of lock here returns to the lock wait without a restart.
          PROVE: if (!lock) begin
            state <= ACQUIRE;
            windows <= '0;
          end else if (timer == TIMER_BITS'(PROOF_CYCLES - 1)) begin
            state <= TRIM;
            trim_start <= 1'b1;
          end

          RETRY: if (timer == TIMER_BITS'(BIAS_CYCLES - 1)) begin
            state <= ACQUIRE;
            cal <= 1'b0;
            loop_closed <= 1'b1;
            windows <= '0;
          end

          // DUTY TRIM
          TRIM: if (trim_done) begin
            state <= READY;
            ready <= 1'b1;
            restarted <= 1'b0;
          end

          READY, FAILED: ;

          default: state <= PRECHARGE;
        endcase
      end
    end
  end

endmodule
