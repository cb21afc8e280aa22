// Two-flop synchroniser for a level that crosses into the clock's domain.
module synchroniser #(
  parameter int         WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             clock,
  input  logic             reset,
  input  logic [WIDTH-1:0] in,
  output logic [WIDTH-1:0] out
);

  logic [WIDTH-1:0] meta;

  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      meta <= RESET_VALUE;
      out <= RESET_VALUE;
    end else begin
      meta <= in;
      out <= meta;
    end
  end

endmodule
