* Narix code-step harness: receiver, cells, combiner, select bank, lines and driver
* The including deck sets fref, count, invert_level, bypass_level and tstart.
.param period={1/fref}
.include spice/rx_front.sp
.include spice/rx_buffer.sp
.include spice/bbpd.sp
.include spice/code_bank.sp
.include spice/ccdc.sp
.include spice/edge_combiner.sp
.include spice/select_bank.sp
.include spice/coarse_line.sp
.include spice/out_driver.sp
.include spice/tree_replica.sp
.include benches/loop/tree_root.sp

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* FORWARDED CLOCK
vclk src 0 pulse(0 {vdd} {tstart} 100p 100p {0.5*period-100p} {period})
rsrc src pad 50
cpad pad 0 200f

* RUN AND BANK STROBE
* The bank takes count, invert and bypass at 0.4 ns and run rises at 0.8 ns, so the cells start
* from reset with their code held.
vrun run_src 0 pwl(0 {vdd} 0.8n {vdd} 0.85n 0)
xrun run_src run vbench 0 nx_inv_1
* The strobe has div4's own clk_div_b driver: from an inv_4 the bank's TSPC flops kept no bit at fast
* (doc/notes/code-step-bank-strobe.md).
vstrobe strobe_src 0 pwl(0 {vdd} 0.4n {vdd} 0.45n 0)
xstrobe strobe_src strobe vbench 0 nx_inv_8

* COUNT, INVERT AND BYPASS
vcount0 count0 0 {vdd*(count - 2*floor(count/2))}
vcount1 count1 0 {vdd*(floor(count/2) - 2*floor(count/4))}
vcount2 count2 0 {vdd*(floor(count/4) - 2*floor(count/8))}
vcount3 count3 0 {vdd*(floor(count/8) - 2*floor(count/16))}
vcount4 count4 0 {vdd*(floor(count/16) - 2*floor(count/32))}
vcount5 count5 0 {vdd*(floor(count/32) - 2*floor(count/64))}
vinvert invert 0 {vdd*invert_level}
vbypass bypass 0 {vdd*bypass_level}

* RECEIVER AND BANK
xrx pad run fe fe_n clk clk_b vdd 0 rx_buffer
xpark run park vdd 0 nx_inv_1
xbank strobe count0 count1 count2 count3 count4 count5 invert bypass
+ q0 q1 q2 q3 q4 q5 qinv qbyp vdd 0 code_bank

* CELLS AND COMBINER
xcells clk clk_b park q0 q1 q2 q3 q4 q5 done_a done_b overrun_a overrun_b vdd 0 ccdc_pair
xovr any_overrun overrun_a overrun_b vbench 0 sg13g2_or2_1     $ overrun window input
xcomb done_a done_b clk qinv qbyp ccdu_out vdd 0 edge_combiner

* SELECT BANK AND LINES
* The select nets cs0 to cs31 and fs0 to fs30 and sel_ready are driven by the flops of each run. run
* stands for sleep_n and clears the ready flops until 0.8 ns.
xselect vdd 0 ccdu_out fine_in fine_out coarse_in sel_ready run
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15
+ cs16 cs17 cs18 cs19 cs20 cs21 cs22 cs23 cs24 cs25 cs26 cs27 cs28 cs29 cs30 cs31
+ fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30
+ qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qc12 qc13 qc14 qc15
+ qc16 qc17 qc18 qc19 qc20 qc21 qc22 qc23 qc24 qc25 qc26 qc27 qc28 qc29 qc30 qc31
+ qf0 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qf8 qf9 qf10 qf11 qf12 qf13 qf14 qf15
+ qf16 qf17 qf18 qf19 qf20 qf21 qf22 qf23 qf24 qf25 qf26 qf27 qf28 qf29 qf30
+ select_bank
xfine fine_in qf0 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qf8 qf9 qf10 qf11 qf12 qf13 qf14 qf15
+ qf16 qf17 qf18 qf19 qf20 qf21 qf22 qf23 qf24 qf25 qf26 qf27 qf28 qf29 qf30
+ fine_out vdd 0 fine_line
xcoarse coarse_in qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qc12 qc13 qc14 qc15
+ qc16 qc17 qc18 qc19 qc20 qc21 qc22 qc23 qc24 qc25 qc26 qc27 qc28 qc29 qc30 qc31
+ coarse_out vdd 0 coarse_line

* DRIVER AND ITS LOAD
xdrv coarse_out clk_out vdd 0 out_driver
xtree clk_out vbench 0 rx_tree_root
xrep clk_out fb vbench 0 tree_replica

* RECEIVER LOADS OUTSIDE THE BENCH
xpd_buffer fe fb fe_n pd_clk pd_fb settle_ref park vbench 0 pd_buffer   $ the detector buffer, as in the core
xpd pd_clk pd_fb pd_late vbench 0 bbpd
xdiv_clk clk div_clk vbench 0 nx_inv_1       $ div4 clock input

* WIRE ESTIMATES
* The routes of narix_core (doc/floorplan.md). park stands for sleep on its way to the cells.
cw_pd_clk pd_clk 0 5f
cw_pd_fb pd_fb 0 5f
cw_settle_ref settle_ref 0 4f
cw_clk clk 0 15.2f
cw_clk_b clk_b 0 9.2f
cw_run run 0 12.6f
cw_park park 0 26.0f
cw_strobe strobe 0 14.4f
cw_q0 q0 0 12.0f
cw_q1 q1 0 12.0f
cw_q2 q2 0 12.0f
cw_q3 q3 0 12.0f
cw_q4 q4 0 12.0f
cw_q5 q5 0 12.0f
cw_qinv qinv 0 10.2f
cw_qbyp qbyp 0 10.2f
cw_done_a done_a 0 2.4f
cw_done_b done_b 0 6.6f
cw_overrun_a overrun_a 0 18.6f
cw_overrun_b overrun_b 0 14.6f
cw_ccdu_out ccdu_out 0 13.0f
cw_sel_ready sel_ready 0 22.0f
cw_fine_out fine_out 0 3.8f
cw_coarse_out coarse_out 0 0.8f
cw_clk_out clk_out 0 5.4f
