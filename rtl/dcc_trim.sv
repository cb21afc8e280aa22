// Duty-cycle trim: two successive approximations, comparator direct and swapped, averaged.
module dcc_trim #(
  parameter int SETTLE_PERIODS = 4  // comparator periods from a code change to the decision taken
) (
  input  logic              clock,
  input  logic              reset,
  input  logic              start,
  input  logic              abort,     // back to the last applied code
  input  logic              cmp,       // duty above 50 %, asynchronous
  output logic [3:0]        code_up,
  output logic [3:0]        code_dn,
  output logic              cmpclk,
  output logic              swap,
  output logic              done,
  output logic              fail,
  output logic signed [4:0] direct,
  output logic signed [4:0] swapped,
  output logic signed [4:0] applied
);

  localparam int PERIOD_BITS = $clog2(SETTLE_PERIODS + 2);

  typedef enum logic [1:0] {IDLE, ALIGN, STEP} state_t;

  state_t                 state;
  logic [2:0]             phase;
  logic [PERIOD_BITS-1:0] periods;
  logic [4:0]             kept, step, trial, result;
  logic                   active, decision, decide, one_sided;
  logic signed [4:0]      found, mean;

  function automatic logic signed [4:0] signed_code(input logic [4:0] offset_code);
    // offset binary to two's complement, -16 clamped to -15
    return offset_code == 5'd0 ? -5'sd15 : $signed({!offset_code[4], offset_code[3:0]});
  endfunction

  // t > 0 switches code_up legs on, t < 0 code_dn legs, never both
  function automatic logic [7:0] legs(input logic signed [4:0] t);
    if (t > 0) return {t[3:0], 4'd0};
    if (t < 0) return {4'd0, 4'(-t)};
    return 8'd0;
  endfunction

  // COMPARATOR CLOCK
  // Codes and swap change on phase 6, while cmpclk is low and one cycle before it rises.
  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      phase <= '0;
      cmpclk <= 1'b0;
    end else begin
      phase <= phase + 1'b1;
      cmpclk <= active && (phase == 3'd7 || phase < 3'd3);
    end
  end

  synchroniser cmp_synchroniser (.clock, .reset, .in(cmp), .out(decision));

  // SUCCESSIVE APPROXIMATION
  // cmp high means the duty is too high at the trial, so the trial bit is dropped.
  assign decide = state == STEP && phase == 3'd6 && periods == PERIOD_BITS'(SETTLE_PERIODS);
  assign result = decision ? kept : trial;
  assign one_sided = result == 5'd31 || result == 5'd0;
  assign found = signed_code(result);

  // Each search ends on the code below its crossing, so the mean is rounded up.
  assign mean = 5'((6'(direct) + 6'(found) + 6'sd1) >>> 1);

  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      state <= IDLE;
      active <= 1'b0;
      periods <= '0;
      kept <= '0;
      step <= '0;
      trial <= 5'b10000;
      {code_up, code_dn} <= 8'd0;
      swap <= 1'b0;
      direct <= '0;
      swapped <= '0;
      applied <= '0;
      done <= 1'b0;
      fail <= 1'b0;
    end else if (abort) begin
      state <= IDLE;
      active <= 1'b0;
      swap <= 1'b0;
      {code_up, code_dn} <= legs(applied);
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE: if (start) begin
          state <= ALIGN;
          active <= 1'b1;
          fail <= 1'b0;
        end

        ALIGN: if (phase == 3'd6) begin
          state <= STEP;
          periods <= '0;
          kept <= '0;
          step <= 5'b10000;
          trial <= 5'b10000;
          {code_up, code_dn} <= 8'd0;
          swap <= 1'b0;
        end

        STEP: if (phase == 3'd6) begin
          periods <= periods + 1'b1;
          if (decide) begin
            periods <= '0;
            if (step != 5'b00001) begin
              kept <= result;
              step <= step >> 1;
              trial <= result | (step >> 1);
              {code_up, code_dn} <= legs(signed_code(result | (step >> 1)));
            end else if (!swap) begin
              direct <= found;
              fail <= one_sided;
              swap <= 1'b1;
              kept <= '0;
              step <= 5'b10000;
              trial <= 5'b10000;
              {code_up, code_dn} <= 8'd0;
            end else begin
              state <= IDLE;
              active <= 1'b0;
              swapped <= found;
              applied <= mean;
              {code_up, code_dn} <= legs(mean);
              swap <= 1'b0;
              fail <= fail || one_sided;
              done <= 1'b1;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
