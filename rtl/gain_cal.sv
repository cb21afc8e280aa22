// Gain calibration: clk4 counts at vmid + 60 mV, vmid - 60 mV and vmid give the icp code at the lock point.
module gain_cal #(
  parameter int SETTLE = 64,   // reference cycles after each kv step
  parameter int WINDOW = 512,  // reference cycles a count, a multiple of 4
  parameter int STOP = 8,      // reference cycles from the end of a window to reading its count
  parameter int BITS = 12      // clk4 counter, 3072 edges of 1.8 GHz in a window
) (
  input  logic                   clock,
  input  logic                   reset,
  input  logic                   clk4,
  input  logic                   clk4_reset,  // asynchronous, for the clk4 flops
  input  logic                   start,
  input  logic                   abort,
  input  logic [4:0]             n,
  output logic [1:0]             kv,
  output logic                   counting,    // the three counts, with the divider held at 16
  output logic                   done,
  output logic                   fail,
  output logic signed [BITS:0]   difference,
  output logic [3:0]             code
);

  localparam int TIMER_BITS = $clog2(WINDOW > SETTLE ? WINDOW : SETTLE);
  localparam int QUOTIENT_LIMIT = 19;     // code 16, the first beyond the table
  localparam int SCALE = 3 * WINDOW / 4;  // code 3 at the design D (WINDOW / 5) and N = 16
  localparam int TARGET = WINDOW / 4;     // clk4 edges a window for each unit of N
  localparam int WIDE = 4 * BITS + 12;   // N SCALE D Q for any counts

  typedef enum logic [3:0] {IDLE, SETTLE_HIGH, COUNT_HIGH, SETTLE_LOW, COUNT_LOW, SETTLE_MID, COUNT_MID, STOP_MID,
                            PRODUCTS, SECOND, CHECK, DIVIDE} state_t;

  state_t                     state;
  logic [TIMER_BITS-1:0]      timer;
  logic                       enable;
  logic [BITS-1:0]            clk4_count, count_read, start_count, window_count, high_count, low_count;
  logic signed [BITS+1:0]     chord, curvature, offset;
  logic signed [WIDE-1:0]     chord_square, bend, slope_span, second_span, numerator, remainder, divisor;
  logic [4:0]                 quotient;

  // CLK4 DOMAIN
  // The counter is stopped for STOP cycles before each read, so its synchronised bits are all settled.
  clk4_counter #(.BITS(BITS)) clk4_counter (.clk4, .reset(clk4_reset), .enable, .count(clk4_count));
  synchroniser #(.WIDTH(BITS)) count_synchroniser (.clock, .reset, .in(clk4_count), .out(count_read));

  assign window_count = count_read - start_count;

  // PARABOLA TERMS
  // chord D = low - high, curvature k = low + high - 2 mid, offset e = mid - 128 N
  assign chord = $signed({2'b00, low_count}) - $signed({2'b00, high_count});
  assign curvature = $signed({2'b00, low_count}) + $signed({2'b00, high_count}) - 2 * $signed({2'b00, window_count});
  assign offset = $signed({2'b00, window_count}) - $signed((BITS + 2)'(TARGET) * $signed({1'b0, n}));

  assign counting = state != IDLE && state != STOP_MID && state != PRODUCTS && state != SECOND && state != CHECK
                    && state != DIVIDE;

  // SEQUENCE
  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      state <= IDLE;
      timer <= '0;
      enable <= 1'b0;
      kv <= 2'b00;
      start_count <= '0;
      high_count <= '0;
      low_count <= '0;
      chord_square <= '0;
      bend <= '0;
      slope_span <= '0;
      second_span <= '0;
      numerator <= '0;
      remainder <= '0;
      divisor <= '0;
      quotient <= '0;
      difference <= '0;
      code <= '0;
      done <= 1'b0;
      fail <= 1'b0;
    end else if (abort) begin
      state <= IDLE;
      enable <= 1'b0;
      kv <= 2'b00;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      timer <= timer + 1'b1;
      case (state)
        IDLE: begin
          timer <= '0;
          if (start) begin
            state <= SETTLE_HIGH;
            kv <= 2'b01;
            fail <= 1'b0;
          end
        end

        SETTLE_HIGH: if (timer == TIMER_BITS'(SETTLE - 1)) begin
          state <= COUNT_HIGH;
          timer <= '0;
          enable <= 1'b1;
          start_count <= count_read;
        end

        COUNT_HIGH: if (timer == TIMER_BITS'(WINDOW - 1)) begin
          state <= SETTLE_LOW;
          timer <= '0;
          enable <= 1'b0;
          kv <= 2'b10;
        end

        SETTLE_LOW: begin
          if (timer == TIMER_BITS'(STOP)) begin
            high_count <= window_count;
            start_count <= count_read;
          end
          if (timer == TIMER_BITS'(SETTLE - 1)) begin
            state <= COUNT_LOW;
            timer <= '0;
            enable <= 1'b1;
          end
        end

        COUNT_LOW: if (timer == TIMER_BITS'(WINDOW - 1)) begin
          state <= SETTLE_MID;
          timer <= '0;
          enable <= 1'b0;
          kv <= 2'b00;
        end

        SETTLE_MID: begin
          if (timer == TIMER_BITS'(STOP)) begin
            low_count <= window_count;
            start_count <= count_read;
          end
          if (timer == TIMER_BITS'(SETTLE - 1)) begin
            state <= COUNT_MID;
            timer <= '0;
            enable <= 1'b1;
          end
        end

        // The mid count ends at vmid, so vctrl has sat there for a whole window when the loop closes.
        COUNT_MID: if (timer == TIMER_BITS'(WINDOW - 1)) begin
          state <= STOP_MID;
          timer <= '0;
          enable <= 1'b0;
        end

        // D^2 and 4 k e, one product a cycle
        STOP_MID: if (timer == TIMER_BITS'(STOP)) begin
          state <= PRODUCTS;
          difference <= (BITS + 1)'(chord);
          chord_square <= WIDE'(chord) * WIDE'(chord);
          bend <= 4 * (WIDE'(curvature) * WIDE'(offset));
        end

        // Q = D^2 - 4 k e, and the curvature bound 8 |k e| <= D^2
        PRODUCTS: begin
          state <= SECOND;
          slope_span <= chord_square - bend;
          fail <= chord <= 0 || 2 * (bend < 0 ? -bend : bend) > chord_square;
        end

        // R = Q^2 - 8 k^2 e^2 = D Q D_lock after a second Newton step, with 8 k^2 e^2 = bend^2 / 2
        SECOND: begin
          state <= CHECK;
          second_span <= slope_span * slope_span - ((bend * bend) >>> 1);
          numerator <= $signed(WIDE'(n)) * WIDE'(SCALE) * WIDE'(chord) * slope_span;
        end

        // code = floor((384 N D Q + 5 R) / (10 R)) - 3 by repeated subtraction, stopped one past the table
        CHECK: begin
          state <= DIVIDE;
          remainder <= numerator + 5 * second_span;
          divisor <= 10 * second_span;
          quotient <= '0;
        end

        DIVIDE: begin
          if (chord <= 0 || slope_span <= 0 || second_span <= 0) begin
            state <= IDLE;
            code <= 4'd15;
            fail <= 1'b1;
            done <= 1'b1;
          end else if (remainder >= divisor && quotient != 5'(QUOTIENT_LIMIT)) begin
            remainder <= remainder - divisor;
            quotient <= quotient + 1'b1;
          end else begin
            state <= IDLE;
            done <= 1'b1;
            if (quotient < 5'd3) begin
              code <= 4'd0;
              fail <= 1'b1;
            end else if (quotient == 5'(QUOTIENT_LIMIT)) begin
              code <= 4'd15;
              fail <= 1'b1;
            end else begin
              code <= 4'(quotient - 5'd3);
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
