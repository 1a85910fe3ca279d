.subckt div4 clk rst clk_div clk_div_b vdd vss

* CLOCK BUFFER
* The flops clock on a buffered copy of clk. Their clock pin load depends on the ring state,
* and on clk itself it moved the rising edge that starts ccdc A in a four-cycle pattern.
xck1 clk ck_n vdd vss nx_inv_1   $ one fixed load on clk, as in the rx_buffer testbench
xck2 ck_n ck vdd vss nx_inv_2   $ three flop clocks, about 12 fF

* RESET RELEASE
* Reset is asserted at once and released on the next rising clk edge, so the counter
* never leaves reset close to a clock edge.
xrstn rst rstn vdd vss nx_inv_1
xdone vdd ck rst rstn done done_n vdd vss nx_tspc_dffr
xrc done rc vdd vss nx_inv_1

* TWISTED RING
xbit1 q2_n ck rc done q1 q1_n vdd vss nx_tspc_dffr
xbit2 q1 ck rc done q2 q2_n vdd vss nx_tspc_dffr

* OUTPUT BUFFERS
xbuf1 q2 q2_b vdd vss nx_inv_2   $ fanout 4 from the flop's inv_1 output
xbuf2 q2_b clk_div vdd vss nx_inv_4   $ one sg13g2_buf_4 input and 20 fF of wire
xbuf3 q2_b q2_c vdd vss nx_inv_2
* The bank's TSPC flops lose a rising bit on a slow strobe edge at fast, where their keeper wins
* against the write, so clk_div_b gets an inv_8 to keep its edge near 60 ps.
xbuf4 q2_c clk_div_b vdd vss nx_inv_8   $ eight bank flop clocks, the overrun window and 14 fF of wire
.ends
