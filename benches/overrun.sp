Core overrun window with both cells missing alternate triggers at 250 MHz
.include spice/rx_front.sp
.include spice/rx_buffer.sp
.include spice/code_bank.sp
.include spice/ccdc.sp
.include spice/edge_combiner.sp
.include spice/div4.sp
.include spice/overrun_window.sp
.include spice/bbpd.sp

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
xrx pad run fe fe_n clk clk_b vddc 0 rx_buffer
xpark run park vddc 0 nx_inv_1
xbank clk_div_b vddc count 0 count 0 0 0 0 q0 q1 q2 q3 q4 q5 qinv qbyp vddc 0 code_bank
xcells clk clk_b park q0 q1 q2 q3 q4 q5 done_a done_b overrun_a overrun_b vddc 0 ccdc_pair
xwindow overrun_a overrun_b clk_div_b park overrun vddc 0 overrun_window
xcomb done_a done_b clk qinv qbyp ccdu_out vddc 0 edge_combiner
xdiv clk park clk_div clk_div_b vddc 0 div4

* NEXT STAGES
* The core's own next stages hang on the outputs of the path: the select bank's first settling stage
* and its pulse taps on ccdu_out, the detector and the settle clock gate on fe, and the logic's pins.
xsettle_1 ccdu_out settle_1 vddc 0 nx_inv_2
xsettle_2 settle_1 settle_2 vddc 0 nx_inv_2
xsettle_3 settle_2 settle_3 vddc 0 nx_inv_1
xdelay_1 settle_1 delay_1 vddc 0 nx_inv_1
xdelay_2 delay_1 delay_2 vddc 0 nx_inv_1
xdelay_3 delay_2 delay_3 vddc 0 nx_inv_1
xdelay_4 delay_3 delay_4 vddc 0 nx_inv_1
xdelay_5 delay_4 delay_5 vddc 0 nx_inv_1
xdelay_6 delay_5 delay_6 vddc 0 nx_inv_1
xpulse_rise settle_1 delay_5 pulse_rise vddc 0 nx_nor2_1
xpulse_fall settle_2 delay_6 pulse_fall vddc 0 nx_nor2_1
cw_settle_1 settle_1 0 1.2f
cw_settle_2 settle_2 0 1.2f
cw_settle_3 settle_3 0 0.6f
cw_delay_1 delay_1 0 0.6f
cw_delay_2 delay_2 0 0.6f
cw_delay_3 delay_3 0 0.6f
cw_delay_4 delay_4 0 0.6f
cw_delay_5 delay_5 0 0.6f
cw_delay_6 delay_6 0 0.6f
cw_pulse_rise pulse_rise 0 0.6f
cw_pulse_fall pulse_fall 0 0.6f
xpd_buffer fe 0 fe_n pd_clk pd_fb settle_ref park vddc 0 pd_buffer   $ fb held low, park for sleep
xpd pd_clk pd_fb pd_late vddc 0 bbpd
xsettle_clk settle_ref park settle_clk vddc 0 nx_nor2_1  $ park stands for sleep
xlclk logic_clk clk_div vddl 0 sg13g2_buf_4
xlov logic_ov overrun vddl 0 sg13g2_buf_1

* WIRE ESTIMATES
cw_pd_clk pd_clk 0 5f
cw_pd_fb pd_fb 0 5f
cw_settle_ref settle_ref 0 4f
cw_clk clk 0 15.2f
cw_clk_b clk_b 0 9.2f
cw_done_a done_a 0 2.4f
cw_done_b done_b 0 6.6f
cw_overrun_a overrun_a 0 18.6f
cw_overrun_b overrun_b 0 14.6f
cw_ccdu_out ccdu_out 0 13f
cw_q0 q0 0 12f
cw_q1 q1 0 12f
cw_q2 q2 0 12f
cw_q3 q3 0 12f
cw_q4 q4 0 12f
cw_q5 q5 0 12f
cw_qinv qinv 0 10.2f
cw_qbyp qbyp 0 10.2f
cw_clk_div_b clk_div_b 0 14.4f
cw_clk_div clk_div 0 2.8f
cw_overrun overrun 0 1.6f

.option method=trap
.control
set num_threads=1
tran 1p 127n 0 20p uic
set wr_singlescale
set wr_vecnames
wrdata overrun_waves.txt v(clk_div) v(overrun) v(overrun_a) v(overrun_b)
.endc
.end
