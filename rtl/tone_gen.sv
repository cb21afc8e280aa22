// Biquad tone oscillator whose b multiplier is a one-bit sigma-delta attenuator.
module tone_gen #(
  parameter int WORD_BITS     = 15,
  parameter int ERROR_BITS    = 21,
  parameter int FEEDBACK_BITS = 14,  // attenuator full scale 2^14 words
  parameter int FRACTION_BITS = 2,   // attenuator resolution below one word
  parameter int DIGITS        = 4
) (
  input  logic                        clock,
  input  logic                        reset,
  input  logic                        enable,             // test mode
  input  logic [6*DIGITS-1:0]         coefficient,        // signed digits of b
  input  logic [2:0]                  coefficient_shift,  // a = 2^-shift
  input  logic signed [WORD_BITS-1:0] amplitude,
  output logic signed [WORD_BITS-1:0] tone,
  output logic                        attenuator_bit
);

  localparam int COEFFICIENT_BITS = 19;
  localparam int PRODUCT_BITS = ERROR_BITS + COEFFICIENT_BITS;
  localparam logic signed [ERROR_BITS-1:0] FULL_SCALE = 1 <<< (FEEDBACK_BITS + FRACTION_BITS);

  logic signed [WORD_BITS-1:0]    x_a, x_b, x_a_next, x_b_next, step, word;
  logic signed [WORD_BITS:0]      x_b_rounded;
  logic signed [ERROR_BITS-1:0]   error_1, error_2, error_next, start_error, fine, v;
  logic signed [COEFFICIENT_BITS-1:0] b;
  logic signed [PRODUCT_BITS-1:0] error_wide, product;
  logic                           bit_next;

  // COEFFICIENT DIGITS
  // b and b*e[n-1] are both built from the same digits, so the attenuator zeros sit exactly on the tone.
  assign error_wide = PRODUCT_BITS'(error_1);

  always_comb begin
    b = '0;
    product = '0;
    for (int i = 0; i < DIGITS; i++) begin
      if (coefficient[6*i+5]) begin
        if (coefficient[6*i+4]) begin
          b = b - (COEFFICIENT_BITS'(1) <<< coefficient[6*i +: 4]);
          product = product - (error_wide <<< coefficient[6*i +: 4]);
        end else begin
          b = b + (COEFFICIENT_BITS'(1) <<< coefficient[6*i +: 4]);
          product = product + (error_wide <<< coefficient[6*i +: 4]);
        end
      end
    end
  end

  // INTEGRATORS
  always_comb begin
    step = attenuator_bit ? WORD_BITS'(b) : WORD_BITS'(-b);
    x_b_next = x_b + step;
    // Round rather than truncate, because the lossless loop integrates the truncation bias into a slow wander.
    x_b_rounded = x_b_next + ((WORD_BITS + 1)'(1) <<< coefficient_shift >>> 1);
    x_a_next = x_a - WORD_BITS'(x_b_rounded >>> coefficient_shift);
  end

  // ATTENUATOR
  // Adding a*b*e[n-1] to the word removes the attenuator error that the integrators carry.
  always_comb begin
    fine = (ERROR_BITS'(x_a_next) <<< FRACTION_BITS) + ERROR_BITS'(product >>> (FEEDBACK_BITS + int'(coefficient_shift)));
    word = WORD_BITS'(fine >>> FRACTION_BITS);
    v = fine - 2 * error_1 + error_2;
    bit_next = v >= 0;
    error_next = (bit_next ? FULL_SCALE : -FULL_SCALE) - v;
    start_error = FULL_SCALE - (ERROR_BITS'(amplitude) <<< FRACTION_BITS);
  end

  // STATE
  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      x_a <= '0;
      x_b <= '0;
      error_1 <= FULL_SCALE;
      error_2 <= '0;
      attenuator_bit <= 1'b1;
      tone <= '0;
    end else if (!enable) begin
      // Start as if the attenuator had just quantised the amplitude, so the tone begins at its peak.
      x_a <= amplitude;
      x_b <= '0;
      error_1 <= start_error;
      error_2 <= '0;
      attenuator_bit <= 1'b1;
      tone <= amplitude;
    end else begin
      x_a <= x_a_next;
      x_b <= x_b_next;
      error_1 <= error_next;
      error_2 <= error_1;
      attenuator_bit <= bit_next;
      tone <= word;
    end
  end

endmodule
