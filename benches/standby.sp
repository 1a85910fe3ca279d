Narix core parked with the forwarded clock running
.include spice/rx_front.sp
.include spice/rx_buffer.sp
.include spice/code_bank.sp
.include spice/ccdc.sp
.include spice/edge_combiner.sp
.include spice/coarse_line.sp
.include spice/fine_line.sp
.include spice/out_driver.sp
.include spice/tree_replica.sp
.include spice/bbpd.sp
.include spice/div4.sp
.include spice/narix_core.sp
.include benches/loop/tree_root.sp

* FORWARDED CLOCK
vclk src 0 pulse(0 {vdd} 0.5n 100p 100p 2.4n 5n)
rsrc src pad 50
cpad pad 0 200f

* SUPPLIES
vcore vddc 0 {vdd}
vlane vddl 0 {vdd}

* CODES HELD BY THE LOGIC
* Codes near a lock at 200 MHz: count 2, coarse 10, fine 16. run is low throughout.
vrun run 0 0
vc0 count0 0 0
vc1 count1 0 {vdd}
vc2 count2 0 0
vc3 count3 0 0
vc4 count4 0 0
vc5 count5 0 0
vinv invert 0 0
vbyp bypass 0 0
vcs_on cs_on 0 {vdd}
vfs_on fs_on 0 {vdd}

xcore pad clk_out pd_late clk_div overrun run
+ count0 count1 count2 count3 count4 count5 invert bypass
+ cs_on cs_on cs_on cs_on cs_on cs_on cs_on cs_on cs_on cs_on 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ fs_on fs_on fs_on fs_on fs_on fs_on fs_on fs_on fs_on fs_on fs_on fs_on fs_on fs_on fs_on fs_on
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vddc 0 narix_core

* LOADS
xtree clk_out vddl 0 rx_tree_root
xlclk logic_clk clk_div vddl 0 sg13g2_buf_4
xlpd logic_pd pd_late vddl 0 sg13g2_buf_1
xlov logic_ov overrun vddl 0 sg13g2_buf_1

.option method=trap
.tran 1p 40n 0 20p uic
.meas tran i_park avg i(vcore) from=20n to=40n
.meas tran power_uw param='-i_park*vdd*1e6'
.meas tran clk_out_swing pp v(clk_out) from=20n to=40n
.meas tran clk_div_swing pp v(clk_div) from=20n to=40n
.end
