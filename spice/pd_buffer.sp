.subckt pd_buffer fe fb fe_n pd_clk pd_fb settle sleep vdd vss
* Two equal halves. fe and fb arrive with the same edge rate (the replica's last stage is sized for it), so
* no trim is needed. Each first stage takes the whole input area of a lane's data receiver, an nx_inv_2, so fe
* keeps the timing of the lanes' data_fe; the receiver's standby stage hangs on fe_n, not on fe.
*
* In standby sleep stops the sampler's inputs and the settle stage. It rises just after a falling fe edge,
* so it holds pd_clk and settle low where they already are. The sampler must rest with its clock low: with
* clock and d both high its y node floats to mid-rail and draws about 7 uW. The gated stages present the
* inputs of the inverters they replace, so fe_n, and with it clk, keeps its timing.

* REFERENCE SIDE
xfe_in fe fe_n vdd vss nx_inv_2              $ a lane receiver's input, 6 um; its area sets the mismatch
cw_fe_n fe_n vss 2f                          $ 10 um to the receiver's standby stage and the settle gate
xfe_pd fe_n sleep pd_clk vdd vss nx_gated_inv_4   $ sampler clock, inv_4 inputs: twice the first stage for its mismatch
xfe_settle fe_n sleep settle vdd vss nx_gated_inv_1   $ one settle NOR input

* FEEDBACK SIDE
* The same circuit, down to the standby stage's input and the settle NOR on fb_n.
cw_fb fb vss 5f                              $ as cw_fe in rx_buffer
xfb_in fb fb_n vdd vss nx_inv_2              $ as xfe_in
cw_fb_n fb_n vss 2f                          $ as cw_fe_n
xfb_pd fb_n sleep pd_fb vdd vss nx_gated_inv_4    $ as xfe_pd, into the sampler's d dummies
xfb_settle fb_n sleep fb_settle vdd vss nx_gated_inv_1   $ as xfe_settle
xfb_nor fb_settle vss fb_nor vdd vss nx_nor2_1   $ the settle NOR's input
xfb_standby fb_n fb_ref vdd vss nx_inv_1     $ as the receiver's standby stage on fe_n
xfb_latch vss fb_ref fb_enable vdd vss nx_rx_latch   $ as the receiver's latch clock
xfb_gate fb_ref vss fb_gate vdd vss nx_nand2_1        $ as the receiver's gate NAND
.ends
