.subckt div4 clk rst clk_div clk_div_b vdd vss

* RESET RELEASE
* Reset is asserted at once and released on the next rising clk edge, so the counter
* never leaves reset close to a clock edge.
xrstn rst rstn vdd vss nx_inv_1
xdone vdd clk rst rstn done done_n vdd vss nx_tspc_dffr
xrc done rc vdd vss nx_inv_1

* TWISTED RING
xbit1 q2_n clk rc done q1 q1_n vdd vss nx_tspc_dffr
xbit2 q1 clk rc done q2 q2_n vdd vss nx_tspc_dffr

* OUTPUT BUFFERS
xbuf1 q2 q2_b vdd vss nx_inv_2   $ fanout 4 from the flop's inv_1 output
xbuf2 q2_b clk_div vdd vss nx_inv_4   $ one sg13g2_buf_4 input and 20 fF of wire
xbuf3 q2_b q2_c vdd vss nx_inv_2
xbuf4 q2_c clk_div_b vdd vss nx_inv_4   $ eight bank flop clocks, about 30 fF
.ends
