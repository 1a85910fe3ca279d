.subckt narix_core clk_in clk_out pd_late clk_div overrun run
+ count0 count1 count2 count3 count4 count5 invert bypass sel_ready
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15
+ cs16 cs17 cs18 cs19 cs20 cs21 cs22 cs23 cs24 cs25 cs26 cs27 cs28 cs29 cs30 cs31
+ fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30
+ vdd vss

* RECEIVER AND STANDBY
xrx clk_in run fe fe_n clk clk_b vdd vss rx_buffer
xpark run park vdd vss nx_inv_1

* The cells, div4 and the overrun window go into reset on the second falling fe edge after run
* falls. The gate has closed by then and the last count of cell B, started as it closed, has
* had a whole period to end, so neither a ring nor clk_div is cut. Wake clears sleep at once.
* sleep also stops the flops' clock and the detector buffer's sampler and settle stages, so in standby
* only the front end, the buffer's first inverter and the receiver's standby stage follow the input.
xsettle_clk settle_ref sleep settle_clk vdd vss nx_nor2_1   $ behind the detector buffer, off fe
xsettle1 settle1 settle_clk park park vdd vss sg13g2_dfrbpq_1
xsettle2 settle2 settle_clk settle1 park vdd vss sg13g2_dfrbpq_1
xsleep_n settle2 park sleep_n vdd vss nx_nand2_1
xsleep sleep_n sleep vdd vss nx_inv_4   $ the resets, both detector buffer headers and their route

* CODE BANK
xbank clk_div_b count0 count1 count2 count3 count4 count5 invert bypass
+ q0 q1 q2 q3 q4 q5 qinv qbyp vdd vss code_bank

* CYCLE-CONTROLLED DELAY UNIT
xcells clk clk_b sleep q0 q1 q2 q3 q4 q5 done_a done_b overrun_a overrun_b vdd vss ccdc_pair
xwindow overrun_a overrun_b clk_div_b sleep overrun vdd vss overrun_window
xcomb done_a done_b clk qinv qbyp ccdu_out vdd vss edge_combiner

* SELECT BANK AND LINES
xselect vdd vss ccdu_out fine_in fine_out coarse_in sel_ready sleep_n
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15
+ cs16 cs17 cs18 cs19 cs20 cs21 cs22 cs23 cs24 cs25 cs26 cs27 cs28 cs29 cs30 cs31
+ fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30
+ qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qc12 qc13 qc14 qc15
+ qc16 qc17 qc18 qc19 qc20 qc21 qc22 qc23 qc24 qc25 qc26 qc27 qc28 qc29 qc30 qc31
+ qf0 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qf8 qf9 qf10 qf11 qf12 qf13 qf14 qf15
+ qf16 qf17 qf18 qf19 qf20 qf21 qf22 qf23 qf24 qf25 qf26 qf27 qf28 qf29 qf30
+ select_bank
xfine fine_in
+ qf0 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qf8 qf9 qf10 qf11 qf12 qf13 qf14 qf15
+ qf16 qf17 qf18 qf19 qf20 qf21 qf22 qf23 qf24 qf25 qf26 qf27 qf28 qf29 qf30
+ fine_out vdd vss fine_line
xcoarse coarse_in
+ qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qc12 qc13 qc14 qc15
+ qc16 qc17 qc18 qc19 qc20 qc21 qc22 qc23 qc24 qc25 qc26 qc27 qc28 qc29 qc30 qc31
+ coarse_out vdd vss coarse_line

* OUTPUT, REPLICA AND DETECTOR
xdrv coarse_out clk_out vdd vss out_driver
xrep clk_out fb vdd vss tree_replica
xpd_buffer fe fb fe_n pd_clk pd_fb settle_ref sleep vdd vss pd_buffer   $ matched delay to both detector inputs
xpd pd_clk pd_fb pd_late vdd vss bbpd
xdiv clk sleep clk_div clk_div_b vdd vss div4

* DECOUPLING
* Two 20 um squares give about 1.2 pF, which holds the ring and line supply within a few mV over one edge.
xdec1 vdd vss cap_cmim w=20u l=20u
xdec2 vdd vss cap_cmim w=20u l=20u

* WIRE ESTIMATES
* Routes of doc/floorplan.md at 0.2 fF/um. The select bank carries its own outputs (fine_in,
* coarse_in, qf* and qc*), so they have no capacitor here.
cw_clk_in clk_in vss 0.4f   $ 2 um
cw_clk clk vss 15.2f   $ 76 um, cell A, combiner and div4
cw_clk_b clk_b vss 9.2f   $ 46 um
cw_done_a done_a vss 2.4f   $ 12 um
cw_done_b done_b vss 6.6f   $ 33 um
cw_overrun_a overrun_a vss 18.6f   $ 93 um
cw_overrun_b overrun_b vss 14.6f   $ 73 um
cw_ccdu_out ccdu_out vss 13.0f   $ 65 um to the settling delay
cw_fine_out fine_out vss 3.8f   $ 19 um
cw_coarse_out coarse_out vss 0.8f   $ 4 um
cw_clk_out clk_out vss 5.4f   $ 27 um inside the core
cw_pd_clk pd_clk vss 5f   $ 25 um, matched to pd_fb
cw_pd_fb pd_fb vss 5f   $ 25 um, matched to pd_clk
cw_settle_ref settle_ref vss 4f   $ 20 um
cw_pd_late pd_late vss 17.8f   $ 89 um to the north edge
cw_clk_div clk_div vss 2.8f   $ 14 um
cw_clk_div_b clk_div_b vss 14.4f   $ 72 um, code bank and overrun window
cw_overrun overrun vss 1.6f   $ 8 um
* code bank to both cells, 60 um; to the combiner, 51 um
cw_q0 q0 vss 12.0f
cw_q1 q1 vss 12.0f
cw_q2 q2 vss 12.0f
cw_q3 q3 vss 12.0f
cw_q4 q4 vss 12.0f
cw_q5 q5 vss 12.0f
cw_qinv qinv vss 10.2f
cw_qbyp qbyp vss 10.2f
* code inputs, 5 um
cw_count0 count0 vss 1.0f
cw_count1 count1 vss 1.0f
cw_count2 count2 vss 1.0f
cw_count3 count3 vss 1.0f
cw_count4 count4 vss 1.0f
cw_count5 count5 vss 1.0f
cw_invert invert vss 1.0f
cw_bypass bypass vss 1.0f
* the select word's ready bit from the north edge, with the coarse selects, 110 um
cw_sel_ready sel_ready vss 22.0f
* selects from the north edge: even fine 68 um, odd fine 93 um, coarse 110 um
cw_fs0 fs0 vss 13.6f
cw_fs1 fs1 vss 18.6f
cw_fs2 fs2 vss 13.6f
cw_fs3 fs3 vss 18.6f
cw_fs4 fs4 vss 13.6f
cw_fs5 fs5 vss 18.6f
cw_fs6 fs6 vss 13.6f
cw_fs7 fs7 vss 18.6f
cw_fs8 fs8 vss 13.6f
cw_fs9 fs9 vss 18.6f
cw_fs10 fs10 vss 13.6f
cw_fs11 fs11 vss 18.6f
cw_fs12 fs12 vss 13.6f
cw_fs13 fs13 vss 18.6f
cw_fs14 fs14 vss 13.6f
cw_fs15 fs15 vss 18.6f
cw_fs16 fs16 vss 13.6f
cw_fs17 fs17 vss 18.6f
cw_fs18 fs18 vss 13.6f
cw_fs19 fs19 vss 18.6f
cw_fs20 fs20 vss 13.6f
cw_fs21 fs21 vss 18.6f
cw_fs22 fs22 vss 13.6f
cw_fs23 fs23 vss 18.6f
cw_fs24 fs24 vss 13.6f
cw_fs25 fs25 vss 18.6f
cw_fs26 fs26 vss 13.6f
cw_fs27 fs27 vss 18.6f
cw_fs28 fs28 vss 13.6f
cw_fs29 fs29 vss 18.6f
cw_fs30 fs30 vss 13.6f
cw_cs0 cs0 vss 22.0f
cw_cs1 cs1 vss 22.0f
cw_cs2 cs2 vss 22.0f
cw_cs3 cs3 vss 22.0f
cw_cs4 cs4 vss 22.0f
cw_cs5 cs5 vss 22.0f
cw_cs6 cs6 vss 22.0f
cw_cs7 cs7 vss 22.0f
cw_cs8 cs8 vss 22.0f
cw_cs9 cs9 vss 22.0f
cw_cs10 cs10 vss 22.0f
cw_cs11 cs11 vss 22.0f
cw_cs12 cs12 vss 22.0f
cw_cs13 cs13 vss 22.0f
cw_cs14 cs14 vss 22.0f
cw_cs15 cs15 vss 22.0f
cw_cs16 cs16 vss 22.0f
cw_cs17 cs17 vss 22.0f
cw_cs18 cs18 vss 22.0f
cw_cs19 cs19 vss 22.0f
cw_cs20 cs20 vss 22.0f
cw_cs21 cs21 vss 22.0f
cw_cs22 cs22 vss 22.0f
cw_cs23 cs23 vss 22.0f
cw_cs24 cs24 vss 22.0f
cw_cs25 cs25 vss 22.0f
cw_cs26 cs26 vss 22.0f
cw_cs27 cs27 vss 22.0f
cw_cs28 cs28 vss 22.0f
cw_cs29 cs29 vss 22.0f
cw_cs30 cs30 vss 22.0f
cw_cs31 cs31 vss 22.0f
* standby
cw_run run vss 12.6f   $ 63 um
cw_park park vss 2.0f   $ 10 um
cw_settle_clk settle_clk vss 1.0f
cw_settle1 settle1 vss 1.0f
cw_settle2 settle2 vss 1.0f
cw_sleep_n sleep_n vss 4.0f   $ 20 um, with the select bank's ready flops
cw_sleep sleep vss 41.2f   $ 206 um, both cells, div4, the overrun window and both detector buffer halves
.ends
