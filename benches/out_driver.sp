out_driver into the receiver tree and the tree replica at 200 MHz
.include spice/out_driver.sp
.include spice/tree_replica.sp
.include spice/bbpd.sp
.include benches/rx_tree.sp

* SUPPLIES
* The tree and the bench drivers have their own sources, so that p_200 holds the driver and the replica.
vdd vdd 0 {vdd}
vrep vrep 0 {vdd}
vtree vtree 0 {vdd}
vsource vsource 0 {vdd}

* FINE LINE OUTPUT STAGE
vclk clk_n 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
xline clk_n in vsource 0 nx_inv_2

xdut in clk_out vdd 0 out_driver
xtree clk_out leaf vtree 0 rx_tree
xrep clk_out fb vrep 0 tree_replica

* DETECTOR
* The replica output drives the detector buffer into the bbpd, clocked near the rising fb edge as in lock.
vref ref_n 0 pulse(0 {vdd} 1.58n 50p 50p 2.45n 5n)
xref ref_n fe vsource 0 nx_inv_2
xpd_buffer fe fb pd_clk pd_fb settle_ref vsource 0 pd_buffer
xpd pd_clk pd_fb late vsource 0 bbpd
cw_pd_clk pd_clk 0 5f
cw_pd_fb pd_fb 0 5f

.option method=trap
.tran 10p 12n

.meas tran t_drv trig v(in) val={vdd/2} rise=1 td=5n targ v(clk_out) val={vdd/2} rise=1 td=5n
.meas tran t_drv_fall trig v(in) val={vdd/2} fall=1 td=5n targ v(clk_out) val={vdd/2} fall=1 td=5n
.meas tran t_leaf trig v(clk_out) val={vdd/2} rise=1 td=5n targ v(leaf) val={vdd/2} rise=1 td=5n
.meas tran t_rep trig v(clk_out) val={vdd/2} rise=1 td=5n targ v(fb) val={vdd/2} rise=1 td=5n
.meas tran rep_err param='t_rep - t_leaf'
.meas tran t_leaf_fall trig v(clk_out) val={vdd/2} fall=1 td=5n targ v(leaf) val={vdd/2} fall=1 td=5n
.meas tran t_rep_fall trig v(clk_out) val={vdd/2} fall=1 td=5n targ v(fb) val={vdd/2} fall=1 td=5n
.meas tran leaf_high trig v(leaf) val={vdd/2} rise=1 td=5n targ v(leaf) val={vdd/2} fall=1 td=7.6n
.meas tran leaf_period trig v(leaf) val={vdd/2} fall=1 td=5n targ v(leaf) val={vdd/2} fall=2 td=5n
.meas tran duty_leaf param='100 * leaf_high / leaf_period'
.meas tran i_drv avg i(vdd) from=6n to=11n
.meas tran i_rep avg i(vrep) from=6n to=11n
.meas tran p_drv param='-vdd * i_drv'
.meas tran p_rep param='-vdd * i_rep'
.meas tran p_200 param='p_drv + p_rep'
.end
