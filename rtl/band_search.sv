// Band search: binary search on feedback edges at vmid, then the nearer of the two bands around the target.
module band_search #(
  parameter int WINDOW = 256,        // reference cycles a count
  parameter int SETTLE = 4,          // reference cycles after each band change
  parameter int CAPTURE_RANGE = 10,  // largest distance of the kept count from WINDOW
  parameter int EDGE_BITS = 4
) (
  input  logic                 clock,
  input  logic                 reset,
  input  logic                 start,
  input  logic                 abort,
  input  logic [EDGE_BITS-1:0] edges,
  input  logic                 use_alternate,  // after a lock timeout on the kept band
  output logic [3:0]           band,
  output logic                 done,
  output logic                 fail
);

  localparam int COUNT_BITS = $clog2(WINDOW * (2 ** EDGE_BITS));
  localparam int TIMER_BITS = $clog2(WINDOW > SETTLE ? WINDOW : SETTLE);

  typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} state_t;

  state_t                 state;
  logic [TIMER_BITS-1:0]  timer;
  logic [COUNT_BITS-1:0]  count, total, last_count;
  logic [3:0]             trial, result, step, kept, alternate;
  logic                   neighbour, faster, last_nearer;
  logic [COUNT_BITS:0]    total_distance, last_distance;

  function automatic logic [COUNT_BITS:0] distance(input logic [COUNT_BITS-1:0] value);
    logic signed [COUNT_BITS+1:0] offset;
    offset = $signed({2'b00, value}) - $signed((COUNT_BITS + 2)'(WINDOW));
    return offset < 0 ? (COUNT_BITS + 1)'(-offset) : (COUNT_BITS + 1)'(offset);
  endfunction

  // COUNT AND COMPARE
  // A higher code adds load and slows the ring, so a window with too many edges keeps the trial bit.
  assign total = count + COUNT_BITS'(edges);
  assign faster = total > COUNT_BITS'(WINDOW);
  assign total_distance = distance(total);
  assign last_distance = distance(last_count);
  assign last_nearer = last_distance <= total_distance;

  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      state <= IDLE;
      timer <= '0;
      count <= '0;
      last_count <= '0;
      trial <= '0;
      result <= '0;
      step <= '0;
      kept <= '0;
      alternate <= '0;
      neighbour <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
    end else if (abort) begin
      state <= IDLE;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE: if (start) begin
          state <= SETTLING;
          timer <= '0;
          trial <= 4'b1000;
          result <= 4'b0000;
          step <= 4'b1000;
          neighbour <= 1'b0;
          fail <= 1'b0;
        end

        SETTLING: begin
          timer <= timer + 1'b1;
          if (timer == TIMER_BITS'(SETTLE - 1)) begin
            state <= COUNTING;
            timer <= '0;
            count <= '0;
          end
        end

        COUNTING: begin
          timer <= timer + 1'b1;
          count <= total;
          if (timer == TIMER_BITS'(WINDOW - 1)) begin
            timer <= '0;
            state <= SETTLING;

            // BINARY SEARCH
            if (!neighbour && step != 4'b0001) begin
              result <= faster ? trial : result;
              trial <= (faster ? trial : result) | (step >> 1);
              step <= step >> 1;

            // NEIGHBOUR ON THE OTHER SIDE
            end else if (!neighbour) begin
              last_count <= total;
              if (faster && trial == 4'b1111) begin
                state <= IDLE;
                kept <= trial;
                alternate <= trial - 1'b1;
                fail <= total_distance > (COUNT_BITS + 1)'(CAPTURE_RANGE);
                done <= 1'b1;
              end else begin
                neighbour <= 1'b1;
                trial <= faster ? trial + 1'b1 : trial - 1'b1;
                result <= trial;
              end

            // NEARER BAND
            end else begin
              state <= IDLE;
              kept <= last_nearer ? result : trial;
              alternate <= last_nearer ? trial : result;
              fail <= (last_nearer ? last_distance : total_distance) > (COUNT_BITS + 1)'(CAPTURE_RANGE);
              done <= 1'b1;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  assign band = state != IDLE ? trial : use_alternate ? alternate : kept;

endmodule
