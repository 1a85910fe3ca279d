# Block benches at the corner crossings

Printed by `make crossings` at commit ae3307b, one `signoff sim` for each crossing.

This record is incomplete. The run shared the machine with a `.ci/run` at autogroup nice 19, so it got little
CPU: slow_cold and fast_hot_low ended, and ss_bcs and ff_wcs were stopped before they ended. At fast_hot_low the
blocks bench and the ccdc and bbpd benches passed signoff's 30-minute time-out for want of CPU, so their rows read
"not measured" there for that reason alone. At slow_cold the blocks bench stopped because the select_bank deck
found no operating point (signoff/pending, `crossing_select_bank_op`). The replica against the tree leaf
(`rep_err` of the out_driver bench) read −0.35 ps at slow_cold and +1.15 ps at fast_hot_low. The whole record is
made again with `make crossings` on an otherwise idle machine.

## slow_cold

`signoff sim signoff/crossings.toml ccdc div4 coarse_line fine_line select_bank bbpd pd_buffer edge_combiner out_driver rx_buffer ccdc_overrun code_bank overrun blocks --corner slow_cold --samples 0 -j 3 --out build/crossings/slow_cold` exited with 1.

```
blocks slow_cold: the command of bench blocks exited with 1: narix.bench failed: select_bank: ngspice failed (Error: Transient op failed, timestep too small); see /work/wt/merge/build/crossings/slow_cold/spec/blocks/slow_cold/select_bank.log; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
bbpd slow_cold: p_200=3.2323e-06, offset=7.3047e-12, late_at_early=1, late_at_late=0, retime_edge=2.3567e-08..2.3568e-08, late_read=-4.7486e-07..1.14, offset_after_late=1.0898e-11, offset_after_early=-3.5547e-12, late_off_rail_pct=0.0021053
ccdc slow_cold: supply_200=-0.00033115, ring_3=1.7238e-09, done_late=-1.5913e-06, width_4=5.1099e-10, start_4=3.4622e-09, begin_63=6.5832e-10, begin_1=4.0509e-08, begin_2=4.3664e-08, begin_3=4.7412e-08, begin_4=5.1751e-08, begin_5=5.6682e-08, begin_6=6.2205e-08, begin_7=6.832e-08, begin_8=7.5027e-08, begin_15=8.2325e-08, begin_16=9.3767e-08, begin_31=1.058e-07, begin_32=1.2671e-07, delay_code_63=3.7452e-08, d_63=3.7452e-08, delay_code_1=1.7362e-09, d_1=1.7362e-09, delay_code_2=2.3143e-09, d_2=2.3143e-09, delay_code_3=2.8874e-09, d_3=2.8873e-09, delay_code_4=3.4655e-09, d_4=3.4655e-09, delay_code_5=4.0383e-09, d_5=4.0383e-09 and 21 more
overrun slow_cold: overrun_missed_edges=0, overrun_false_edges=0, overrun_windows_high=3, overrun_windows_low=3
div4 slow_cold: period_400=1e-08, high_400=5.0152e-09, div_reset_max=5.8675e-06, div_b_reset_min=1.14, first_rise=1.095e-08, duty_400=50.152, reset_ok=1, period_50=7.9999e-08, high_50=4.0015e-08, duty_50=50.019, period_25=1.6e-07, high_25=8.0015e-08, duty_25=50.01
coarse_line slow_cold: r_0=1.1642e-10, f_0=1.1998e-10, r_1=2.6192e-10, f_1=2.6721e-10, r_2=4.1473e-10, f_2=4.1576e-10, r_3=5.6028e-10, f_3=5.6457e-10, r_4=7.1244e-10, f_4=7.1312e-10, r_5=8.5791e-10, f_5=8.6222e-10, r_6=1.01e-09, f_6=1.0101e-09, r_7=1.1558e-09, f_7=1.1606e-09, r_8=1.3083e-09, f_8=1.3077e-09, r_9=1.4541e-09, f_9=1.4576e-09, r_10=1.6061e-09, f_10=1.6053e-09, r_11=1.7518e-09, f_11=1.7563e-09, r_12=1.9038e-09, f_12=1.903e-09, r_13=2.0493e-09, f_13=2.0535e-09, r_14=2.2019e-09, f_14=2.2014e-09 and 39 more
fine_line slow_cold: r_0=6.0935e-10, f_0=6.1196e-10, r_1=6.1721e-10, f_1=6.2183e-10, r_2=6.2757e-10, f_2=6.3001e-10, r_3=6.3538e-10, f_3=6.3984e-10, r_4=6.4569e-10, f_4=6.4798e-10, r_5=6.5352e-10, f_5=6.5778e-10, r_6=6.6378e-10, f_6=6.6591e-10, r_7=6.7162e-10, f_7=6.7567e-10, r_8=6.8183e-10, f_8=6.838e-10, r_9=6.8965e-10, f_9=6.9352e-10, r_10=6.9982e-10, f_10=7.0161e-10, r_11=7.0758e-10, f_11=7.113e-10, r_12=7.1771e-10, f_12=7.1935e-10, r_13=7.2542e-10, f_13=7.29e-10, r_14=7.3551e-10, f_14=7.3702e-10 and 40 more
select_bank slow_cold: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 28 more; see build/crossings/slow_cold/spec/select_bank/slow_cold/run.log
pd_buffer slow_cold: t_fe_data=8.8084e-13, t_fe_data_fall=8.7402e-13, t_clk_side=1.6832e-10, t_fb_side=1.7474e-10, added_mismatch=6.4118e-12, t_leaf_fb=-1.1079e-12, t_fe_clk=2.6604e-10, rise_fe=3.9351e-11, rise_fb=9.4104e-11, rise_pd_clk=7.1091e-11, rise_pd_fb=5.7191e-11
edge_combiner slow_cold: t_set=2.6548e-10, t_reset=2.691e-10, rise_norm=6.323e-09, fall_norm=8.8267e-09, next_norm=1.1323e-08, duty_norm=50.073, t_set_inv=2.6795e-10, t_reset_inv=2.7019e-10, rise_inv=8.8252e-09, fall_inv=1.1328e-08, next_inv=1.3825e-08, duty_inv=50.046, t_bypass_rise=4.2444e-10, t_bypass_fall=4.4361e-10, rise_bypass=6.4742e-09, fall_bypass=8.9945e-09, next_bypass=1.1474e-08, duty_bypass=50.407, t_bypass_inv_rise=3.9747e-10, t_bypass_inv_fall=4.2039e-10
out_driver slow_cold: t_drv=1.4074e-10, t_drv_fall=1.4642e-10, t_leaf=6.6765e-10, t_rep=6.673e-10, rep_err=-3.4598e-13, t_leaf_fall=6.4813e-10, t_rep_fall=6.4763e-10, leaf_high=2.4873e-09, leaf_period=5e-09, duty_leaf=49.747, i_drv=-2.9859e-05, i_rep=-7.3977e-05, p_drv=3.4039e-05, p_rep=8.4334e-05, p_200=0.00011837
rx_buffer slow_cold: t_fe=1.1411e-10, t_clk=2.8944e-10, t_clk_fall=3.1188e-10, t_clkb=3.0316e-10, skew_clk=-1.3719e-11, t_pd_clk_fall=1.6442e-10, pd_clk_lead_fall=1.4746e-10, clk_high=2.5223e-09, clk_period=5e-09, duty_clk=50.446, i_rx=-2.2671e-05, p_200=2.5845e-05, min_pulse=2.475e-09, gated_edges=0
ccdc_overrun slow_cold: overrun_hi=0.99998, overrun_lo=0.00025943
code_bank slow_cold: t_cq=3.7089e-10, q_ok=1
row cover_count_50, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: narix.bench failed: select_bank: ngspice failed (Error: Transient op failed, timestep too small); see /work/wt/merge/build/crossings/slow_cold/spec/blocks/slow_cold/select_bank.log; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row cover_count_250, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: narix.bench failed: select_bank: ngspice failed (Error: Transient op failed, timestep too small); see /work/wt/merge/build/crossings/slow_cold/spec/blocks/slow_cold/select_bank.log; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row cover_bypass_250, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: narix.bench failed: select_bank: ngspice failed (Error: Transient op failed, timestep too small); see /work/wt/merge/build/crossings/slow_cold/spec/blocks/slow_cold/select_bank.log; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row cover_bypass_400, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: narix.bench failed: select_bank: ngspice failed (Error: Transient op failed, timestep too small); see /work/wt/merge/build/crossings/slow_cold/spec/blocks/slow_cold/select_bank.log; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row coarse_over_count, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: narix.bench failed: select_bank: ngspice failed (Error: Transient op failed, timestep too small); see /work/wt/merge/build/crossings/slow_cold/spec/blocks/slow_cold/select_bank.log; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row fine_over_coarse, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: narix.bench failed: select_bank: ngspice failed (Error: Transient op failed, timestep too small); see /work/wt/merge/build/crossings/slow_cold/spec/blocks/slow_cold/select_bank.log; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row cover_count_25, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: narix.bench failed: select_bank: ngspice failed (Error: Transient op failed, timestep too small); see /work/wt/merge/build/crossings/slow_cold/spec/blocks/slow_cold/select_bank.log; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row cold_lock_50, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: narix.bench failed: select_bank: ngspice failed (Error: Transient op failed, timestep too small); see /work/wt/merge/build/crossings/slow_cold/spec/blocks/slow_cold/select_bank.log; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row cold_lock_400, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: narix.bench failed: select_bank: ngspice failed (Error: Transient op failed, timestep too small); see /work/wt/merge/build/crossings/slow_cold/spec/blocks/slow_cold/select_bank.log; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row relock_standby, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: narix.bench failed: select_bank: ngspice failed (Error: Transient op failed, timestep too small); see /work/wt/merge/build/crossings/slow_cold/spec/blocks/slow_cold/select_bank.log; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row random_jitter, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: narix.bench failed: select_bank: ngspice failed (Error: Transient op failed, timestep too small); see /work/wt/merge/build/crossings/slow_cold/spec/blocks/slow_cold/select_bank.log; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row cold_lock_25, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: narix.bench failed: select_bank: ngspice failed (Error: Transient op failed, timestep too small); see /work/wt/merge/build/crossings/slow_cold/spec/blocks/slow_cold/select_bank.log; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row bbpd_rail, met on the schematic: 0.00210526 % (at most 10) at slow_cold
row ccdc_count_corners, met on the schematic: 0 (at most 0) at slow_cold
row overrun_window, met on the schematic: 0 (at most 0) at slow_cold
row overrun_false, met on the schematic: 0 (at most 0) at slow_cold
Not a sign-off. Schematic of nx_inv_2, sg13g2_tiehi, sg13g2_nor2_1, sg13g2_dfrbpq_1, sg13g2_inv_1 and 27 more; runs in build/crossings/slow_cold/spec
```

## fast_hot_low

`signoff sim signoff/crossings.toml ccdc div4 coarse_line fine_line select_bank bbpd pd_buffer edge_combiner out_driver rx_buffer ccdc_overrun code_bank overrun blocks --corner fast_hot_low --samples 0 -j 3 --out build/crossings/fast_hot_low` exited with 1.

```
blocks fast_hot_low: the command of bench blocks had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fast_hot_low/spec/blocks/fast_hot_low/command.log
bbpd fast_hot_low: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fast_hot_low/spec/bbpd/fast_hot_low/run.log
ccdc fast_hot_low: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fast_hot_low/spec/ccdc/fast_hot_low/run.log
overrun fast_hot_low: overrun_missed_edges=0, overrun_false_edges=0, overrun_windows_high=3, overrun_windows_low=3
div4 fast_hot_low: period_400=1e-08, high_400=5.0053e-09, div_reset_max=3.2535e-05, div_b_reset_min=1.14, first_rise=1.0814e-08, duty_400=50.053, reset_ok=1, period_50=8e-08, high_50=4.0005e-08, duty_50=50.007, period_25=1.6e-07, high_25=8.0007e-08, duty_25=50.004
coarse_line fast_hot_low: r_0=8.3454e-11, f_0=8.3467e-11, r_1=1.867e-10, f_1=1.8336e-10, r_2=2.8985e-10, f_2=2.8684e-10, r_3=3.9259e-10, f_3=3.891e-10, r_4=4.9625e-10, f_4=4.9286e-10, r_5=5.9911e-10, f_5=5.9559e-10, r_6=7.0285e-10, f_6=6.9895e-10, r_7=8.0535e-10, f_7=8.0168e-10, r_8=9.0886e-10, f_8=9.0492e-10, r_9=1.0115e-09, f_9=1.0068e-09, r_10=1.115e-09, f_10=1.1107e-09, r_11=1.2182e-09, f_11=1.2122e-09, r_12=1.3216e-09, f_12=1.3166e-09, r_13=1.4243e-09, f_13=1.4191e-09, r_14=1.5277e-09, f_14=1.5229e-09 and 39 more
fine_line fast_hot_low: r_0=5.0945e-10, f_0=5.0839e-10, r_1=5.1798e-10, f_1=5.1799e-10, r_2=5.2796e-10, f_2=5.2685e-10, r_3=5.3651e-10, f_3=5.3644e-10, r_4=5.4642e-10, f_4=5.4528e-10, r_5=5.5498e-10, f_5=5.5484e-10, r_6=5.6484e-10, f_6=5.6366e-10, r_7=5.7338e-10, f_7=5.7319e-10, r_8=5.832e-10, f_8=5.8198e-10, r_9=5.9171e-10, f_9=5.9149e-10, r_10=6.0149e-10, f_10=6.0025e-10, r_11=6.0997e-10, f_11=6.0972e-10, r_12=6.197e-10, f_12=6.1843e-10, r_13=6.2812e-10, f_13=6.2786e-10, r_14=6.3781e-10, f_14=6.3653e-10 and 40 more
select_bank fast_hot_low: t_fine_rise=6.0199e-10, t_fine_fall=5.9795e-10, t_coarse_rise=6.6672e-11, t_coarse_fall=6.711e-11, old_coarse_10=2.3365e-05, old_fine_2=1.1398, new_coarse_10=1.14, new_fine_2=-0.0026917, fine_entry=8.7065e-09, select_2=8.5817e-09, select_3=8.5717e-09, select_4=8.5816e-09, select_5=8.5718e-09, select_6=8.5816e-09, select_7=8.5717e-09, select_8=8.5816e-09, select_9=8.5716e-09, select_10=8.5816e-09, select_11=8.5716e-09, select_12=8.5816e-09, select_13=8.5716e-09, settle_margin_ps=124.86, code_moved=1
pd_buffer fast_hot_low: t_fe_data=3.0166e-13, t_fe_data_fall=2.1975e-13, t_clk_side=1.165e-10, t_fb_side=1.1509e-10, added_mismatch=-1.4089e-12, t_leaf_fb=-1.1314e-12, t_fe_clk=1.8358e-10, rise_fe=3.1925e-11, rise_fb=7.1759e-11, rise_pd_clk=6.0789e-11, rise_pd_fb=4.6428e-11
edge_combiner fast_hot_low: t_set=1.6249e-10, t_reset=1.6475e-10, rise_norm=6.211e-09, fall_norm=8.7133e-09, next_norm=1.1211e-08, duty_norm=50.045, t_set_inv=1.6473e-10, t_reset_inv=1.6648e-10, rise_inv=8.7131e-09, fall_inv=1.1215e-08, next_inv=1.3713e-08, duty_inv=50.036, t_bypass_rise=2.6377e-10, t_bypass_fall=2.7535e-10, rise_bypass=6.3046e-09, fall_bypass=8.8191e-09, next_bypass=1.1305e-08, duty_bypass=50.291, t_bypass_inv_rise=2.4167e-10, t_bypass_inv_fall=2.6029e-10
out_driver fast_hot_low: t_drv=1.0025e-10, t_drv_fall=1.0318e-10, t_leaf=4.5237e-10, t_rep=4.5352e-10, rep_err=1.1502e-12, t_leaf_fall=4.3016e-10, t_rep_fall=4.31e-10, leaf_high=2.4834e-09, leaf_period=5e-09, duty_leaf=49.667, i_drv=-3.149e-05, i_rep=-8.826e-05, p_drv=3.5898e-05, p_rep=0.00010062, p_200=0.00013651
rx_buffer fast_hot_low: t_fe=8.1827e-11, t_clk=1.9894e-10, t_clk_fall=2.1585e-10, t_clkb=2.0278e-10, skew_clk=-3.8312e-12, t_pd_clk_fall=1.1244e-10, pd_clk_lead_fall=1.0341e-10, clk_high=2.5146e-09, clk_period=5e-09, duty_clk=50.292, i_rx=-2.3738e-05, p_200=2.7061e-05, min_pulse=2.485e-09, gated_edges=0
ccdc_overrun fast_hot_low: overrun_hi=0.99997, overrun_lo=0.00035848
code_bank fast_hot_low: t_cq=1.9907e-10, q_ok=1
row cover_count_50, not measured: 1 of 1 runs gave no value: at fast_hot_low, the command of bench blocks had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fast_hot_low/spec/blocks/fast_hot_low/command.log
row cover_count_250, not measured: 1 of 1 runs gave no value: at fast_hot_low, the command of bench blocks had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fast_hot_low/spec/blocks/fast_hot_low/command.log
row cover_bypass_250, not measured: 1 of 1 runs gave no value: at fast_hot_low, the command of bench blocks had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fast_hot_low/spec/blocks/fast_hot_low/command.log
row cover_bypass_400, not measured: 1 of 1 runs gave no value: at fast_hot_low, the command of bench blocks had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fast_hot_low/spec/blocks/fast_hot_low/command.log
row coarse_over_count, not measured: 1 of 1 runs gave no value: at fast_hot_low, the command of bench blocks had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fast_hot_low/spec/blocks/fast_hot_low/command.log
row fine_over_coarse, not measured: 1 of 1 runs gave no value: at fast_hot_low, the command of bench blocks had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fast_hot_low/spec/blocks/fast_hot_low/command.log
row cover_count_25, not measured: 1 of 1 runs gave no value: at fast_hot_low, the command of bench blocks had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fast_hot_low/spec/blocks/fast_hot_low/command.log
row cold_lock_50, not measured: 1 of 1 runs gave no value: at fast_hot_low, the command of bench blocks had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fast_hot_low/spec/blocks/fast_hot_low/command.log
row cold_lock_400, not measured: 1 of 1 runs gave no value: at fast_hot_low, the command of bench blocks had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fast_hot_low/spec/blocks/fast_hot_low/command.log
row relock_standby, not measured: 1 of 1 runs gave no value: at fast_hot_low, the command of bench blocks had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fast_hot_low/spec/blocks/fast_hot_low/command.log
row random_jitter, not measured: 1 of 1 runs gave no value: at fast_hot_low, the command of bench blocks had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fast_hot_low/spec/blocks/fast_hot_low/command.log
row cold_lock_25, not measured: 1 of 1 runs gave no value: at fast_hot_low, the command of bench blocks had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fast_hot_low/spec/blocks/fast_hot_low/command.log
row bbpd_rail, not measured: 1 of 1 runs gave no value: at fast_hot_low, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fast_hot_low/spec/bbpd/fast_hot_low/run.log
row ccdc_count_corners, not measured: 1 of 1 runs gave no value: at fast_hot_low, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fast_hot_low/spec/ccdc/fast_hot_low/run.log
row overrun_window, met on the schematic: 0 (at most 0) at fast_hot_low
row overrun_false, met on the schematic: 0 (at most 0) at fast_hot_low
Not a sign-off. Schematic of nx_inv_2, sg13g2_tiehi, sg13g2_nor2_1, sg13g2_dfrbpq_1, sg13g2_inv_1 and 27 more; runs in build/crossings/fast_hot_low/spec
```
