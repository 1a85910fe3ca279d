.subckt rx_buffer pad run fe fe_n clk clk_b vdd vss
xfront pad fe vdd vss rx_front
cw_fe fe vss 5f                        $ to this stage and the detector buffer, as a lane's wire to its receiver

* STANDBY GATE
* fe drives only the detector buffer's input stage, an nx_inv_2 like a lane's data receiver, and this stage
* takes fe_n from it (spice/pd_buffer.sp). The latch follows run only while ref is low, so the gate never
* cuts a clk pulse.
xref fe_n ref vdd vss nx_inv_1         $ latch clock and NAND, 3.6 um
xhold run ref enable vdd vss nx_rx_latch
xgate ref enable gate_n vdd vss nx_nand2_1

* DISTRIBUTION
xclk gate_n clk vdd vss nx_rx_driver      $ one slow stage matches the two fast stages of clk_b
xbar1 gate_n bar vdd vss nx_inv_1
xbar2 bar clk_b vdd vss nx_inv_1
.ends
