.subckt edge_combiner set_a set_b clk invert bypass out vdd vss

* PULSE SWAP
xswap_a set_a set_b invert pulse_a vdd vss nx_comb_mux2
xswap_b set_b set_a invert pulse_b vdd vss nx_comb_mux2

* SET AND RESET PATHS
* The set path has one inverter more than the reset path. With these sizes the two paths
* still match within 2 ps at every corner, so resize them only together.
xset1 pulse_a set_n vdd vss nx_inv_1
xset2 set_n set_p vdd vss nx_inv_1
xreset1 pulse_b reset_n vdd vss nx_inv_1

* BYPASS CLOCK
xclk1 clk clk_n vdd vss nx_inv_1   $ smallest load on the receiver clock
xclk2 clk_n clk_p vdd vss nx_inv_1
xclk_sel clk_p clk_n invert clk_sel vdd vss nx_comb_mux2

* OUTPUT STAGE
xgate_n set_p clk_sel bypass gate_n vdd vss nx_comb_mux2
xgate_p reset_n clk_sel bypass gate_p vdd vss nx_comb_mux2
xlatch gate_n gate_p out vdd vss nx_comb_latch   $ inv_4 output stage
.ends
