.subckt select_bank vdd vss comb_out fine_in fine_out coarse_in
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
* The fine line runs ahead of the coarse line. Every edge loads the fine code into its latches as
* it leaves the combiner, and the coarse code into the latches of its own polarity. The fine
* selects settle before the edge reaches the fine line. As the edge leaves the fine line it loads
* the coarse selects from the latches of its polarity, which hold its code for a whole period,
* and they settle before it reaches the coarse line. Each edge so meets one code in both lines.
* The edge before it has half a period, less the coarse settling delay, to pass its turning cell.
*
* The latches are pulsed. A controller code that moves during the first pulse still settles before
* its edge enters the fine line, because the fine settling delay outlasts the pulse.

* FINE SETTLING DELAY
* Twenty-two stages outlast the end of the first pulse and the latch delay, so a code that moves
* during the pulse still settles first.
xsettle_a1 comb_out settle_a1 vdd vss nx_inv_2
xsettle_a2 settle_a1 settle_a2 vdd vss nx_inv_2
xsettle_a3 settle_a2 settle_a3 vdd vss nx_inv_1
xsettle_a4 settle_a3 settle_a4 vdd vss nx_inv_1
xsettle_a5 settle_a4 settle_a5 vdd vss nx_inv_1
xsettle_a6 settle_a5 settle_a6 vdd vss nx_inv_1
xsettle_a7 settle_a6 settle_a7 vdd vss nx_inv_1
xsettle_a8 settle_a7 settle_a8 vdd vss nx_inv_1
xsettle_a9 settle_a8 settle_a9 vdd vss nx_inv_1
xsettle_a10 settle_a9 settle_a10 vdd vss nx_inv_1
xsettle_a11 settle_a10 settle_a11 vdd vss nx_inv_1
xsettle_a12 settle_a11 settle_a12 vdd vss nx_inv_1
xsettle_a13 settle_a12 settle_a13 vdd vss nx_inv_1
xsettle_a14 settle_a13 settle_a14 vdd vss nx_inv_1
xsettle_a15 settle_a14 settle_a15 vdd vss nx_inv_1
xsettle_a16 settle_a15 settle_a16 vdd vss nx_inv_1
xsettle_a17 settle_a16 settle_a17 vdd vss nx_inv_1
xsettle_a18 settle_a17 settle_a18 vdd vss nx_inv_1
xsettle_a19 settle_a18 settle_a19 vdd vss nx_inv_1
xsettle_a20 settle_a19 settle_a20 vdd vss nx_inv_1
xsettle_a21 settle_a20 settle_a21 vdd vss nx_inv_1
xsettle_a22 settle_a21 fine_in vdd vss nx_inv_2   $ fine line input

* PULSES
* settle_a1 against its copy five stages later gives one pulse at the rising edge of comb_out
* and settle_a2 against delay_a6 one at the falling edge. All three pulses close through the
* same gates, so the fine latches and the latches of each polarity take the same code version.
xdelay_a1 settle_a1 delay_a1 vdd vss nx_inv_1
xdelay_a2 delay_a1 delay_a2 vdd vss nx_inv_1
xdelay_a3 delay_a2 delay_a3 vdd vss nx_inv_1
xdelay_a4 delay_a3 delay_a4 vdd vss nx_inv_1
xdelay_a5 delay_a4 delay_a5 vdd vss nx_inv_1
xdelay_a6 delay_a5 delay_a6 vdd vss nx_inv_1
xpulse_rise settle_a1 delay_a5 pulse_rise_raw vdd vss nx_nor2_1
xpulse_rise_1 pulse_rise_raw pulse_rise_pre vdd vss nx_inv_2
xpulse_rise_2 pulse_rise_pre vdd pulse_rise_mid vdd vss nx_nand2_1    $ matches the gate of pulse_a
xpulse_rise_3 pulse_rise_mid pulse_rise_mid_n vdd vss nx_inv_2
xpulse_rise_p pulse_rise_mid_n pulse_rise vdd vss nx_inv_8     $ 32 latch gates
xpulse_rise_n pulse_rise pulse_rise_n vdd vss nx_inv_8
xpulse_fall settle_a2 delay_a6 pulse_fall_raw vdd vss nx_nor2_1
xpulse_fall_1 pulse_fall_raw pulse_fall_pre vdd vss nx_inv_2
xpulse_fall_2 pulse_fall_pre vdd pulse_fall_mid vdd vss nx_nand2_1
xpulse_fall_3 pulse_fall_mid pulse_fall_mid_n vdd vss nx_inv_2
xpulse_fall_p pulse_fall_mid_n pulse_fall vdd vss nx_inv_8     $ 32 latch gates
xpulse_fall_n pulse_fall pulse_fall_n vdd vss nx_inv_8
xpulse_a pulse_rise_pre pulse_fall_pre pulse_a_raw vdd vss nx_nand2_1
xpulse_a_1 pulse_a_raw pulse_a_pre vdd vss nx_inv_2
xpulse_a_p pulse_a_pre pulse_a vdd vss nx_inv_8                $ 31 latch gates
xpulse_a_n pulse_a pulse_a_n vdd vss nx_inv_8

* FINE SELECTS AND COARSE CODE BY POLARITY
xfine0 fs0 pulse_a pulse_a_n qf0 qf0_n vdd vss nx_ccdc_latch
xfine1 fs1 pulse_a pulse_a_n qf1 qf1_n vdd vss nx_ccdc_latch
xfine2 fs2 pulse_a pulse_a_n qf2 qf2_n vdd vss nx_ccdc_latch
xfine3 fs3 pulse_a pulse_a_n qf3 qf3_n vdd vss nx_ccdc_latch
xfine4 fs4 pulse_a pulse_a_n qf4 qf4_n vdd vss nx_ccdc_latch
xfine5 fs5 pulse_a pulse_a_n qf5 qf5_n vdd vss nx_ccdc_latch
xfine6 fs6 pulse_a pulse_a_n qf6 qf6_n vdd vss nx_ccdc_latch
xfine7 fs7 pulse_a pulse_a_n qf7 qf7_n vdd vss nx_ccdc_latch
xfine8 fs8 pulse_a pulse_a_n qf8 qf8_n vdd vss nx_ccdc_latch
xfine9 fs9 pulse_a pulse_a_n qf9 qf9_n vdd vss nx_ccdc_latch
xfine10 fs10 pulse_a pulse_a_n qf10 qf10_n vdd vss nx_ccdc_latch
xfine11 fs11 pulse_a pulse_a_n qf11 qf11_n vdd vss nx_ccdc_latch
xfine12 fs12 pulse_a pulse_a_n qf12 qf12_n vdd vss nx_ccdc_latch
xfine13 fs13 pulse_a pulse_a_n qf13 qf13_n vdd vss nx_ccdc_latch
xfine14 fs14 pulse_a pulse_a_n qf14 qf14_n vdd vss nx_ccdc_latch
xfine15 fs15 pulse_a pulse_a_n qf15 qf15_n vdd vss nx_ccdc_latch
xfine16 fs16 pulse_a pulse_a_n qf16 qf16_n vdd vss nx_ccdc_latch
xfine17 fs17 pulse_a pulse_a_n qf17 qf17_n vdd vss nx_ccdc_latch
xfine18 fs18 pulse_a pulse_a_n qf18 qf18_n vdd vss nx_ccdc_latch
xfine19 fs19 pulse_a pulse_a_n qf19 qf19_n vdd vss nx_ccdc_latch
xfine20 fs20 pulse_a pulse_a_n qf20 qf20_n vdd vss nx_ccdc_latch
xfine21 fs21 pulse_a pulse_a_n qf21 qf21_n vdd vss nx_ccdc_latch
xfine22 fs22 pulse_a pulse_a_n qf22 qf22_n vdd vss nx_ccdc_latch
xfine23 fs23 pulse_a pulse_a_n qf23 qf23_n vdd vss nx_ccdc_latch
xfine24 fs24 pulse_a pulse_a_n qf24 qf24_n vdd vss nx_ccdc_latch
xfine25 fs25 pulse_a pulse_a_n qf25 qf25_n vdd vss nx_ccdc_latch
xfine26 fs26 pulse_a pulse_a_n qf26 qf26_n vdd vss nx_ccdc_latch
xfine27 fs27 pulse_a pulse_a_n qf27 qf27_n vdd vss nx_ccdc_latch
xfine28 fs28 pulse_a pulse_a_n qf28 qf28_n vdd vss nx_ccdc_latch
xfine29 fs29 pulse_a pulse_a_n qf29 qf29_n vdd vss nx_ccdc_latch
xfine30 fs30 pulse_a pulse_a_n qf30 qf30_n vdd vss nx_ccdc_latch
xrise0 cs0 pulse_rise pulse_rise_n rise0 rise0_n vdd vss nx_ccdc_latch
xrise1 cs1 pulse_rise pulse_rise_n rise1 rise1_n vdd vss nx_ccdc_latch
xrise2 cs2 pulse_rise pulse_rise_n rise2 rise2_n vdd vss nx_ccdc_latch
xrise3 cs3 pulse_rise pulse_rise_n rise3 rise3_n vdd vss nx_ccdc_latch
xrise4 cs4 pulse_rise pulse_rise_n rise4 rise4_n vdd vss nx_ccdc_latch
xrise5 cs5 pulse_rise pulse_rise_n rise5 rise5_n vdd vss nx_ccdc_latch
xrise6 cs6 pulse_rise pulse_rise_n rise6 rise6_n vdd vss nx_ccdc_latch
xrise7 cs7 pulse_rise pulse_rise_n rise7 rise7_n vdd vss nx_ccdc_latch
xrise8 cs8 pulse_rise pulse_rise_n rise8 rise8_n vdd vss nx_ccdc_latch
xrise9 cs9 pulse_rise pulse_rise_n rise9 rise9_n vdd vss nx_ccdc_latch
xrise10 cs10 pulse_rise pulse_rise_n rise10 rise10_n vdd vss nx_ccdc_latch
xrise11 cs11 pulse_rise pulse_rise_n rise11 rise11_n vdd vss nx_ccdc_latch
xrise12 cs12 pulse_rise pulse_rise_n rise12 rise12_n vdd vss nx_ccdc_latch
xrise13 cs13 pulse_rise pulse_rise_n rise13 rise13_n vdd vss nx_ccdc_latch
xrise14 cs14 pulse_rise pulse_rise_n rise14 rise14_n vdd vss nx_ccdc_latch
xrise15 cs15 pulse_rise pulse_rise_n rise15 rise15_n vdd vss nx_ccdc_latch
xrise16 cs16 pulse_rise pulse_rise_n rise16 rise16_n vdd vss nx_ccdc_latch
xrise17 cs17 pulse_rise pulse_rise_n rise17 rise17_n vdd vss nx_ccdc_latch
xrise18 cs18 pulse_rise pulse_rise_n rise18 rise18_n vdd vss nx_ccdc_latch
xrise19 cs19 pulse_rise pulse_rise_n rise19 rise19_n vdd vss nx_ccdc_latch
xrise20 cs20 pulse_rise pulse_rise_n rise20 rise20_n vdd vss nx_ccdc_latch
xrise21 cs21 pulse_rise pulse_rise_n rise21 rise21_n vdd vss nx_ccdc_latch
xrise22 cs22 pulse_rise pulse_rise_n rise22 rise22_n vdd vss nx_ccdc_latch
xrise23 cs23 pulse_rise pulse_rise_n rise23 rise23_n vdd vss nx_ccdc_latch
xrise24 cs24 pulse_rise pulse_rise_n rise24 rise24_n vdd vss nx_ccdc_latch
xrise25 cs25 pulse_rise pulse_rise_n rise25 rise25_n vdd vss nx_ccdc_latch
xrise26 cs26 pulse_rise pulse_rise_n rise26 rise26_n vdd vss nx_ccdc_latch
xrise27 cs27 pulse_rise pulse_rise_n rise27 rise27_n vdd vss nx_ccdc_latch
xrise28 cs28 pulse_rise pulse_rise_n rise28 rise28_n vdd vss nx_ccdc_latch
xrise29 cs29 pulse_rise pulse_rise_n rise29 rise29_n vdd vss nx_ccdc_latch
xrise30 cs30 pulse_rise pulse_rise_n rise30 rise30_n vdd vss nx_ccdc_latch
xrise31 cs31 pulse_rise pulse_rise_n rise31 rise31_n vdd vss nx_ccdc_latch
xfall0 cs0 pulse_fall pulse_fall_n fall0 fall0_n vdd vss nx_ccdc_latch
xfall1 cs1 pulse_fall pulse_fall_n fall1 fall1_n vdd vss nx_ccdc_latch
xfall2 cs2 pulse_fall pulse_fall_n fall2 fall2_n vdd vss nx_ccdc_latch
xfall3 cs3 pulse_fall pulse_fall_n fall3 fall3_n vdd vss nx_ccdc_latch
xfall4 cs4 pulse_fall pulse_fall_n fall4 fall4_n vdd vss nx_ccdc_latch
xfall5 cs5 pulse_fall pulse_fall_n fall5 fall5_n vdd vss nx_ccdc_latch
xfall6 cs6 pulse_fall pulse_fall_n fall6 fall6_n vdd vss nx_ccdc_latch
xfall7 cs7 pulse_fall pulse_fall_n fall7 fall7_n vdd vss nx_ccdc_latch
xfall8 cs8 pulse_fall pulse_fall_n fall8 fall8_n vdd vss nx_ccdc_latch
xfall9 cs9 pulse_fall pulse_fall_n fall9 fall9_n vdd vss nx_ccdc_latch
xfall10 cs10 pulse_fall pulse_fall_n fall10 fall10_n vdd vss nx_ccdc_latch
xfall11 cs11 pulse_fall pulse_fall_n fall11 fall11_n vdd vss nx_ccdc_latch
xfall12 cs12 pulse_fall pulse_fall_n fall12 fall12_n vdd vss nx_ccdc_latch
xfall13 cs13 pulse_fall pulse_fall_n fall13 fall13_n vdd vss nx_ccdc_latch
xfall14 cs14 pulse_fall pulse_fall_n fall14 fall14_n vdd vss nx_ccdc_latch
xfall15 cs15 pulse_fall pulse_fall_n fall15 fall15_n vdd vss nx_ccdc_latch
xfall16 cs16 pulse_fall pulse_fall_n fall16 fall16_n vdd vss nx_ccdc_latch
xfall17 cs17 pulse_fall pulse_fall_n fall17 fall17_n vdd vss nx_ccdc_latch
xfall18 cs18 pulse_fall pulse_fall_n fall18 fall18_n vdd vss nx_ccdc_latch
xfall19 cs19 pulse_fall pulse_fall_n fall19 fall19_n vdd vss nx_ccdc_latch
xfall20 cs20 pulse_fall pulse_fall_n fall20 fall20_n vdd vss nx_ccdc_latch
xfall21 cs21 pulse_fall pulse_fall_n fall21 fall21_n vdd vss nx_ccdc_latch
xfall22 cs22 pulse_fall pulse_fall_n fall22 fall22_n vdd vss nx_ccdc_latch
xfall23 cs23 pulse_fall pulse_fall_n fall23 fall23_n vdd vss nx_ccdc_latch
xfall24 cs24 pulse_fall pulse_fall_n fall24 fall24_n vdd vss nx_ccdc_latch
xfall25 cs25 pulse_fall pulse_fall_n fall25 fall25_n vdd vss nx_ccdc_latch
xfall26 cs26 pulse_fall pulse_fall_n fall26 fall26_n vdd vss nx_ccdc_latch
xfall27 cs27 pulse_fall pulse_fall_n fall27 fall27_n vdd vss nx_ccdc_latch
xfall28 cs28 pulse_fall pulse_fall_n fall28 fall28_n vdd vss nx_ccdc_latch
xfall29 cs29 pulse_fall pulse_fall_n fall29 fall29_n vdd vss nx_ccdc_latch
xfall30 cs30 pulse_fall pulse_fall_n fall30 fall30_n vdd vss nx_ccdc_latch
xfall31 cs31 pulse_fall pulse_fall_n fall31 fall31_n vdd vss nx_ccdc_latch

* COARSE SETTLING DELAY
* Sixteen stages outlast the start of the second pulse and the latch delay.
xsettle_b1 fine_out settle_b1 vdd vss nx_inv_2
xsettle_b2 settle_b1 settle_b2 vdd vss nx_inv_2
xsettle_b3 settle_b2 settle_b3 vdd vss nx_inv_1
xsettle_b4 settle_b3 settle_b4 vdd vss nx_inv_1
xsettle_b5 settle_b4 settle_b5 vdd vss nx_inv_1
xsettle_b6 settle_b5 settle_b6 vdd vss nx_inv_1
xsettle_b7 settle_b6 settle_b7 vdd vss nx_inv_1
xsettle_b8 settle_b7 settle_b8 vdd vss nx_inv_1
xsettle_b9 settle_b8 settle_b9 vdd vss nx_inv_1
xsettle_b10 settle_b9 settle_b10 vdd vss nx_inv_1
xsettle_b11 settle_b10 settle_b11 vdd vss nx_inv_1
xsettle_b12 settle_b11 settle_b12 vdd vss nx_inv_1
xsettle_b13 settle_b12 settle_b13 vdd vss nx_inv_1
xsettle_b14 settle_b13 settle_b14 vdd vss nx_inv_1
xsettle_b15 settle_b14 settle_b15 vdd vss nx_inv_1
xsettle_b16 settle_b15 coarse_in vdd vss nx_inv_4   $ coarse line input

* SECOND PULSE
xdelay_b1 settle_b1 delay_b1 vdd vss nx_inv_1
xdelay_b2 delay_b1 delay_b2 vdd vss nx_inv_1
xdelay_b3 delay_b2 delay_b3 vdd vss nx_inv_1
xdelay_b4 delay_b3 delay_b4 vdd vss nx_inv_1
xdelay_b5 delay_b4 delay_b5 vdd vss nx_inv_1
xdelay_b6 delay_b5 delay_b6 vdd vss nx_inv_1
xpulse_b_rise settle_b1 delay_b5 pulse_b_rise vdd vss nx_nor2_1
xpulse_b_rise_1 pulse_b_rise pulse_b_rise_pre vdd vss nx_inv_2
xpulse_b_fall settle_b2 delay_b6 pulse_b_fall vdd vss nx_nor2_1
xpulse_b_fall_1 pulse_b_fall pulse_b_fall_pre vdd vss nx_inv_2
xpulse_b pulse_b_rise_pre pulse_b_fall_pre pulse_b_raw vdd vss nx_nand2_1
xpulse_b_1 pulse_b_raw pulse_b_pre vdd vss nx_inv_2
xpulse_b_p pulse_b_pre pulse_b vdd vss nx_inv_8        $ 32 latch gates
xpulse_b_n pulse_b pulse_b_n vdd vss nx_inv_8

* COARSE SELECTS
* polarity follows fine_out, so each edge reads the latches of its own polarity.
xpolarity_1 settle_b2 polarity_n vdd vss nx_inv_2
xpolarity_2 polarity_n polarity vdd vss nx_inv_8   $ 32 mux selects
xmux0 fall0 rise0 polarity mux0 vdd vss nx_comb_mux2
xmux1 fall1 rise1 polarity mux1 vdd vss nx_comb_mux2
xmux2 fall2 rise2 polarity mux2 vdd vss nx_comb_mux2
xmux3 fall3 rise3 polarity mux3 vdd vss nx_comb_mux2
xmux4 fall4 rise4 polarity mux4 vdd vss nx_comb_mux2
xmux5 fall5 rise5 polarity mux5 vdd vss nx_comb_mux2
xmux6 fall6 rise6 polarity mux6 vdd vss nx_comb_mux2
xmux7 fall7 rise7 polarity mux7 vdd vss nx_comb_mux2
xmux8 fall8 rise8 polarity mux8 vdd vss nx_comb_mux2
xmux9 fall9 rise9 polarity mux9 vdd vss nx_comb_mux2
xmux10 fall10 rise10 polarity mux10 vdd vss nx_comb_mux2
xmux11 fall11 rise11 polarity mux11 vdd vss nx_comb_mux2
xmux12 fall12 rise12 polarity mux12 vdd vss nx_comb_mux2
xmux13 fall13 rise13 polarity mux13 vdd vss nx_comb_mux2
xmux14 fall14 rise14 polarity mux14 vdd vss nx_comb_mux2
xmux15 fall15 rise15 polarity mux15 vdd vss nx_comb_mux2
xmux16 fall16 rise16 polarity mux16 vdd vss nx_comb_mux2
xmux17 fall17 rise17 polarity mux17 vdd vss nx_comb_mux2
xmux18 fall18 rise18 polarity mux18 vdd vss nx_comb_mux2
xmux19 fall19 rise19 polarity mux19 vdd vss nx_comb_mux2
xmux20 fall20 rise20 polarity mux20 vdd vss nx_comb_mux2
xmux21 fall21 rise21 polarity mux21 vdd vss nx_comb_mux2
xmux22 fall22 rise22 polarity mux22 vdd vss nx_comb_mux2
xmux23 fall23 rise23 polarity mux23 vdd vss nx_comb_mux2
xmux24 fall24 rise24 polarity mux24 vdd vss nx_comb_mux2
xmux25 fall25 rise25 polarity mux25 vdd vss nx_comb_mux2
xmux26 fall26 rise26 polarity mux26 vdd vss nx_comb_mux2
xmux27 fall27 rise27 polarity mux27 vdd vss nx_comb_mux2
xmux28 fall28 rise28 polarity mux28 vdd vss nx_comb_mux2
xmux29 fall29 rise29 polarity mux29 vdd vss nx_comb_mux2
xmux30 fall30 rise30 polarity mux30 vdd vss nx_comb_mux2
xmux31 fall31 rise31 polarity mux31 vdd vss nx_comb_mux2
xcoarse0 mux0 pulse_b pulse_b_n qc0 qc0_n vdd vss nx_ccdc_latch
xcoarse1 mux1 pulse_b pulse_b_n qc1 qc1_n vdd vss nx_ccdc_latch
xcoarse2 mux2 pulse_b pulse_b_n qc2 qc2_n vdd vss nx_ccdc_latch
xcoarse3 mux3 pulse_b pulse_b_n qc3 qc3_n vdd vss nx_ccdc_latch
xcoarse4 mux4 pulse_b pulse_b_n qc4 qc4_n vdd vss nx_ccdc_latch
xcoarse5 mux5 pulse_b pulse_b_n qc5 qc5_n vdd vss nx_ccdc_latch
xcoarse6 mux6 pulse_b pulse_b_n qc6 qc6_n vdd vss nx_ccdc_latch
xcoarse7 mux7 pulse_b pulse_b_n qc7 qc7_n vdd vss nx_ccdc_latch
xcoarse8 mux8 pulse_b pulse_b_n qc8 qc8_n vdd vss nx_ccdc_latch
xcoarse9 mux9 pulse_b pulse_b_n qc9 qc9_n vdd vss nx_ccdc_latch
xcoarse10 mux10 pulse_b pulse_b_n qc10 qc10_n vdd vss nx_ccdc_latch
xcoarse11 mux11 pulse_b pulse_b_n qc11 qc11_n vdd vss nx_ccdc_latch
xcoarse12 mux12 pulse_b pulse_b_n qc12 qc12_n vdd vss nx_ccdc_latch
xcoarse13 mux13 pulse_b pulse_b_n qc13 qc13_n vdd vss nx_ccdc_latch
xcoarse14 mux14 pulse_b pulse_b_n qc14 qc14_n vdd vss nx_ccdc_latch
xcoarse15 mux15 pulse_b pulse_b_n qc15 qc15_n vdd vss nx_ccdc_latch
xcoarse16 mux16 pulse_b pulse_b_n qc16 qc16_n vdd vss nx_ccdc_latch
xcoarse17 mux17 pulse_b pulse_b_n qc17 qc17_n vdd vss nx_ccdc_latch
xcoarse18 mux18 pulse_b pulse_b_n qc18 qc18_n vdd vss nx_ccdc_latch
xcoarse19 mux19 pulse_b pulse_b_n qc19 qc19_n vdd vss nx_ccdc_latch
xcoarse20 mux20 pulse_b pulse_b_n qc20 qc20_n vdd vss nx_ccdc_latch
xcoarse21 mux21 pulse_b pulse_b_n qc21 qc21_n vdd vss nx_ccdc_latch
xcoarse22 mux22 pulse_b pulse_b_n qc22 qc22_n vdd vss nx_ccdc_latch
xcoarse23 mux23 pulse_b pulse_b_n qc23 qc23_n vdd vss nx_ccdc_latch
xcoarse24 mux24 pulse_b pulse_b_n qc24 qc24_n vdd vss nx_ccdc_latch
xcoarse25 mux25 pulse_b pulse_b_n qc25 qc25_n vdd vss nx_ccdc_latch
xcoarse26 mux26 pulse_b pulse_b_n qc26 qc26_n vdd vss nx_ccdc_latch
xcoarse27 mux27 pulse_b pulse_b_n qc27 qc27_n vdd vss nx_ccdc_latch
xcoarse28 mux28 pulse_b pulse_b_n qc28 qc28_n vdd vss nx_ccdc_latch
xcoarse29 mux29 pulse_b pulse_b_n qc29 qc29_n vdd vss nx_ccdc_latch
xcoarse30 mux30 pulse_b pulse_b_n qc30 qc30_n vdd vss nx_ccdc_latch
xcoarse31 mux31 pulse_b pulse_b_n qc31 qc31_n vdd vss nx_ccdc_latch
.ends
