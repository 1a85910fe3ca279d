pd_buffer between the front end and the replica at 200 MHz
.include spice/rx_front.sp
.include spice/rx_buffer.sp
.include spice/out_driver.sp
.include spice/tree_replica.sp
.include spice/bbpd.sp
.include benches/loop/tree_root.sp

* SUPPLIES
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* FORWARDED CLOCK AT THE BUMP
* The core's front end and one lane's data receiver share the pad, as in the loop harness.
vclk source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rsource source pad 50
cpad pad 0 200f

* RECEIVER AND SETTLE GATE
xrx pad vdd fe fe_n clk clk_b vdd 0 rx_buffer
xsettle settle 0 settle_clk vload 0 nx_nor2_1
cw_settle settle 0 4f
xtrig_a clk trig_a vload 0 nx_inv_2
xdiv clk div_clk vload 0 nx_inv_1
xbyp clk byp vload 0 nx_inv_1
cw_clk clk 0 10f
xtrig_b clk_b trig_b vload 0 nx_inv_2
cw_clk_b clk_b 0 3f

* DATA RECEIVER
xdata pad data_fe vload 0 rx_front
xdata_load data_fe data_load vload 0 nx_inv_2
cw_data data_fe 0 5f

* OUTPUT, REPLICA AND TREE
* fb rises near fe, as in lock.
vline line_n 0 pulse({vdd} 0 0.6n 50p 50p 2.45n 5n)
xline line_n line vload 0 nx_inv_2
xdrv line clk_out vload 0 out_driver
cw_clk_out clk_out 0 5.4f
xrep clk_out fb vload 0 tree_replica
xtree clk_out leaf vload 0 rx_tree_leaf

* DEVICE UNDER TEST AND DETECTOR
xdut fe fb fe_n pd_clk pd_fb settle 0 vdd 0 pd_buffer
xpd pd_clk pd_fb late vload 0 bbpd
cw_pd_clk pd_clk 0 5f
cw_pd_fb pd_fb 0 5f

.option method=trap
.tran 2p 17n 0 5p

* Rising edges of the third period, after the start from zero volts.
.meas tran t_fe_data trig v(data_fe) val={vdd/2} rise=3 targ v(fe) val={vdd/2} rise=3
.meas tran t_fe_data_fall trig v(data_fe) val={vdd/2} fall=3 targ v(fe) val={vdd/2} fall=3
.meas tran t_clk_side trig v(fe) val={vdd/2} rise=3 targ v(pd_clk) val={vdd/2} rise=3
.meas tran t_fb_side trig v(fb) val={vdd/2} rise=3 targ v(pd_fb) val={vdd/2} rise=3
.meas tran added_mismatch param='t_fb_side - t_clk_side'
.meas tran added_mismatch_ps param='added_mismatch * 1e12'
.meas tran t_leaf_fb trig v(fb) val={vdd/2} rise=3 targ v(leaf) val={vdd/2} rise=3
.meas tran t_fe_clk trig v(fe) val={vdd/2} rise=3 targ v(clk) val={vdd/2} rise=3
.meas tran rise_fe trig v(fe) val={0.2*vdd} rise=3 targ v(fe) val={0.8*vdd} rise=3
.meas tran rise_fb trig v(fb) val={0.2*vdd} rise=3 targ v(fb) val={0.8*vdd} rise=3
.meas tran rise_pd_clk trig v(pd_clk) val={0.2*vdd} rise=3 targ v(pd_clk) val={0.8*vdd} rise=3
.meas tran rise_pd_fb trig v(pd_fb) val={0.2*vdd} rise=3 targ v(pd_fb) val={0.8*vdd} rise=3
.end
