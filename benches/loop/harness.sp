* Narix loop harness: forwarded clock, pad, receiver tree, data receiver copy
.param fref=200e6 tstart=0.5n
.include spice/rx_front.sp
.include spice/rx_buffer.sp
.include spice/code_bank.sp
.include spice/edge_combiner.sp
.include spice/coarse_line.sp
.include spice/select_bank.sp
.include spice/out_driver.sp
.include spice/tree_replica.sp
.include spice/bbpd.sp
.include spice/div4.sp
.include spice/overrun_window.sp
.include spice/narix_core.sp
.include benches/loop/tree_root.sp

* FORWARDED CLOCK
* The transmitter drives the bump through 50 ohm with 100 ps edges, and the pad and ESD diodes add 200 fF.
vclk src 0 pulse(0 {vdd} {tstart} 100p 100p {0.5/fref-100p} {1/fref})
rsrc src pad 50
cpad pad 0 200f

* SUPPLIES
vcore vddc 0 {vdd}
vlane vddl 0 {vdd}

* CORE
* The nets between the core and the logic carry the prefix ctl_, so a run can make them global.
xcore pad clk_out ctl_pd_late ctl_clk_div ctl_overrun ctl_run
+ ctl_count0 ctl_count1 ctl_count2 ctl_count3 ctl_count4 ctl_count5 ctl_invert ctl_bypass ctl_sel_ready
+ ctl_cs0 ctl_cs1 ctl_cs2 ctl_cs3 ctl_cs4 ctl_cs5 ctl_cs6 ctl_cs7 ctl_cs8 ctl_cs9 ctl_cs10 ctl_cs11 ctl_cs12 ctl_cs13 ctl_cs14 ctl_cs15
+ ctl_cs16 ctl_cs17 ctl_cs18 ctl_cs19 ctl_cs20 ctl_cs21 ctl_cs22 ctl_cs23 ctl_cs24 ctl_cs25 ctl_cs26 ctl_cs27 ctl_cs28 ctl_cs29 ctl_cs30 ctl_cs31
+ ctl_fs0 ctl_fs1 ctl_fs2 ctl_fs3 ctl_fs4 ctl_fs5 ctl_fs6 ctl_fs7 ctl_fs8 ctl_fs9 ctl_fs10 ctl_fs11 ctl_fs12 ctl_fs13 ctl_fs14 ctl_fs15
+ ctl_fs16 ctl_fs17 ctl_fs18 ctl_fs19 ctl_fs20 ctl_fs21 ctl_fs22 ctl_fs23 ctl_fs24 ctl_fs25 ctl_fs26 ctl_fs27 ctl_fs28 ctl_fs29 ctl_fs30
+ vddc 0 narix_core

* RECEIVER TREE AND DATA RECEIVER
* The lanes sample at leaf, one root-to-leaf path of the tree.
* The data receiver is the front end of one lane, so its output is the data's reference point. It drives a
* lane's sampling input and 5 fF of wire, which is lighter than fe's load (doc/notes/loop-input-path.md).
xtree clk_out leaf vddl 0 rx_tree_leaf
xdata pad data_fe vddl 0 rx_front
xdataload data_fe data_load vddl 0 nx_inv_2
cw_data data_fe 0 5f

* LOGIC INPUT PINS
xlclk logic_clk ctl_clk_div vddl 0 sg13g2_buf_4
xlpd logic_pd ctl_pd_late vddl 0 sg13g2_buf_1
xlov logic_ov ctl_overrun vddl 0 sg13g2_buf_1
