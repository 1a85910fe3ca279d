.subckt pd_buffer fe fb pd_clk pd_fb settle vdd vss
* REFERENCE SIDE
* fe also drives the receiver's standby stage, an nx_inv_1 like xfe_in. The two together have the gate of
* one nx_inv_2, the load of a lane's data receiver, so fe keeps the timing of the lanes' data_fe.
xfe_in fe fe_n vdd vss nx_inv_1              $ half of a lane's receiver input
xfe_pd fe_n pd_clk vdd vss nx_inv_2          $ sampler clock, 6 um, as the bbpd bench's driver
xfe_settle fe_n settle vdd vss nx_inv_1      $ one settle NOR input

* fb rises about twice as slowly as fe (76 against 33 ps, 20 to 80%, typical), and an equal stage takes
* about 25 ps longer on the slower edge. This NOR input on fe_n takes back most of that at every corner.
xfe_trim fe_n vss fe_trim vdd vss nx_nor2_1  $ edge-rate trim, 20 ps typical

* FEEDBACK SIDE
* A copy of the reference side without the trim, down to the settle NOR and the standby stage.
cw_fb fb vss 5f                              $ as cw_fe in rx_buffer
xfb_standby fb fb_standby vdd vss nx_inv_1   $ as xref_n in rx_buffer
xfb_in fb fb_n vdd vss nx_inv_1             $ as xfe_in
xfb_pd fb_n pd_fb vdd vss nx_inv_2          $ as xfe_pd, into the sampler's d dummies
xfb_settle fb_n fb_settle vdd vss nx_inv_1  $ as xfe_settle
xfb_nor fb_settle vss fb_nor vdd vss nx_nor2_1   $ the settle NOR's input
.ends
