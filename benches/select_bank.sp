select_bank settling delays and code transfer, between the combiner and the lines
.include spice/select_bank.sp
.include spice/fine_line.sp
.include spice/coarse_line.sp
.include spice/out_driver.sp
.include spice/tree_replica.sp
.include benches/loop/tree_root.sp
.include spice/bbpd.sp

* SUPPLIES
vdd vdd 0 {vdd}
vtree vtree 0 {vdd}             $ receiver tree, replica and detector
vlogic vlogic 0 {vdd}           $ select word register

* SOURCE AND COMBINER STAND-IN
vclock clock_source 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
xsource clock_source source_n vdd 0 nx_inv_1
xcomb source_n comb_out vdd 0 nx_inv_4          $ the combiner's output stage

* SELECT WORD REGISTER
* Kit flops stand for the controller's register. The word clock edge at 0.2 ns sets coarse 10, fine 14 and
* ready high, and the edge at 7 ns coarse 11, fine 2 and ready low. The bank's ready flops are cleared until
* 0.1 ns, so the bank loads the first word at the third combiner edge (5.5 ns). The edge at 8 ns must still
* meet the old word and the edge at 13 ns, the third after the toggle, the new one. ready must reach the bank
* before its flops first clock at the end of the first pulse (0.7 ns ahead at slow_cold), or the first load
* moves to 8 ns and the old word is missing at 7 ns.
vword_clock word_clock_source 0 pulse(0 {vdd} 0.2n 50p 50p 3.35n 6.8n)   $ edges at 0.2, 7 and 13.8 ns
xword_clock word_clock word_clock_source vlogic 0 sg13g2_buf_4
vword_rst word_rst_n 0 pwl(0 0 0.05n 0 0.09n {vdd})
vfirst first_word 0 pwl(0 {vdd} 3.5n {vdd} 3.54n 0)      $ D of ready and fine 2 to 13
vsecond second_word 0 pwl(0 0 3.5n 0 3.54n {vdd})       $ D of coarse 10
vready_rst ready_rst_n 0 pwl(0 0 0.1n 0 0.14n {vdd})   $ sleep_n, clear until 0.1 ns
xready ready word_clock first_word word_rst_n vlogic 0 sg13g2_dfrbpq_1
xcs10 cs10 word_clock second_word word_rst_n vlogic 0 sg13g2_dfrbpq_1
xfs2 fs2 word_clock first_word word_rst_n vlogic 0 sg13g2_dfrbpq_1
xfs3 fs3 word_clock first_word word_rst_n vlogic 0 sg13g2_dfrbpq_1
xfs4 fs4 word_clock first_word word_rst_n vlogic 0 sg13g2_dfrbpq_1
xfs5 fs5 word_clock first_word word_rst_n vlogic 0 sg13g2_dfrbpq_1
xfs6 fs6 word_clock first_word word_rst_n vlogic 0 sg13g2_dfrbpq_1
xfs7 fs7 word_clock first_word word_rst_n vlogic 0 sg13g2_dfrbpq_1
xfs8 fs8 word_clock first_word word_rst_n vlogic 0 sg13g2_dfrbpq_1
xfs9 fs9 word_clock first_word word_rst_n vlogic 0 sg13g2_dfrbpq_1
xfs10 fs10 word_clock first_word word_rst_n vlogic 0 sg13g2_dfrbpq_1
xfs11 fs11 word_clock first_word word_rst_n vlogic 0 sg13g2_dfrbpq_1
xfs12 fs12 word_clock first_word word_rst_n vlogic 0 sg13g2_dfrbpq_1
xfs13 fs13 word_clock first_word word_rst_n vlogic 0 sg13g2_dfrbpq_1

* STATIC SELECTS
xcs0 cs0 vlogic 0 sg13g2_tiehi
xcs1 cs1 vlogic 0 sg13g2_tiehi
xcs2 cs2 vlogic 0 sg13g2_tiehi
xcs3 cs3 vlogic 0 sg13g2_tiehi
xcs4 cs4 vlogic 0 sg13g2_tiehi
xcs5 cs5 vlogic 0 sg13g2_tiehi
xcs6 cs6 vlogic 0 sg13g2_tiehi
xcs7 cs7 vlogic 0 sg13g2_tiehi
xcs8 cs8 vlogic 0 sg13g2_tiehi
xcs9 cs9 vlogic 0 sg13g2_tiehi
xcs11 cs11 vlogic 0 sg13g2_tielo
xcs12 cs12 vlogic 0 sg13g2_tielo
xcs13 cs13 vlogic 0 sg13g2_tielo
xcs14 cs14 vlogic 0 sg13g2_tielo
xcs15 cs15 vlogic 0 sg13g2_tielo
xcs16 cs16 vlogic 0 sg13g2_tielo
xcs17 cs17 vlogic 0 sg13g2_tielo
xcs18 cs18 vlogic 0 sg13g2_tielo
xcs19 cs19 vlogic 0 sg13g2_tielo
xcs20 cs20 vlogic 0 sg13g2_tielo
xcs21 cs21 vlogic 0 sg13g2_tielo
xcs22 cs22 vlogic 0 sg13g2_tielo
xcs23 cs23 vlogic 0 sg13g2_tielo
xcs24 cs24 vlogic 0 sg13g2_tielo
xcs25 cs25 vlogic 0 sg13g2_tielo
xcs26 cs26 vlogic 0 sg13g2_tielo
xcs27 cs27 vlogic 0 sg13g2_tielo
xcs28 cs28 vlogic 0 sg13g2_tielo
xcs29 cs29 vlogic 0 sg13g2_tielo
xcs30 cs30 vlogic 0 sg13g2_tielo
xcs31 cs31 vlogic 0 sg13g2_tielo
xfs0 fs0 vlogic 0 sg13g2_tiehi
xfs1 fs1 vlogic 0 sg13g2_tiehi
xfs14 fs14 vlogic 0 sg13g2_tielo
xfs15 fs15 vlogic 0 sg13g2_tielo
xfs16 fs16 vlogic 0 sg13g2_tielo
xfs17 fs17 vlogic 0 sg13g2_tielo
xfs18 fs18 vlogic 0 sg13g2_tielo
xfs19 fs19 vlogic 0 sg13g2_tielo
xfs20 fs20 vlogic 0 sg13g2_tielo
xfs21 fs21 vlogic 0 sg13g2_tielo
xfs22 fs22 vlogic 0 sg13g2_tielo
xfs23 fs23 vlogic 0 sg13g2_tielo
xfs24 fs24 vlogic 0 sg13g2_tielo
xfs25 fs25 vlogic 0 sg13g2_tielo
xfs26 fs26 vlogic 0 sg13g2_tielo
xfs27 fs27 vlogic 0 sg13g2_tielo
xfs28 fs28 vlogic 0 sg13g2_tielo
xfs29 fs29 vlogic 0 sg13g2_tielo
xfs30 fs30 vlogic 0 sg13g2_tielo

* BANK AND LINES
xselect vdd 0 comb_out fine_in fine_out coarse_in ready ready_rst_n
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
+ fine_out vdd 0 fine_line
xcoarse coarse_in
+ qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qc12 qc13 qc14 qc15
+ qc16 qc17 qc18 qc19 qc20 qc21 qc22 qc23 qc24 qc25 qc26 qc27 qc28 qc29 qc30 qc31
+ coarse_out vdd 0 coarse_line
xdrv coarse_out clk_out vdd 0 out_driver

* RECEIVER TREE, REPLICA AND DETECTOR
xtree clk_out vtree 0 rx_tree_root
xrep clk_out fb vtree 0 tree_replica
* fe runs at 200 MHz. Its phase against fb does not enter the figures.
vfe fe_source 0 pulse({vdd} 0 0.2n 50p 50p 2.45n 5n)
xfe fe_source fe vtree 0 nx_inv_2
xpd_buffer fe fb fe_n pd_clk pd_fb settle_ref 0 vtree 0 pd_buffer
xpd pd_clk pd_fb late vtree 0 bbpd

* POWER-UP STATE
* Every latch starts at 0 (coarse 0, fine 0) until the first load. The nodesets pick that state for the
* latches, which hold at t = 0 and would otherwise start wherever the operating point lands.
.nodeset v(qc0)=0 v(xselect.qc0_n)={vdd}
.nodeset v(qc1)=0 v(xselect.qc1_n)={vdd}
.nodeset v(qc2)=0 v(xselect.qc2_n)={vdd}
.nodeset v(qc3)=0 v(xselect.qc3_n)={vdd}
.nodeset v(qc4)=0 v(xselect.qc4_n)={vdd}
.nodeset v(qc5)=0 v(xselect.qc5_n)={vdd}
.nodeset v(qc6)=0 v(xselect.qc6_n)={vdd}
.nodeset v(qc7)=0 v(xselect.qc7_n)={vdd}
.nodeset v(qc8)=0 v(xselect.qc8_n)={vdd}
.nodeset v(qc9)=0 v(xselect.qc9_n)={vdd}
.nodeset v(qc10)=0 v(xselect.qc10_n)={vdd}
.nodeset v(qc11)=0 v(xselect.qc11_n)={vdd}
.nodeset v(qc12)=0 v(xselect.qc12_n)={vdd}
.nodeset v(qc13)=0 v(xselect.qc13_n)={vdd}
.nodeset v(qc14)=0 v(xselect.qc14_n)={vdd}
.nodeset v(qc15)=0 v(xselect.qc15_n)={vdd}
.nodeset v(qc16)=0 v(xselect.qc16_n)={vdd}
.nodeset v(qc17)=0 v(xselect.qc17_n)={vdd}
.nodeset v(qc18)=0 v(xselect.qc18_n)={vdd}
.nodeset v(qc19)=0 v(xselect.qc19_n)={vdd}
.nodeset v(qc20)=0 v(xselect.qc20_n)={vdd}
.nodeset v(qc21)=0 v(xselect.qc21_n)={vdd}
.nodeset v(qc22)=0 v(xselect.qc22_n)={vdd}
.nodeset v(qc23)=0 v(xselect.qc23_n)={vdd}
.nodeset v(qc24)=0 v(xselect.qc24_n)={vdd}
.nodeset v(qc25)=0 v(xselect.qc25_n)={vdd}
.nodeset v(qc26)=0 v(xselect.qc26_n)={vdd}
.nodeset v(qc27)=0 v(xselect.qc27_n)={vdd}
.nodeset v(qc28)=0 v(xselect.qc28_n)={vdd}
.nodeset v(qc29)=0 v(xselect.qc29_n)={vdd}
.nodeset v(qc30)=0 v(xselect.qc30_n)={vdd}
.nodeset v(qc31)=0 v(xselect.qc31_n)={vdd}
.nodeset v(qf0)=0 v(xselect.qf0_n)={vdd}
.nodeset v(qf1)=0 v(xselect.qf1_n)={vdd}
.nodeset v(qf2)=0 v(xselect.qf2_n)={vdd}
.nodeset v(qf3)=0 v(xselect.qf3_n)={vdd}
.nodeset v(qf4)=0 v(xselect.qf4_n)={vdd}
.nodeset v(qf5)=0 v(xselect.qf5_n)={vdd}
.nodeset v(qf6)=0 v(xselect.qf6_n)={vdd}
.nodeset v(qf7)=0 v(xselect.qf7_n)={vdd}
.nodeset v(qf8)=0 v(xselect.qf8_n)={vdd}
.nodeset v(qf9)=0 v(xselect.qf9_n)={vdd}
.nodeset v(qf10)=0 v(xselect.qf10_n)={vdd}
.nodeset v(qf11)=0 v(xselect.qf11_n)={vdd}
.nodeset v(qf12)=0 v(xselect.qf12_n)={vdd}
.nodeset v(qf13)=0 v(xselect.qf13_n)={vdd}
.nodeset v(qf14)=0 v(xselect.qf14_n)={vdd}
.nodeset v(qf15)=0 v(xselect.qf15_n)={vdd}
.nodeset v(qf16)=0 v(xselect.qf16_n)={vdd}
.nodeset v(qf17)=0 v(xselect.qf17_n)={vdd}
.nodeset v(qf18)=0 v(xselect.qf18_n)={vdd}
.nodeset v(qf19)=0 v(xselect.qf19_n)={vdd}
.nodeset v(qf20)=0 v(xselect.qf20_n)={vdd}
.nodeset v(qf21)=0 v(xselect.qf21_n)={vdd}
.nodeset v(qf22)=0 v(xselect.qf22_n)={vdd}
.nodeset v(qf23)=0 v(xselect.qf23_n)={vdd}
.nodeset v(qf24)=0 v(xselect.qf24_n)={vdd}
.nodeset v(qf25)=0 v(xselect.qf25_n)={vdd}
.nodeset v(qf26)=0 v(xselect.qf26_n)={vdd}
.nodeset v(qf27)=0 v(xselect.qf27_n)={vdd}
.nodeset v(qf28)=0 v(xselect.qf28_n)={vdd}
.nodeset v(qf29)=0 v(xselect.qf29_n)={vdd}
.nodeset v(qf30)=0 v(xselect.qf30_n)={vdd}

* CORE ROUTES
* The bank carries its outputs' wire. Its inputs and clk_out get the routes of narix_core.
cw_ccdu_out comb_out 0 13.0f   $ 65 um
cw_fine_out fine_out 0 3.8f    $ 19 um
cw_clk_out clk_out 0 5.4f      $ 27 um
cw_pd_clk pd_clk 0 5f
cw_pd_fb pd_fb 0 5f
cw_ready ready 0 22.0f         $ 110 um
cw_fs0 fs0 0 13.6f
cw_fs1 fs1 0 18.6f
cw_fs2 fs2 0 13.6f
cw_fs3 fs3 0 18.6f
cw_fs4 fs4 0 13.6f
cw_fs5 fs5 0 18.6f
cw_fs6 fs6 0 13.6f
cw_fs7 fs7 0 18.6f
cw_fs8 fs8 0 13.6f
cw_fs9 fs9 0 18.6f
cw_fs10 fs10 0 13.6f
cw_fs11 fs11 0 18.6f
cw_fs12 fs12 0 13.6f
cw_fs13 fs13 0 18.6f
cw_fs14 fs14 0 13.6f
cw_fs15 fs15 0 18.6f
cw_fs16 fs16 0 13.6f
cw_fs17 fs17 0 18.6f
cw_fs18 fs18 0 13.6f
cw_fs19 fs19 0 18.6f
cw_fs20 fs20 0 13.6f
cw_fs21 fs21 0 18.6f
cw_fs22 fs22 0 13.6f
cw_fs23 fs23 0 18.6f
cw_fs24 fs24 0 13.6f
cw_fs25 fs25 0 18.6f
cw_fs26 fs26 0 13.6f
cw_fs27 fs27 0 18.6f
cw_fs28 fs28 0 13.6f
cw_fs29 fs29 0 18.6f
cw_fs30 fs30 0 13.6f
cw_cs0 cs0 0 22.0f
cw_cs1 cs1 0 22.0f
cw_cs2 cs2 0 22.0f
cw_cs3 cs3 0 22.0f
cw_cs4 cs4 0 22.0f
cw_cs5 cs5 0 22.0f
cw_cs6 cs6 0 22.0f
cw_cs7 cs7 0 22.0f
cw_cs8 cs8 0 22.0f
cw_cs9 cs9 0 22.0f
cw_cs10 cs10 0 22.0f
cw_cs11 cs11 0 22.0f
cw_cs12 cs12 0 22.0f
cw_cs13 cs13 0 22.0f
cw_cs14 cs14 0 22.0f
cw_cs15 cs15 0 22.0f
cw_cs16 cs16 0 22.0f
cw_cs17 cs17 0 22.0f
cw_cs18 cs18 0 22.0f
cw_cs19 cs19 0 22.0f
cw_cs20 cs20 0 22.0f
cw_cs21 cs21 0 22.0f
cw_cs22 cs22 0 22.0f
cw_cs23 cs23 0 22.0f
cw_cs24 cs24 0 22.0f
cw_cs25 cs25 0 22.0f
cw_cs26 cs26 0 22.0f
cw_cs27 cs27 0 22.0f
cw_cs28 cs28 0 22.0f
cw_cs29 cs29 0 22.0f
cw_cs30 cs30 0 22.0f
cw_cs31 cs31 0 22.0f

* KLU in place of the default sparse solver, which lost the operating point at ss, 1.14 V and -40 C.
.option method=trap klu
.tran 2p 17n 0 10p

* The rise at 5.5 ns and the fall at 8 ns give the delays.
.control
set num_threads=1
run
let supply = @vdd[dc]
let midpoint = supply/2
set half = "$&midpoint"
meas tran t_fine_rise trig v(comb_out) val=$half rise=2 targ v(fine_in) val=$half rise=2
meas tran t_fine_fall trig v(comb_out) val=$half fall=2 targ v(fine_in) val=$half fall=2
meas tran t_coarse_rise trig v(fine_out) val=$half rise=2 targ v(coarse_in) val=$half rise=2
meas tran t_coarse_fall trig v(fine_out) val=$half fall=2 targ v(coarse_in) val=$half fall=2
meas tran old_coarse_10 find v(qc10) at=7n
meas tran old_fine_2 find v(qf2) at=7n
meas tran held_coarse_10 find v(qc10) at=12.5n
meas tran held_fine_2 find v(qf2) at=12.5n
meas tran new_coarse_10 find v(qc10) at=16.5n
meas tran new_fine_2 find v(qf2) at=16.5n

* SETTLING MARGIN
* Fine 14 to 2 moves qf2 to qf13 low at the falling edge of 13 ns. The margin is the time from the
* last of them crossing mid-rail to that edge entering the fine line. The selects are looked for from
* the move at 7 ns, so a bank that loads early still gives its figures.
meas tran fine_entry when v(fine_in)=$half fall=1 td=12.5n
meas tran select_2 when v(qf2)=$half fall=1 td=7n
meas tran select_3 when v(qf3)=$half fall=1 td=7n
meas tran select_4 when v(qf4)=$half fall=1 td=7n
meas tran select_5 when v(qf5)=$half fall=1 td=7n
meas tran select_6 when v(qf6)=$half fall=1 td=7n
meas tran select_7 when v(qf7)=$half fall=1 td=7n
meas tran select_8 when v(qf8)=$half fall=1 td=7n
meas tran select_9 when v(qf9)=$half fall=1 td=7n
meas tran select_10 when v(qf10)=$half fall=1 td=7n
meas tran select_11 when v(qf11)=$half fall=1 td=7n
meas tran select_12 when v(qf12)=$half fall=1 td=7n
meas tran select_13 when v(qf13)=$half fall=1 td=7n
let selects = vector(12)
let selects[0] = select_2
let selects[1] = select_3
let selects[2] = select_4
let selects[3] = select_5
let selects[4] = select_6
let selects[5] = select_7
let selects[6] = select_8
let selects[7] = select_9
let selects[8] = select_10
let selects[9] = select_11
let selects[10] = select_12
let selects[11] = select_13
let last_select = vecmax(selects)
let settle_margin_ps = (fine_entry - last_select)*1e12
print settle_margin_ps
let code_moved = (old_coarse_10 lt midpoint) * (old_fine_2 gt midpoint) * (held_coarse_10 lt midpoint) * (held_fine_2 gt midpoint) * (new_coarse_10 gt midpoint) * (new_fine_2 lt midpoint)
print code_moved
.endc
.end
