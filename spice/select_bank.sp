.subckt select_bank vdd vss comb_out fine_in fine_out coarse_in ready ready_rst_n
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15
+ cs16 cs17 cs18 cs19 cs20 cs21 cs22 cs23 cs24 cs25 cs26 cs27 cs28 cs29 cs30 cs31
+ fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30
+ qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qc12 qc13 qc14 qc15
+ qc16 qc17 qc18 qc19 qc20 qc21 qc22 qc23 qc24 qc25 qc26 qc27 qc28 qc29 qc30 qc31
+ qf0 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qf8 qf9 qf10 qf11 qf12 qf13 qf14 qf15
+ qf16 qf17 qf18 qf19 qf20 qf21 qf22 qf23 qf24 qf25 qf26 qf27 qf28 qf29 qf30
* Supplies come first. In a call this long, ngspice took a node named vdd near the end for the
* parameter vdd whenever the deck held another .param, and the bank ran from its inputs.
*
* The fine line runs ahead of the coarse line. A combiner edge loads the fine and coarse codes
* into one bank of pulsed latches, and the settling delay holds the edge back until the fine selects
* have settled. The coarse selects settle long before the edge leaves the fine line, so each edge
* meets one code version in both lines. The edge before it has half a period, less the settling
* delay and the fine line, to pass its turning cell in the coarse line.
*
* LOADS ONLY A SETTLED WORD
* The controller holds its select word for a whole clk_div period and toggles ready with it. ready
* passes two flops clocked at the end of each pulse, and only the pulse after a toggle has passed
* both of them opens the latches; the third flop then marks the toggle as taken. So every load comes
* two to three combiner edges (one to one and a half reference periods) after the word moved, and
* none meets a moving word, whatever the input frequency. One load a clk_div period also pulses
* the 63 latch gates an eighth as often as a load at every combiner edge.

* SETTLING DELAY
* Twenty stages take 580 ps at typical, where the pulse ends and the latch follows in about 500 ps.
xsettle_1 comb_out settle_1 vdd vss nx_inv_2
xsettle_2 settle_1 settle_2 vdd vss nx_inv_2
xsettle_3 settle_2 settle_3 vdd vss nx_inv_1
xsettle_4 settle_3 settle_4 vdd vss nx_inv_1
xsettle_5 settle_4 settle_5 vdd vss nx_inv_1
xsettle_6 settle_5 settle_6 vdd vss nx_inv_1
xsettle_7 settle_6 settle_7 vdd vss nx_inv_1
xsettle_8 settle_7 settle_8 vdd vss nx_inv_1
xsettle_9 settle_8 settle_9 vdd vss nx_inv_1
xsettle_10 settle_9 settle_10 vdd vss nx_inv_1
xsettle_11 settle_10 settle_11 vdd vss nx_inv_1
xsettle_12 settle_11 settle_12 vdd vss nx_inv_1
xsettle_13 settle_12 settle_13 vdd vss nx_inv_1
xsettle_14 settle_13 settle_14 vdd vss nx_inv_1
xsettle_15 settle_14 settle_15 vdd vss nx_inv_1
xsettle_16 settle_15 settle_16 vdd vss nx_inv_1
xsettle_17 settle_16 settle_17 vdd vss nx_inv_1
xsettle_18 settle_17 settle_18 vdd vss nx_inv_1
xsettle_19 settle_18 settle_19 vdd vss nx_inv_1
xsettle_20 settle_19 fine_in vdd vss nx_inv_2   $ fine line input

* PULSE
* settle_1 against its copy five stages later gives a pulse at the rising edge of comb_out, and
* settle_2 against delay_6 one at the falling edge. Three stages gave runts at the latch gates.
xdelay_1 settle_1 delay_1 vdd vss nx_inv_1
xdelay_2 delay_1 delay_2 vdd vss nx_inv_1
xdelay_3 delay_2 delay_3 vdd vss nx_inv_1
xdelay_4 delay_3 delay_4 vdd vss nx_inv_1
xdelay_5 delay_4 delay_5 vdd vss nx_inv_1
xdelay_6 delay_5 delay_6 vdd vss nx_inv_1
xpulse_rise settle_1 delay_5 pulse_rise vdd vss nx_nor2_1
xpulse_fall settle_2 delay_6 pulse_fall vdd vss nx_nor2_1
* Each pulse passes a NAND with load in place of an inverter, so the gate adds no stage to the pulse
* path. load moves only just after a pulse has ended, so it never cuts one.
xpulse_rise_n pulse_rise load pulse_rise_n vdd vss nx_nand2_1
xpulse_fall_n pulse_fall load pulse_fall_n vdd vss nx_nand2_1
xpulse_either pulse_rise_n pulse_fall_n pulse_raw vdd vss nx_nand2_1
xpulse_1 pulse_raw pulse_pre vdd vss nx_inv_2
xpulse_p pulse_pre pulse vdd vss nx_inv_8       $ 63 latch gates and 282 um of wire
* pulse_n has its own driver from pulse_pre. Driven from the loaded pulse, it swung only to 0.4 V
* with the wire estimates, and no latch opened.
xpulse_b pulse_pre pulse_b vdd vss nx_inv_4
xpulse_n pulse_b pulse_n vdd vss nx_inv_8

* READY FLOPS
* ready_clock rises after either pulse has ended, at every combiner edge whether the latches opened or
* not. The pulses alone held it low for too short a time at typical, and the third flop missed the end
* of a load, so four inverters stretch the low phase by about 100 ps. Kit flops, as in the logic. The
* core clears them with sleep, when no pulse is in flight, so every wake starts from a known state. At
* power-up they start at random, and the first load comes within two clk_div periods.
xpulse_done pulse_rise pulse_fall pulse_done vdd vss nx_nor2_1
xdone_1 pulse_done done_1 vdd vss nx_inv_1
xdone_2 done_1 done_2 vdd vss nx_inv_1
xdone_3 done_2 done_3 vdd vss nx_inv_1
xdone_4 done_3 done_4 vdd vss nx_inv_1
xready_clock_n pulse_done done_4 ready_clock_n vdd vss nx_nand2_1
xready_clock ready_clock_n ready_clock vdd vss nx_inv_2             $ three flop clocks and 10 um
xready_1 ready_1 ready_clock ready ready_rst_n vdd vss sg13g2_dfrbpq_1     $ may go metastable; half a period to settle
xready_2 ready_2 ready_clock ready_1 ready_rst_n vdd vss sg13g2_dfrbpq_1   $ the toggle, two flops on
xready_3 ready_3 ready_clock ready_2 ready_rst_n vdd vss sg13g2_dfrbpq_1   $ the toggle taken
xload_n load_n ready_2 ready_3 vdd vss sg13g2_xnor2_1
xload load_n load vdd vss nx_inv_1                                $ two NAND inputs

* FINE SELECTS
xfine0 fs0 pulse pulse_n qf0 qf0_n vdd vss nx_ccdc_latch
xfine1 fs1 pulse pulse_n qf1 qf1_n vdd vss nx_ccdc_latch
xfine2 fs2 pulse pulse_n qf2 qf2_n vdd vss nx_ccdc_latch
xfine3 fs3 pulse pulse_n qf3 qf3_n vdd vss nx_ccdc_latch
xfine4 fs4 pulse pulse_n qf4 qf4_n vdd vss nx_ccdc_latch
xfine5 fs5 pulse pulse_n qf5 qf5_n vdd vss nx_ccdc_latch
xfine6 fs6 pulse pulse_n qf6 qf6_n vdd vss nx_ccdc_latch
xfine7 fs7 pulse pulse_n qf7 qf7_n vdd vss nx_ccdc_latch
xfine8 fs8 pulse pulse_n qf8 qf8_n vdd vss nx_ccdc_latch
xfine9 fs9 pulse pulse_n qf9 qf9_n vdd vss nx_ccdc_latch
xfine10 fs10 pulse pulse_n qf10 qf10_n vdd vss nx_ccdc_latch
xfine11 fs11 pulse pulse_n qf11 qf11_n vdd vss nx_ccdc_latch
xfine12 fs12 pulse pulse_n qf12 qf12_n vdd vss nx_ccdc_latch
xfine13 fs13 pulse pulse_n qf13 qf13_n vdd vss nx_ccdc_latch
xfine14 fs14 pulse pulse_n qf14 qf14_n vdd vss nx_ccdc_latch
xfine15 fs15 pulse pulse_n qf15 qf15_n vdd vss nx_ccdc_latch
xfine16 fs16 pulse pulse_n qf16 qf16_n vdd vss nx_ccdc_latch
xfine17 fs17 pulse pulse_n qf17 qf17_n vdd vss nx_ccdc_latch
xfine18 fs18 pulse pulse_n qf18 qf18_n vdd vss nx_ccdc_latch
xfine19 fs19 pulse pulse_n qf19 qf19_n vdd vss nx_ccdc_latch
xfine20 fs20 pulse pulse_n qf20 qf20_n vdd vss nx_ccdc_latch
xfine21 fs21 pulse pulse_n qf21 qf21_n vdd vss nx_ccdc_latch
xfine22 fs22 pulse pulse_n qf22 qf22_n vdd vss nx_ccdc_latch
xfine23 fs23 pulse pulse_n qf23 qf23_n vdd vss nx_ccdc_latch
xfine24 fs24 pulse pulse_n qf24 qf24_n vdd vss nx_ccdc_latch
xfine25 fs25 pulse pulse_n qf25 qf25_n vdd vss nx_ccdc_latch
xfine26 fs26 pulse pulse_n qf26 qf26_n vdd vss nx_ccdc_latch
xfine27 fs27 pulse pulse_n qf27 qf27_n vdd vss nx_ccdc_latch
xfine28 fs28 pulse pulse_n qf28 qf28_n vdd vss nx_ccdc_latch
xfine29 fs29 pulse pulse_n qf29 qf29_n vdd vss nx_ccdc_latch
xfine30 fs30 pulse pulse_n qf30 qf30_n vdd vss nx_ccdc_latch

* COARSE SELECTS
xcoarse0 cs0 pulse pulse_n qc0 qc0_n vdd vss nx_ccdc_latch
xcoarse1 cs1 pulse pulse_n qc1 qc1_n vdd vss nx_ccdc_latch
xcoarse2 cs2 pulse pulse_n qc2 qc2_n vdd vss nx_ccdc_latch
xcoarse3 cs3 pulse pulse_n qc3 qc3_n vdd vss nx_ccdc_latch
xcoarse4 cs4 pulse pulse_n qc4 qc4_n vdd vss nx_ccdc_latch
xcoarse5 cs5 pulse pulse_n qc5 qc5_n vdd vss nx_ccdc_latch
xcoarse6 cs6 pulse pulse_n qc6 qc6_n vdd vss nx_ccdc_latch
xcoarse7 cs7 pulse pulse_n qc7 qc7_n vdd vss nx_ccdc_latch
xcoarse8 cs8 pulse pulse_n qc8 qc8_n vdd vss nx_ccdc_latch
xcoarse9 cs9 pulse pulse_n qc9 qc9_n vdd vss nx_ccdc_latch
xcoarse10 cs10 pulse pulse_n qc10 qc10_n vdd vss nx_ccdc_latch
xcoarse11 cs11 pulse pulse_n qc11 qc11_n vdd vss nx_ccdc_latch
xcoarse12 cs12 pulse pulse_n qc12 qc12_n vdd vss nx_ccdc_latch
xcoarse13 cs13 pulse pulse_n qc13 qc13_n vdd vss nx_ccdc_latch
xcoarse14 cs14 pulse pulse_n qc14 qc14_n vdd vss nx_ccdc_latch
xcoarse15 cs15 pulse pulse_n qc15 qc15_n vdd vss nx_ccdc_latch
xcoarse16 cs16 pulse pulse_n qc16 qc16_n vdd vss nx_ccdc_latch
xcoarse17 cs17 pulse pulse_n qc17 qc17_n vdd vss nx_ccdc_latch
xcoarse18 cs18 pulse pulse_n qc18 qc18_n vdd vss nx_ccdc_latch
xcoarse19 cs19 pulse pulse_n qc19 qc19_n vdd vss nx_ccdc_latch
xcoarse20 cs20 pulse pulse_n qc20 qc20_n vdd vss nx_ccdc_latch
xcoarse21 cs21 pulse pulse_n qc21 qc21_n vdd vss nx_ccdc_latch
xcoarse22 cs22 pulse pulse_n qc22 qc22_n vdd vss nx_ccdc_latch
xcoarse23 cs23 pulse pulse_n qc23 qc23_n vdd vss nx_ccdc_latch
xcoarse24 cs24 pulse pulse_n qc24 qc24_n vdd vss nx_ccdc_latch
xcoarse25 cs25 pulse pulse_n qc25 qc25_n vdd vss nx_ccdc_latch
xcoarse26 cs26 pulse pulse_n qc26 qc26_n vdd vss nx_ccdc_latch
xcoarse27 cs27 pulse pulse_n qc27 qc27_n vdd vss nx_ccdc_latch
xcoarse28 cs28 pulse pulse_n qc28 qc28_n vdd vss nx_ccdc_latch
xcoarse29 cs29 pulse pulse_n qc29 qc29_n vdd vss nx_ccdc_latch
xcoarse30 cs30 pulse pulse_n qc30 qc30_n vdd vss nx_ccdc_latch
xcoarse31 cs31 pulse pulse_n qc31 qc31_n vdd vss nx_ccdc_latch

* COARSE LINE INPUT
xcoarse_in_1 fine_out coarse_in_n vdd vss nx_inv_2
xcoarse_in_2 coarse_in_n coarse_in vdd vss nx_inv_4   $ first coarse cell and its select gates

* WIRE ESTIMATES
* Lengths from doc/floorplan.md at 0.2 fF/um. The outputs carry their whole route to the lines.
cw_pulse pulse vss 56.4f   $ 282 um along all 63 latches
cw_pulse_n pulse_n vss 56.4f   $ 282 um
cw_settle_1 settle_1 vss 1.2f   $ 6 um
cw_settle_2 settle_2 vss 1.2f   $ 6 um
* stage to stage, 3 um
cw_settle_3 settle_3 vss 0.6f
cw_settle_4 settle_4 vss 0.6f
cw_settle_5 settle_5 vss 0.6f
cw_settle_6 settle_6 vss 0.6f
cw_settle_7 settle_7 vss 0.6f
cw_settle_8 settle_8 vss 0.6f
cw_settle_9 settle_9 vss 0.6f
cw_settle_10 settle_10 vss 0.6f
cw_settle_11 settle_11 vss 0.6f
cw_settle_12 settle_12 vss 0.6f
cw_settle_13 settle_13 vss 0.6f
cw_settle_14 settle_14 vss 0.6f
cw_settle_15 settle_15 vss 0.6f
cw_settle_16 settle_16 vss 0.6f
cw_settle_17 settle_17 vss 0.6f
cw_settle_18 settle_18 vss 0.6f
cw_settle_19 settle_19 vss 0.6f
cw_delay_1 delay_1 vss 0.6f
cw_delay_2 delay_2 vss 0.6f
cw_delay_3 delay_3 vss 0.6f
cw_delay_4 delay_4 vss 0.6f
cw_delay_5 delay_5 vss 0.6f
cw_delay_6 delay_6 vss 0.6f
cw_pulse_rise pulse_rise vss 0.6f
cw_pulse_rise_n pulse_rise_n vss 0.6f
cw_pulse_done pulse_done vss 0.6f
cw_done_1 done_1 vss 0.6f
cw_done_2 done_2 vss 0.6f
cw_done_3 done_3 vss 0.6f
cw_done_4 done_4 vss 0.6f
cw_ready_clock_n ready_clock_n vss 0.6f
cw_ready_clock ready_clock vss 2.0f   $ 10 um to the three flops
cw_ready_1 ready_1 vss 0.6f
cw_ready_2 ready_2 vss 0.8f   $ 4 um, next flop and the XNOR
cw_ready_3 ready_3 vss 0.6f
cw_load_n load_n vss 0.6f
cw_load load vss 1.6f   $ 8 um to both pulse NANDs
cw_pulse_fall pulse_fall vss 0.6f
cw_pulse_fall_n pulse_fall_n vss 0.6f
cw_pulse_raw pulse_raw vss 0.6f
cw_pulse_pre pulse_pre vss 0.6f
cw_pulse_b pulse_b vss 0.6f
cw_fine_in fine_in vss 1.0f   $ 5 um to the fine line
cw_coarse_in_n coarse_in_n vss 0.6f   $ 3 um
cw_coarse_in coarse_in vss 5.6f   $ 28 um to coarse cell 0
* fine latch to its unit, 8 um
cw_qf0 qf0 vss 1.6f
cw_qf1 qf1 vss 1.6f
cw_qf2 qf2 vss 1.6f
cw_qf3 qf3 vss 1.6f
cw_qf4 qf4 vss 1.6f
cw_qf5 qf5 vss 1.6f
cw_qf6 qf6 vss 1.6f
cw_qf7 qf7 vss 1.6f
cw_qf8 qf8 vss 1.6f
cw_qf9 qf9 vss 1.6f
cw_qf10 qf10 vss 1.6f
cw_qf11 qf11 vss 1.6f
cw_qf12 qf12 vss 1.6f
cw_qf13 qf13 vss 1.6f
cw_qf14 qf14 vss 1.6f
cw_qf15 qf15 vss 1.6f
cw_qf16 qf16 vss 1.6f
cw_qf17 qf17 vss 1.6f
cw_qf18 qf18 vss 1.6f
cw_qf19 qf19 vss 1.6f
cw_qf20 qf20 vss 1.6f
cw_qf21 qf21 vss 1.6f
cw_qf22 qf22 vss 1.6f
cw_qf23 qf23 vss 1.6f
cw_qf24 qf24 vss 1.6f
cw_qf25 qf25 vss 1.6f
cw_qf26 qf26 vss 1.6f
cw_qf27 qf27 vss 1.6f
cw_qf28 qf28 vss 1.6f
cw_qf29 qf29 vss 1.6f
cw_qf30 qf30 vss 1.6f
* inside each latch, 2 um
cw_qf0_n qf0_n vss 0.4f
cw_qf1_n qf1_n vss 0.4f
cw_qf2_n qf2_n vss 0.4f
cw_qf3_n qf3_n vss 0.4f
cw_qf4_n qf4_n vss 0.4f
cw_qf5_n qf5_n vss 0.4f
cw_qf6_n qf6_n vss 0.4f
cw_qf7_n qf7_n vss 0.4f
cw_qf8_n qf8_n vss 0.4f
cw_qf9_n qf9_n vss 0.4f
cw_qf10_n qf10_n vss 0.4f
cw_qf11_n qf11_n vss 0.4f
cw_qf12_n qf12_n vss 0.4f
cw_qf13_n qf13_n vss 0.4f
cw_qf14_n qf14_n vss 0.4f
cw_qf15_n qf15_n vss 0.4f
cw_qf16_n qf16_n vss 0.4f
cw_qf17_n qf17_n vss 0.4f
cw_qf18_n qf18_n vss 0.4f
cw_qf19_n qf19_n vss 0.4f
cw_qf20_n qf20_n vss 0.4f
cw_qf21_n qf21_n vss 0.4f
cw_qf22_n qf22_n vss 0.4f
cw_qf23_n qf23_n vss 0.4f
cw_qf24_n qf24_n vss 0.4f
cw_qf25_n qf25_n vss 0.4f
cw_qf26_n qf26_n vss 0.4f
cw_qf27_n qf27_n vss 0.4f
cw_qf28_n qf28_n vss 0.4f
cw_qf29_n qf29_n vss 0.4f
cw_qf30_n qf30_n vss 0.4f
* coarse latch to its cell, 6 um
cw_qc0 qc0 vss 1.2f
cw_qc1 qc1 vss 1.2f
cw_qc2 qc2 vss 1.2f
cw_qc3 qc3 vss 1.2f
cw_qc4 qc4 vss 1.2f
cw_qc5 qc5 vss 1.2f
cw_qc6 qc6 vss 1.2f
cw_qc7 qc7 vss 1.2f
cw_qc8 qc8 vss 1.2f
cw_qc9 qc9 vss 1.2f
cw_qc10 qc10 vss 1.2f
cw_qc11 qc11 vss 1.2f
cw_qc12 qc12 vss 1.2f
cw_qc13 qc13 vss 1.2f
cw_qc14 qc14 vss 1.2f
cw_qc15 qc15 vss 1.2f
cw_qc16 qc16 vss 1.2f
cw_qc17 qc17 vss 1.2f
cw_qc18 qc18 vss 1.2f
cw_qc19 qc19 vss 1.2f
cw_qc20 qc20 vss 1.2f
cw_qc21 qc21 vss 1.2f
cw_qc22 qc22 vss 1.2f
cw_qc23 qc23 vss 1.2f
cw_qc24 qc24 vss 1.2f
cw_qc25 qc25 vss 1.2f
cw_qc26 qc26 vss 1.2f
cw_qc27 qc27 vss 1.2f
cw_qc28 qc28 vss 1.2f
cw_qc29 qc29 vss 1.2f
cw_qc30 qc30 vss 1.2f
cw_qc31 qc31 vss 1.2f
* inside each latch, 2 um
cw_qc0_n qc0_n vss 0.4f
cw_qc1_n qc1_n vss 0.4f
cw_qc2_n qc2_n vss 0.4f
cw_qc3_n qc3_n vss 0.4f
cw_qc4_n qc4_n vss 0.4f
cw_qc5_n qc5_n vss 0.4f
cw_qc6_n qc6_n vss 0.4f
cw_qc7_n qc7_n vss 0.4f
cw_qc8_n qc8_n vss 0.4f
cw_qc9_n qc9_n vss 0.4f
cw_qc10_n qc10_n vss 0.4f
cw_qc11_n qc11_n vss 0.4f
cw_qc12_n qc12_n vss 0.4f
cw_qc13_n qc13_n vss 0.4f
cw_qc14_n qc14_n vss 0.4f
cw_qc15_n qc15_n vss 0.4f
cw_qc16_n qc16_n vss 0.4f
cw_qc17_n qc17_n vss 0.4f
cw_qc18_n qc18_n vss 0.4f
cw_qc19_n qc19_n vss 0.4f
cw_qc20_n qc20_n vss 0.4f
cw_qc21_n qc21_n vss 0.4f
cw_qc22_n qc22_n vss 0.4f
cw_qc23_n qc23_n vss 0.4f
cw_qc24_n qc24_n vss 0.4f
cw_qc25_n qc25_n vss 0.4f
cw_qc26_n qc26_n vss 0.4f
cw_qc27_n qc27_n vss 0.4f
cw_qc28_n qc28_n vss 0.4f
cw_qc29_n qc29_n vss 0.4f
cw_qc30_n qc30_n vss 0.4f
cw_qc31_n qc31_n vss 0.4f
.ends
