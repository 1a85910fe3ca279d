// Last 2:1 selection before the clk_div flops, between the next states for either PD decision.
module narix_decision #(
  parameter int WIDTH = 1
) (
  input  logic             late,
  input  logic [WIDTH-1:0] if_early,
  input  logic [WIDTH-1:0] if_late,
  output logic [WIDTH-1:0] chosen
);

`ifdef SYNTHESIS
  // Kit cells keep synthesis from folding late back into the cones of the candidates.
  for (genvar i = 0; i < WIDTH; i++) begin : select
    sg13g2_mux2_1 mux (.A0(if_early[i]), .A1(if_late[i]), .S(late), .X(chosen[i]));
  end
`else
  assign chosen = late ? if_late : if_early;
`endif

endmodule
