// Lock detector: four exact windows to acquire, an accumulated edge difference to hold.
module lock_detect #(
  parameter int WINDOW = 64,
  parameter int WINDOWS_TO_LOCK = 4,
  parameter int FEEDBACK_TIMEOUT = 8,  // reference cycles without a feedback edge
  parameter int EDGE_BITS = 4
) (
  input  logic                 clock,
  input  logic                 reset,
  input  logic                 enable,          // loop closed
  input  logic [EDGE_BITS-1:0] edges,           // feedback edges in the last reference cycle
  input  logic                 reference_seen,  // the reference had stopped
  output logic                 lock,
  output logic                 lock_lost,       // one cycle as lock falls
  output logic                 window_done,
  output logic                 feedback_lost
);

  localparam int WINDOW_BITS = $clog2(WINDOW);
  localparam int COUNT_BITS = $clog2(WINDOW * (2 ** EDGE_BITS));
  localparam int STREAK_BITS = $clog2(WINDOWS_TO_LOCK + 1);
  localparam int SILENCE_BITS = $clog2(FEEDBACK_TIMEOUT + 1);

  logic [WINDOW_BITS-1:0]  position;
  logic [COUNT_BITS-1:0]   count, total;
  logic [STREAK_BITS-1:0]  streak;
  logic [SILENCE_BITS-1:0] silence;
  localparam logic signed [EDGE_BITS+1:0] ONE = 1;

  logic signed [EDGE_BITS+1:0] difference, difference_next;
  logic                    window_end, exact, slipped, stopped;

  // FEEDBACK WATCHDOG
  always_ff @(posedge clock or posedge reset) begin
    if (reset)                                           silence <= '0;
    else if (edges != '0)                                silence <= '0;
    else if (silence != SILENCE_BITS'(FEEDBACK_TIMEOUT)) silence <= silence + 1'b1;
  end

  assign feedback_lost = silence == SILENCE_BITS'(FEEDBACK_TIMEOUT);

  // WINDOW COUNT
  assign window_end = position == WINDOW_BITS'(WINDOW - 1);
  assign total = count + COUNT_BITS'(edges);
  assign exact = total == COUNT_BITS'(WINDOW);

  // HOLD RULE
  // The difference is never cleared at a window end, so a slow slip adds up until it reaches two edges.
  assign difference_next = difference + $signed({2'b00, edges}) - ONE;
  assign slipped = difference_next > 1 || difference_next < -1;
  assign stopped = feedback_lost || reference_seen;

  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      position <= '0;
      count <= '0;
      streak <= '0;
      difference <= '0;
      lock <= 1'b0;
      lock_lost <= 1'b0;
      window_done <= 1'b0;
    end else if (!enable) begin
      position <= '0;
      count <= '0;
      streak <= '0;
      difference <= '0;
      lock <= 1'b0;
      lock_lost <= 1'b0;
      window_done <= 1'b0;
    end else begin
      position <= window_end ? '0 : position + 1'b1;
      count <= window_end ? '0 : total;
      window_done <= window_end;
      lock_lost <= 1'b0;

      if (lock) begin
        difference <= difference_next;
        if (slipped || stopped) begin
          lock <= 1'b0;
          lock_lost <= 1'b1;
          streak <= '0;
          position <= '0;
          count <= '0;
        end
      end else if (stopped) begin
        streak <= '0;
      end else if (window_end) begin
        if (!exact) begin
          streak <= '0;
        end else if (streak == STREAK_BITS'(WINDOWS_TO_LOCK - 1)) begin
          streak <= '0;
          difference <= '0;
          lock <= 1'b1;
        end else begin
          streak <= streak + 1'b1;
        end
      end
    end
  end

endmodule
