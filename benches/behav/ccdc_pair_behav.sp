* Behavioural cell pair for the settling run, in one co-simulation with the controller
* ngspice runs one co-simulation in a process, and the pair is the one place in the core where the
* cells sit, so the controller's nets reach it as globals (the deck declares the ctl_ nets global).
* The compiled model narix_settle_cosim must sit in the folder ngspice runs in.
.subckt ccdc_pair trig_a trig_b rst c0 c1 c2 c3 c4 c5 done_a done_b overrun_a overrun_b vdd vss
asense [ctl_clk_div ctl_rst_n ctl_pd_late ctl_overrun ctl_boot trig_a trig_b rst c5 c4 c3 c2 c1 c0]
+ [d_clk_div d_rst_n d_pd_late d_overrun d_boot d_trig_a d_trig_b d_rst d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] pair_sense
acosim [d_clk_div d_rst_n d_pd_late d_overrun d_boot d_trig_a d_trig_b d_rst d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [
+ d_ctl_run d_ctl_count5 d_ctl_count4 d_ctl_count3 d_ctl_count2 d_ctl_count1 d_ctl_count0 d_ctl_invert d_ctl_bypass d_ctl_cs31 d_ctl_cs30 d_ctl_cs29
+ d_ctl_cs28 d_ctl_cs27 d_ctl_cs26 d_ctl_cs25 d_ctl_cs24 d_ctl_cs23 d_ctl_cs22 d_ctl_cs21 d_ctl_cs20 d_ctl_cs19 d_ctl_cs18 d_ctl_cs17
+ d_ctl_cs16 d_ctl_cs15 d_ctl_cs14 d_ctl_cs13 d_ctl_cs12 d_ctl_cs11 d_ctl_cs10 d_ctl_cs9 d_ctl_cs8 d_ctl_cs7 d_ctl_cs6 d_ctl_cs5
+ d_ctl_cs4 d_ctl_cs3 d_ctl_cs2 d_ctl_cs1 d_ctl_cs0 d_ctl_fs30 d_ctl_fs29 d_ctl_fs28 d_ctl_fs27 d_ctl_fs26 d_ctl_fs25 d_ctl_fs24
+ d_ctl_fs23 d_ctl_fs22 d_ctl_fs21 d_ctl_fs20 d_ctl_fs19 d_ctl_fs18 d_ctl_fs17 d_ctl_fs16 d_ctl_fs15 d_ctl_fs14 d_ctl_fs13 d_ctl_fs12
+ d_ctl_fs11 d_ctl_fs10 d_ctl_fs9 d_ctl_fs8 d_ctl_fs7 d_ctl_fs6 d_ctl_fs5 d_ctl_fs4 d_ctl_fs3 d_ctl_fs2 d_ctl_fs1 d_ctl_fs0
+ d_ctl_locked d_ctl_tracking
+ d_done_a d_overrun_a d_done_b d_overrun_b d_ctl_sel_ready
+ ] pair_cosim
adrive_logic [
+ d_ctl_run d_ctl_count5 d_ctl_count4 d_ctl_count3 d_ctl_count2 d_ctl_count1 d_ctl_count0 d_ctl_invert d_ctl_bypass d_ctl_cs31 d_ctl_cs30 d_ctl_cs29
+ d_ctl_cs28 d_ctl_cs27 d_ctl_cs26 d_ctl_cs25 d_ctl_cs24 d_ctl_cs23 d_ctl_cs22 d_ctl_cs21 d_ctl_cs20 d_ctl_cs19 d_ctl_cs18 d_ctl_cs17
+ d_ctl_cs16 d_ctl_cs15 d_ctl_cs14 d_ctl_cs13 d_ctl_cs12 d_ctl_cs11 d_ctl_cs10 d_ctl_cs9 d_ctl_cs8 d_ctl_cs7 d_ctl_cs6 d_ctl_cs5
+ d_ctl_cs4 d_ctl_cs3 d_ctl_cs2 d_ctl_cs1 d_ctl_cs0 d_ctl_fs30 d_ctl_fs29 d_ctl_fs28 d_ctl_fs27 d_ctl_fs26 d_ctl_fs25 d_ctl_fs24
+ d_ctl_fs23 d_ctl_fs22 d_ctl_fs21 d_ctl_fs20 d_ctl_fs19 d_ctl_fs18 d_ctl_fs17 d_ctl_fs16 d_ctl_fs15 d_ctl_fs14 d_ctl_fs13 d_ctl_fs12
+ d_ctl_fs11 d_ctl_fs10 d_ctl_fs9 d_ctl_fs8 d_ctl_fs7 d_ctl_fs6 d_ctl_fs5 d_ctl_fs4 d_ctl_fs3 d_ctl_fs2 d_ctl_fs1 d_ctl_fs0
+ d_ctl_locked d_ctl_tracking d_ctl_sel_ready
+ ] [
+ ctl_run ctl_count5 ctl_count4 ctl_count3 ctl_count2 ctl_count1 ctl_count0 ctl_invert ctl_bypass ctl_cs31 ctl_cs30 ctl_cs29
+ ctl_cs28 ctl_cs27 ctl_cs26 ctl_cs25 ctl_cs24 ctl_cs23 ctl_cs22 ctl_cs21 ctl_cs20 ctl_cs19 ctl_cs18 ctl_cs17
+ ctl_cs16 ctl_cs15 ctl_cs14 ctl_cs13 ctl_cs12 ctl_cs11 ctl_cs10 ctl_cs9 ctl_cs8 ctl_cs7 ctl_cs6 ctl_cs5
+ ctl_cs4 ctl_cs3 ctl_cs2 ctl_cs1 ctl_cs0 ctl_fs30 ctl_fs29 ctl_fs28 ctl_fs27 ctl_fs26 ctl_fs25 ctl_fs24
+ ctl_fs23 ctl_fs22 ctl_fs21 ctl_fs20 ctl_fs19 ctl_fs18 ctl_fs17 ctl_fs16 ctl_fs15 ctl_fs14 ctl_fs13 ctl_fs12
+ ctl_fs11 ctl_fs10 ctl_fs9 ctl_fs8 ctl_fs7 ctl_fs6 ctl_fs5 ctl_fs4 ctl_fs3 ctl_fs2 ctl_fs1 ctl_fs0
+ ctl_locked ctl_tracking ctl_sel_ready
+ ] pair_logic
adrive_cells [d_done_a d_overrun_a d_done_b d_overrun_b] [done_a overrun_a done_b overrun_b] pair_cells
* Both thresholds sit at vdd/2, because a band between them gives X and 0 -> X -> 1 is two edges.
.model pair_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model pair_cosim d_cosim(simulation="ivlng" sim_args=["narix_settle_cosim"] delay=1p)
.model pair_logic dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=40p t_fall=40p)
* done ramps as long as the transistor cell's flop edge in the held-code run (done_ramp, set by the loop bench).
.model pair_cells dac_bridge(out_low=0 out_high={vdd} t_rise={done_ramp} t_fall={done_ramp})
* TRIGGER LOADS
* In the transistor cell, trig clocks the start flop and the overrun flop. The receiver's clk and clk_b
* keep that load here, or their edges and the cells' starts come early. Each stand-in flop sits in reset.
xload_a1 load_a1 trig_a vss vss vdd vss sg13g2_dfrbpq_1
xload_a2 load_a2 trig_a vss vss vdd vss sg13g2_dfrbpq_1
xload_b1 load_b1 trig_b vss vss vdd vss sg13g2_dfrbpq_1
xload_b2 load_b2 trig_b vss vss vdd vss sg13g2_dfrbpq_1
.ends ccdc_pair
