Narix core parked from power-up with the forwarded clock running, then woken and parked four times
.include spice/rx_front.sp
.include spice/rx_buffer.sp
.include spice/code_bank.sp
.include spice/ccdc.sp
.include spice/edge_combiner.sp
.include spice/coarse_line.sp
.include spice/fine_line.sp
.include spice/select_bank.sp
.include spice/out_driver.sp
.include spice/tree_replica.sp
.include spice/bbpd.sp
.include spice/div4.sp
.include spice/overrun_window.sp
.include spice/narix_core.sp
.include benches/loop/tree_root.sp

* FORWARDED CLOCK
* Rising edges at the bump at 0.5 ns + k * 5 ns.
vclk src 0 pulse(0 {vdd} 0.5n 100p 100p 2.4n 5n)
rsrc src pad 50
cpad pad 0 200f

* SUPPLIES
vcore vddc 0 {vdd}
vlane vddl 0 {vdd}

* RUN FROM THE LOGIC
* Parked until 41 ns, then four wakes and parks. The wakes come at 1/8, 3/8, 5/8 and 7/8 of the
* bump clock period. clk_div first rises 0.6 ns after the third bump edge that the open gate
* passes, and the parks follow that edge by 0.5, 3.25, 6.25 and 9 ns (0.22, 0.77, 0.37 and 0.92
* of the period). The first is where the controller itself clears run, and the others fall
* later in the high phase of clk_div.
vrun_src run_src 0 pwl(0 0
+ 41.125n 0 41.175n {vdd} 56.6n {vdd} 56.65n 0
+ 72.375n 0 72.425n {vdd} 89.35n {vdd} 89.4n 0
+ 108.625n 0 108.675n {vdd} 127.35n {vdd} 127.4n 0
+ 149.875n 0 149.925n {vdd} 170.1n {vdd} 170.15n 0)
xrun run run_src vddl 0 sg13g2_buf_1

* CODES HELD BY THE LOGIC
* Codes near a lock at 200 MHz: count 2, coarse 10, fine 16.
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
+ count0 count1 count2 count3 count4 count5 invert bypass sel_ready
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

* SELECT WORD READY
* A kit flop toggles ready at every clk_div edge, as the logic does, so the bank loads the word once
* a clk_div period.
xready sel_ready logic_clk ready_next vddl vddl 0 sg13g2_dfrbpq_1
xready_next ready_next sel_ready vddl 0 sg13g2_inv_1

.option method=trap
.control
set num_threads=1
tran 1p 185n 0 20p uic

* PARKED FROM POWER-UP
meas tran i_park avg i(vcore) from=20n to=40n
let power_cold_uw = -i_park * v(vddc)[0] * 1e6
print power_cold_uw
meas tran clk_out_swing pp v(clk_out) from=20n to=40n
meas tran clk_div_swing pp v(clk_div) from=20n to=40n

* PARK AND WAKE EDGES
set wr_singlescale
set wr_vecnames
wrdata standby_waves.txt v(xcore.fe) v(clk_div) v(xcore.clk) v(xcore.clk_b) v(xcore.xcells.xcella.ck) v(xcore.xcells.xcellb.ck)
.endc
.end
