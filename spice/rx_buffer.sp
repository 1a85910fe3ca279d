.subckt rx_buffer pad run fe clk clk_b vdd vss
xfront pad fe vdd vss rx_front

* STANDBY GATE
* The latch follows run only while fe is low, so the gate never cuts a clk pulse.
xhold run fe enable vdd vss nx_rx_latch
xgate fe enable gate_n vdd vss nx_nand2_1

* DISTRIBUTION
xclk gate_n clk vdd vss nx_rx_driver      $ one slow stage matches the two fast stages of clk_b
xbar1 gate_n bar vdd vss nx_inv_1
xbar2 bar clk_b vdd vss nx_inv_1
.ends
