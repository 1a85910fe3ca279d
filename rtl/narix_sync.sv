// Two-flop synchroniser for independent single-bit levels.
module narix_sync #(
  parameter int              WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] in,
  output logic [WIDTH-1:0] out
);

  logic [WIDTH-1:0] stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage <= RESET;
      out   <= RESET;
    end else begin
      stage <= in;
      out   <= stage;
    end

endmodule
