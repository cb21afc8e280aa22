// Band search: binary search on feedback edges at vmid, the nearer of the two bands around the target, and
// a coarse step of the header current where an end band misses.
module band_search #(
  parameter int WINDOW = 256,        // reference cycles a count
  parameter int SETTLE = 4,          // reference cycles after each band change
  parameter int CAPTURE_RANGE = 10,  // largest distance of the kept count from WINDOW
  parameter int COARSE_RANGE = 5,    // largest distance on an end band before hr steps
  parameter int EDGE_BITS = 4
) (
  input  logic                 clock,
  input  logic                 reset,
  input  logic                 start,
  input  logic                 abort,
  input  logic [EDGE_BITS-1:0] edges,
  input  logic                 use_alternate,  // after a lock timeout on the kept band
  output logic [3:0]           band,
  output logic [1:0]           hr,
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
  logic                   stepped, stepped_up;    // hr moved in this search, and its direction

  // END OF A SEARCH
  logic [3:0]             candidate;
  logic [COUNT_BITS:0]    candidate_distance;
  logic                   candidate_fast, finish, end_band, coarse_needed, coarse_up, coarse_blocked;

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

  // Band 15 too fast has no neighbour to count, so it ends the search at once.
  assign finish = timer == TIMER_BITS'(WINDOW - 1) && state == COUNTING && (neighbour || (step == 4'b0001 && faster && trial == 4'b1111));
  assign candidate = !neighbour || last_nearer ? (neighbour ? result : trial) : trial;
  assign candidate_distance = !neighbour ? total_distance : last_nearer ? last_distance : total_distance;
  assign candidate_fast = !neighbour ? faster : last_nearer ? last_count > COUNT_BITS'(WINDOW) : faster;

  // COARSE STEP
  // A slow ring (count below WINDOW) needs more header current, so hr + 1. hr moves one way only.
  assign end_band = candidate == 4'b0000 || candidate == 4'b1111;
  assign coarse_needed = end_band && candidate_distance > (COUNT_BITS + 1)'(COARSE_RANGE);
  assign coarse_up = !candidate_fast;
  assign coarse_blocked = (coarse_up ? hr == 2'b11 : hr == 2'b00) || (stepped && stepped_up != coarse_up);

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
      hr <= 2'b10;
      stepped <= 1'b0;
      stepped_up <= 1'b0;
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
          hr <= 2'b10;
          stepped <= 1'b0;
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

            // COARSE STEP AND A NEW SEARCH
            if (finish && coarse_needed && !coarse_blocked) begin
              hr <= coarse_up ? hr + 1'b1 : hr - 1'b1;
              stepped <= 1'b1;
              stepped_up <= coarse_up;
              trial <= 4'b1000;
              result <= 4'b0000;
              step <= 4'b1000;
              neighbour <= 1'b0;

            // KEPT BAND
            end else if (finish) begin
              state <= IDLE;
              kept <= candidate;
              alternate <= !neighbour ? trial - 1'b1 : last_nearer ? trial : result;
              fail <= coarse_needed || candidate_distance > (COUNT_BITS + 1)'(CAPTURE_RANGE);
              done <= 1'b1;

            // BINARY SEARCH
            end else if (!neighbour && step != 4'b0001) begin
              result <= faster ? trial : result;
              trial <= (faster ? trial : result) | (step >> 1);
              step <= step >> 1;

            // NEIGHBOUR ON THE OTHER SIDE
            end else begin
              last_count <= total;
              neighbour <= 1'b1;
              trial <= faster ? trial + 1'b1 : trial - 1'b1;
              result <= trial;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  assign band = state != IDLE ? trial : use_alternate ? alternate : kept;

endmodule
