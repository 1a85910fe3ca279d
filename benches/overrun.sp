Core overrun window with both cells missing alternate triggers at 250 MHz
.include spice/rx_front.sp
.include spice/rx_buffer.sp
.include spice/code_bank.sp
.include spice/ccdc.sp
.include spice/edge_combiner.sp
.include spice/div4.sp
.include spice/overrun_window.sp

* FORWARDED CLOCK
vclk src 0 pulse(0 {vdd} 0.5n 100p 100p 1.9n 4n)
rsrc src pad 50
cpad pad 0 200f

* SUPPLIES
vcore vddc 0 {vdd}
vlogic vddl 0 {vdd}

* LOGIC OUTPUTS
* run rises at 2 ns. count goes from 1 to 11 after the clk_div edge near 29 ns and back to 1
* after the one near 61 ns, and the bank takes each at the next strobe. Count 11 puts the cell
* delay near 6.5 ns at typical, between one and two periods, so each cell is busy at every
* other trigger. At the fast corner it still passes one period, and at the slow corner the
* cells miss two triggers in three.
vrun_src run_src 0 pwl(0 0 2n 0 2.1n {vdd})
xrun run run_src vddl 0 sg13g2_buf_1
vcount_src count_src 0 pwl(0 0 29.5n 0 29.6n {vdd} 61.5n {vdd} 61.6n 0)
xcount count count_src vddl 0 sg13g2_buf_1

* CORE PATH UNDER TEST
xrx pad run fe clk clk_b vddc 0 rx_buffer
xpark run park vddc 0 nx_inv_1
xbank clk_div_b vddc count 0 count 0 0 0 0 q0 q1 q2 q3 q4 q5 qinv qbyp vddc 0 code_bank
xcells clk clk_b park q0 q1 q2 q3 q4 q5 done_a done_b overrun_a overrun_b vddc 0 ccdc_pair
xwindow overrun_a overrun_b clk_div_b park overrun vddc 0 overrun_window
xcomb done_a done_b clk qinv qbyp ccdu_out vddc 0 edge_combiner
xdiv clk park clk_div clk_div_b vddc 0 div4

* NEXT STAGES
* The coarse line input and the detector clock are replaced by gates of their input size.
xcoarse_in ccdu_out coarse_in vddc 0 nx_inv_2
cw_ccdu ccdu_out 0 10f
xpd_clk fe pd_clk vddc 0 nx_inv_2
cw_fe fe 0 5f
xlclk logic_clk clk_div vddl 0 sg13g2_buf_4
cw_div clk_div 0 20f
xlov logic_ov overrun vddl 0 sg13g2_buf_1
cw_ov overrun 0 10f

.option method=trap
.control
set num_threads=1
tran 1p 127n 0 20p uic
set wr_singlescale
set wr_vecnames
wrdata overrun_waves.txt v(clk_div) v(overrun) v(overrun_a) v(overrun_b)
.endc
.end
