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

* COARSE CELL 0
* The driver's source in the core is the return NAND of coarse cell 0, which turns the edge at code 0.
vclk clk_n 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
xline clk_n line vsource 0 nx_inv_2
xcell0 line 0 vsource forward1 in vsource 0 nx_coarse_cell
xcell1 forward1 0 vsource forward2 return1 vsource 0 nx_coarse_cell
cw_forward1 forward1 0 3f
cw_coarse_out in 0 0.8f   $ 4 um, as in narix_core

xdut in clk_out vdd 0 out_driver
cw_clk_out clk_out 0 5.4f   $ 27 um inside the core
xtree clk_out leaf vtree 0 rx_tree
xrep clk_out fb vrep 0 tree_replica

* DETECTOR
* The replica output drives the detector buffer into the bbpd, clocked near the rising fb edge as in lock.
vref ref_n 0 pulse(0 {vdd} 1.58n 50p 50p 2.45n 5n)
xref ref_n fe vsource 0 nx_inv_2
xpd_buffer fe fb fe_n pd_clk pd_fb settle_ref 0 vsource 0 pd_buffer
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
.meas tran rep_err_ps param='rep_err * 1e12'
.meas tran rise_fb trig v(fb) val={0.2*vdd} rise=1 td=5n targ v(fb) val={0.8*vdd} rise=1 td=5n
.meas tran rise_leaf trig v(leaf) val={0.2*vdd} rise=1 td=5n targ v(leaf) val={0.8*vdd} rise=1 td=5n
.meas tran rise_fe trig v(fe) val={0.2*vdd} rise=1 td=5n targ v(fe) val={0.8*vdd} rise=1 td=5n
.meas tran t_leaf_fall trig v(clk_out) val={vdd/2} fall=1 td=5n targ v(leaf) val={vdd/2} fall=1 td=5n
.meas tran t_rep_fall trig v(clk_out) val={vdd/2} fall=1 td=5n targ v(fb) val={vdd/2} fall=1 td=5n
.meas tran rep_err_fall param='t_rep_fall - t_leaf_fall'
.meas tran leaf_high trig v(leaf) val={vdd/2} rise=1 td=5n targ v(leaf) val={vdd/2} fall=1 td=7.6n
.meas tran leaf_period trig v(leaf) val={vdd/2} fall=1 td=5n targ v(leaf) val={vdd/2} fall=2 td=5n
.meas tran duty_leaf param='100 * leaf_high / leaf_period'
.meas tran i_drv avg i(vdd) from=6n to=11n
.meas tran i_rep avg i(vrep) from=6n to=11n
.meas tran p_drv param='-vdd * i_drv'
.meas tran p_rep param='-vdd * i_rep'
.meas tran p_200 param='p_drv + p_rep'
.end
