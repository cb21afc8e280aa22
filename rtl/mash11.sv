// MASH 1-1 that sets the divide ratio from the tone in test mode.
module mash11 #(
  parameter int                   WORD_BITS = 15,
  parameter int                   MASH_BITS = 19,
  parameter logic [MASH_BITS-1:0] OFFSET    = 19661,  // odd, so the MASH never settles into a short cycle
  parameter logic [4:0]           N_CENTRE  = 5'd16
) (
  input  logic                        clock,
  input  logic                        reset,
  input  logic                        enable,  // test mode
  input  logic signed [WORD_BITS-1:0] tone,
  input  logic [3:0]                  shift,
  output logic signed [2:0]           y,
  output logic [4:0]                  divide
);

  logic signed [MASH_BITS-1:0] scaled;
  logic [MASH_BITS-1:0]        x, residue_1, residue_2, sum_1, sum_2;
  logic                        carry_1, carry_2, carry_2_last;

  // ACCUMULATORS
  assign scaled = MASH_BITS'(tone) >>> shift;
  assign x = scaled + OFFSET;
  assign {carry_1, sum_1} = {1'b0, residue_1} + {1'b0, x};
  assign {carry_2, sum_2} = {1'b0, residue_2} + {1'b0, sum_1};

  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      residue_1 <= '0;
      residue_2 <= '0;
      carry_2_last <= 1'b0;
      y <= '0;
    end else if (!enable) begin
      residue_1 <= '0;
      residue_2 <= '0;
      carry_2_last <= 1'b0;
      y <= '0;
    end else begin
      residue_1 <= sum_1;
      residue_2 <= sum_2;
      carry_2_last <= carry_2;
      y <= $signed({2'b00, carry_1}) + $signed({2'b00, carry_2}) - $signed({2'b00, carry_2_last});
    end
  end

  // DIVIDE RATIO
  assign divide = N_CENTRE + 5'($signed(y));

endmodule
