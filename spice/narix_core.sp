.subckt narix_core clk_in clk_out pd_late clk_div overrun run
+ count0 count1 count2 count3 count4 count5 invert bypass
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15
+ cs16 cs17 cs18 cs19 cs20 cs21 cs22 cs23 cs24 cs25 cs26 cs27 cs28 cs29 cs30 cs31
+ fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30
+ vdd vss

* RECEIVER AND STANDBY
xrx clk_in run fe clk clk_b vdd vss rx_buffer
xpark run park vdd vss nx_inv_1

* The cells, div4 and the overrun window go into reset on the second falling fe edge after run
* falls. The gate has closed by then and the last count of cell B, started as it closed, has
* had a whole period to end, so neither a ring nor clk_div is cut. Wake clears sleep at once.
* sleep also stops the flops' clock, which keeps the front end's edges out of standby power.
xsettle_clk settle_ref sleep settle_clk vdd vss nx_nor2_1   $ behind the detector buffer, off fe
xsettle1 settle1 settle_clk park park vdd vss sg13g2_dfrbpq_1
xsettle2 settle2 settle_clk settle1 park vdd vss sg13g2_dfrbpq_1
xsleep_n settle2 park sleep_n vdd vss nx_nand2_1
xsleep sleep_n sleep vdd vss nx_inv_1

* CODE BANK
xbank clk_div_b count0 count1 count2 count3 count4 count5 invert bypass
+ q0 q1 q2 q3 q4 q5 qinv qbyp vdd vss code_bank

* CYCLE-CONTROLLED DELAY UNIT
xcells clk clk_b sleep q0 q1 q2 q3 q4 q5 done_a done_b overrun_a overrun_b vdd vss ccdc_pair
xwindow overrun_a overrun_b clk_div_b sleep overrun vdd vss overrun_window
xcomb done_a done_b clk qinv qbyp ccdu_out vdd vss edge_combiner

* SELECT BANK AND LINES
xselect vdd vss ccdu_out fine_in fine_out coarse_in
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
xpd_buffer fe fb pd_clk pd_fb settle_ref vdd vss pd_buffer   $ matched delay to both detector inputs
xpd pd_clk pd_fb pd_late vdd vss bbpd
xdiv clk sleep clk_div clk_div_b vdd vss div4

* DECOUPLING
* Two 20 um squares give about 1.2 pF, which holds the ring and line supply within a few mV over one edge.
xdec1 vdd vss cap_cmim w=20u l=20u
xdec2 vdd vss cap_cmim w=20u l=20u
.ends
