// Glitch-free clock gate, the kit's latch clock-gate cell in synthesis.
module narix_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 latch (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  // The enable passes while the clock is low, so it can change only between pulses.
  logic enable_held;

  always_latch
    if (!clk)
      enable_held = enable;

  assign gated_clk = clk && enable_held;
`endif

endmodule
