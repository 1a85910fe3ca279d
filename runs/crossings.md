# Block benches at the corner crossings

Printed by `make crossings` at commit 81923c6, one `signoff sim` for each configuration and crossing.

## slow_cold, crossings

`signoff sim signoff/crossings.toml ccdc div4 coarse_line fine_line select_bank bbpd pd_buffer edge_combiner out_driver rx_buffer ccdc_overrun code_bank overrun blocks --corner slow_cold --samples 0 -j 3 --out build/crossings/crossings/slow_cold` exited with 1.

```
blocks slow_cold: span_count_25_ns=40.599, span_count_50_ns=22.163, span_count_250_ns=6.0343, span_bypass_250_ns=4.8832, span_bypass_400_ns=4.8832, coarse_range_per_count_step=7.972, fine_range_per_coarse_step=1.7733, cold_lock_50_cycles=344, cold_lock_400_cycles=228, cold_lock_25_cycles=360, relock_200_cycles=100
bbpd slow_cold: p_200=3.2323e-06, offset=7.3047e-12, late_at_early=1, late_at_late=0, retime_edge=2.3567e-08..2.3568e-08, late_read=-4.7486e-07..1.14, offset_after_late=1.0898e-11, offset_after_early=-3.5547e-12, late_off_rail_pct=0.0021053
ccdc slow_cold: supply_200=-0.00033115, ring_3=1.7238e-09, done_late=-1.5913e-06, width_4=5.1099e-10, start_4=3.4622e-09, begin_63=6.5832e-10, begin_1=4.0509e-08, begin_2=4.3664e-08, begin_3=4.7412e-08, begin_4=5.1751e-08, begin_5=5.6682e-08, begin_6=6.2205e-08, begin_7=6.832e-08, begin_8=7.5027e-08, begin_15=8.2325e-08, begin_16=9.3767e-08, begin_31=1.058e-07, begin_32=1.2671e-07, delay_code_63=3.7452e-08, d_63=3.7452e-08, delay_code_1=1.7362e-09, d_1=1.7362e-09, delay_code_2=2.3143e-09, d_2=2.3143e-09, delay_code_3=2.8874e-09, d_3=2.8873e-09, delay_code_4=3.4655e-09, d_4=3.4655e-09, delay_code_5=4.0383e-09, d_5=4.0383e-09 and 21 more
overrun slow_cold: overrun_missed_edges=0, overrun_false_edges=0, overrun_windows_high=3, overrun_windows_low=3
div4 slow_cold: period_400=1e-08, high_400=5.0152e-09, div_reset_max=5.8675e-06, div_b_reset_min=1.14, first_rise=1.095e-08, duty_400=50.152, reset_ok=1, period_50=7.9999e-08, high_50=4.0015e-08, duty_50=50.019, period_25=1.6e-07, high_25=8.0015e-08, duty_25=50.01
coarse_line slow_cold: r_0=1.1642e-10, f_0=1.1998e-10, r_1=2.6192e-10, f_1=2.6721e-10, r_2=4.1473e-10, f_2=4.1576e-10, r_3=5.6028e-10, f_3=5.6457e-10, r_4=7.1244e-10, f_4=7.1312e-10, r_5=8.5791e-10, f_5=8.6222e-10, r_6=1.01e-09, f_6=1.0101e-09, r_7=1.1558e-09, f_7=1.1606e-09, r_8=1.3083e-09, f_8=1.3077e-09, r_9=1.4541e-09, f_9=1.4576e-09, r_10=1.6061e-09, f_10=1.6053e-09, r_11=1.7518e-09, f_11=1.7563e-09, r_12=1.9038e-09, f_12=1.903e-09, r_13=2.0493e-09, f_13=2.0535e-09, r_14=2.2019e-09, f_14=2.2014e-09 and 39 more
fine_line slow_cold: r_0=6.0935e-10, f_0=6.1196e-10, r_1=6.1721e-10, f_1=6.2183e-10, r_2=6.2757e-10, f_2=6.3001e-10, r_3=6.3538e-10, f_3=6.3984e-10, r_4=6.4569e-10, f_4=6.4798e-10, r_5=6.5352e-10, f_5=6.5778e-10, r_6=6.6378e-10, f_6=6.6591e-10, r_7=6.7162e-10, f_7=6.7567e-10, r_8=6.8183e-10, f_8=6.838e-10, r_9=6.8965e-10, f_9=6.9352e-10, r_10=6.9982e-10, f_10=7.0161e-10, r_11=7.0758e-10, f_11=7.113e-10, r_12=7.1771e-10, f_12=7.1935e-10, r_13=7.2542e-10, f_13=7.29e-10, r_14=7.3551e-10, f_14=7.3702e-10 and 40 more
select_bank slow_cold: t_fine_rise=8.9995e-10, t_fine_fall=8.9643e-10, t_coarse_rise=9.5161e-11, t_coarse_fall=9.8419e-11, old_coarse_10=-5.2352e-06, old_fine_2=1.1351, new_coarse_10=1.1416, new_fine_2=0.0013291, fine_entry=9.0434e-09, select_2=8.8601e-09, select_3=8.8455e-09, select_4=8.86e-09, select_5=8.8457e-09, select_6=8.86e-09, select_7=8.8455e-09, select_8=8.86e-09, select_9=8.8454e-09, select_10=8.86e-09, select_11=8.8454e-09, select_12=8.8601e-09, select_13=8.8454e-09, settle_margin_ps=183.34, code_moved=1
pd_buffer slow_cold: t_fe_data=8.8084e-13, t_fe_data_fall=8.7402e-13, t_clk_side=1.6832e-10, t_fb_side=1.7474e-10, added_mismatch=6.4118e-12, t_leaf_fb=-1.1079e-12, t_fe_clk=2.6604e-10, rise_fe=3.9351e-11, rise_fb=9.4104e-11, rise_pd_clk=7.1091e-11, rise_pd_fb=5.7191e-11
edge_combiner slow_cold: t_set=2.6548e-10, t_reset=2.691e-10, rise_norm=6.323e-09, fall_norm=8.8267e-09, next_norm=1.1323e-08, duty_norm=50.073, t_set_inv=2.6795e-10, t_reset_inv=2.7019e-10, rise_inv=8.8252e-09, fall_inv=1.1328e-08, next_inv=1.3825e-08, duty_inv=50.046, t_bypass_rise=4.2444e-10, t_bypass_fall=4.4361e-10, rise_bypass=6.4742e-09, fall_bypass=8.9945e-09, next_bypass=1.1474e-08, duty_bypass=50.407, t_bypass_inv_rise=3.9747e-10, t_bypass_inv_fall=4.2039e-10
out_driver slow_cold: t_drv=1.4074e-10, t_drv_fall=1.4642e-10, t_leaf=6.6765e-10, t_rep=6.673e-10, rep_err=-3.4598e-13, t_leaf_fall=6.4813e-10, t_rep_fall=6.4763e-10, leaf_high=2.4873e-09, leaf_period=5e-09, duty_leaf=49.747, i_drv=-2.9859e-05, i_rep=-7.3977e-05, p_drv=3.4039e-05, p_rep=8.4334e-05, p_200=0.00011837
rx_buffer slow_cold: t_fe=1.1411e-10, t_clk=2.8944e-10, t_clk_fall=3.1188e-10, t_clkb=3.0316e-10, skew_clk=-1.3719e-11, t_pd_clk_fall=1.6442e-10, pd_clk_lead_fall=1.4746e-10, clk_high=2.5223e-09, clk_period=5e-09, duty_clk=50.446, i_rx=-2.2671e-05, p_200=2.5845e-05, min_pulse=2.475e-09, gated_edges=0
ccdc_overrun slow_cold: overrun_hi=0.99998, overrun_lo=0.00025943
code_bank slow_cold: t_cq=3.7089e-10, q_ok=1
row cover_count_50, met on the schematic: 22.1634 ns (at least 10) at slow_cold
row cover_count_250, met on the schematic: 6.03434 ns (at least 2) at slow_cold
row cover_bypass_250, met on the schematic: 4.88321 ns (at least 2) at slow_cold
row cover_bypass_400, met on the schematic: 4.88321 ns (at least 1.25) at slow_cold
row coarse_over_count, met on the schematic: 7.97203 (at least 1.2) at slow_cold
row fine_over_coarse, met on the schematic: 1.77327 (at least 1.2) at slow_cold
row cover_count_25, met on the schematic: 40.5992 ns (at least 20) at slow_cold
row cold_lock_50, met on the schematic: 344 cycles (at most 512) at slow_cold
row cold_lock_400, met on the schematic: 228 cycles (at most 512) at slow_cold
row relock_standby, met on the schematic: 100 cycles (at most 256) at slow_cold
row random_jitter, not measured: 1 of 1 runs gave no value: at slow_cold, no line 'rj_200_ps = number' was printed (only: span_count_25_ns, span_count_50_ns, span_count_250_ns, span_bypass_250_ns, span_bypass_400_ns, coarse_range_per_count_step, fine_range_per_coarse_step, cold_lock_50_cycles and 3 more); see build/crossings/crossings/slow_cold/spec/blocks/slow_cold/command.log
row cold_lock_25, met on the schematic: 360 cycles (at most 512) at slow_cold
row bbpd_rail, met on the schematic: 0.00210526 % (at most 10) at slow_cold
row bbpd_sense_early, met on the schematic: 1 (at least 1) at slow_cold
row bbpd_sense_late, met on the schematic: 0 (at most 0) at slow_cold
row ccdc_count_corners, met on the schematic: 0 (at most 0) at slow_cold
row overrun_window, met on the schematic: 0 (at most 0) at slow_cold
row overrun_false, met on the schematic: 0 (at most 0) at slow_cold
Not a sign-off. Schematic of nx_inv_2, sg13g2_tiehi, sg13g2_nor2_1, sg13g2_dfrbpq_1, sg13g2_inv_1 and 27 more; runs in build/crossings/crossings/slow_cold/spec
```

## slow_cold, fine_line_crossings

`signoff sim signoff/fine_line_crossings.toml fine --corner slow_cold --samples 0 -j 3 --out build/crossings/fine_line_crossings/slow_cold` exited with 1.

```
fine slow_cold: c_9=2.2496e-09, r_0=6.0923e-10, c_10=2.4017e-09, c_13=2.8439e-09, c_14=2.9958e-09, c_27=4.9237e-09, c_28=5.077e-09, r_31=8.8351e-10, fine_range=2.7428e-10, step_typ=1.5333e-10, step_slow=1.5192e-10, step_fast=1.5216e-10, coarse_step=1.5333e-10, range_per_coarse_step=1.7888
row fine_over_coarse_drawn, met: 1.788847 (at least 1.2) at slow_cold
row fine_over_coarse_search, missed: 1.788847 (at least 2.1) at slow_cold
Not a sign-off. Extracted netlists; runs in build/crossings/fine_line_crossings/slow_cold/spec
```

## fast_hot_low, crossings

`signoff sim signoff/crossings.toml ccdc div4 coarse_line fine_line select_bank bbpd pd_buffer edge_combiner out_driver rx_buffer ccdc_overrun code_bank overrun blocks --corner fast_hot_low --samples 0 -j 3 --out build/crossings/crossings/fast_hot_low` exited with 1.

```
blocks fast_hot_low: span_count_25_ns=32.532, span_count_50_ns=21.284, span_count_250_ns=5.3494, span_bypass_250_ns=3.4749, span_bypass_400_ns=3.4749, coarse_range_per_count_step=6.8131, fine_range_per_coarse_step=2.6886, cold_lock_50_cycles=348, cold_lock_400_cycles=212, cold_lock_25_cycles=360, relock_200_cycles=104
bbpd fast_hot_low: p_200=3.7968e-06, offset=-2.9297e-12, late_at_early=1, late_at_late=0, retime_edge=2.3558e-08..2.3558e-08, late_read=2.4651e-05..1.14, offset_after_late=5.5078e-12, offset_after_early=-6.2891e-12, late_off_rail_pct=0.0021807
ccdc fast_hot_low: supply_200=-0.00034866, ring_3=1.4042e-09, done_late=1.9322e-05, width_4=4.2296e-10, start_4=2.7188e-09, begin_63=6.4975e-10, begin_1=3.327e-08, begin_2=3.5999e-08, begin_3=3.9209e-08, begin_4=4.2902e-08, begin_5=4.7077e-08, begin_6=5.1734e-08, begin_7=5.6874e-08, begin_8=6.2495e-08, begin_15=6.8598e-08, begin_16=7.8077e-08, begin_31=8.8037e-08, begin_32=1.0523e-07, delay_code_63=3.0373e-08, d_63=3.0373e-08, delay_code_1=1.3154e-09, d_1=1.3154e-09, delay_code_2=1.7836e-09, d_2=1.7835e-09, delay_code_3=2.2525e-09, d_3=2.2525e-09, delay_code_4=2.7209e-09, d_4=2.7209e-09, delay_code_5=3.1898e-09, d_5=3.1898e-09 and 21 more
overrun fast_hot_low: overrun_missed_edges=0, overrun_false_edges=0, overrun_windows_high=3, overrun_windows_low=3
div4 fast_hot_low: period_400=1e-08, high_400=5.0053e-09, div_reset_max=3.2535e-05, div_b_reset_min=1.14, first_rise=1.0814e-08, duty_400=50.053, reset_ok=1, period_50=8e-08, high_50=4.0005e-08, duty_50=50.007, period_25=1.6e-07, high_25=8.0007e-08, duty_25=50.004
coarse_line fast_hot_low: r_0=8.3454e-11, f_0=8.3467e-11, r_1=1.867e-10, f_1=1.8336e-10, r_2=2.8985e-10, f_2=2.8684e-10, r_3=3.9259e-10, f_3=3.891e-10, r_4=4.9625e-10, f_4=4.9286e-10, r_5=5.9911e-10, f_5=5.9559e-10, r_6=7.0285e-10, f_6=6.9895e-10, r_7=8.0535e-10, f_7=8.0168e-10, r_8=9.0886e-10, f_8=9.0492e-10, r_9=1.0115e-09, f_9=1.0068e-09, r_10=1.115e-09, f_10=1.1107e-09, r_11=1.2182e-09, f_11=1.2122e-09, r_12=1.3216e-09, f_12=1.3166e-09, r_13=1.4243e-09, f_13=1.4191e-09, r_14=1.5277e-09, f_14=1.5229e-09 and 39 more
fine_line fast_hot_low: r_0=5.0945e-10, f_0=5.0839e-10, r_1=5.1798e-10, f_1=5.1799e-10, r_2=5.2796e-10, f_2=5.2685e-10, r_3=5.3651e-10, f_3=5.3644e-10, r_4=5.4642e-10, f_4=5.4528e-10, r_5=5.5498e-10, f_5=5.5484e-10, r_6=5.6484e-10, f_6=5.6366e-10, r_7=5.7338e-10, f_7=5.7319e-10, r_8=5.832e-10, f_8=5.8198e-10, r_9=5.9171e-10, f_9=5.9149e-10, r_10=6.0149e-10, f_10=6.0025e-10, r_11=6.0997e-10, f_11=6.0972e-10, r_12=6.197e-10, f_12=6.1843e-10, r_13=6.2812e-10, f_13=6.2786e-10, r_14=6.3781e-10, f_14=6.3653e-10 and 40 more
select_bank fast_hot_low: t_fine_rise=6.0199e-10, t_fine_fall=5.9795e-10, t_coarse_rise=6.6672e-11, t_coarse_fall=6.711e-11, old_coarse_10=2.3364e-05, old_fine_2=1.1398, new_coarse_10=1.14, new_fine_2=-0.0026917, fine_entry=8.7065e-09, select_2=8.5817e-09, select_3=8.5717e-09, select_4=8.5816e-09, select_5=8.5718e-09, select_6=8.5816e-09, select_7=8.5717e-09, select_8=8.5816e-09, select_9=8.5716e-09, select_10=8.5816e-09, select_11=8.5716e-09, select_12=8.5816e-09, select_13=8.5716e-09, settle_margin_ps=124.86, code_moved=1
pd_buffer fast_hot_low: t_fe_data=3.0166e-13, t_fe_data_fall=2.1975e-13, t_clk_side=1.165e-10, t_fb_side=1.1509e-10, added_mismatch=-1.4089e-12, t_leaf_fb=-1.1314e-12, t_fe_clk=1.8358e-10, rise_fe=3.1925e-11, rise_fb=7.1759e-11, rise_pd_clk=6.0789e-11, rise_pd_fb=4.6428e-11
edge_combiner fast_hot_low: t_set=1.6249e-10, t_reset=1.6475e-10, rise_norm=6.211e-09, fall_norm=8.7133e-09, next_norm=1.1211e-08, duty_norm=50.045, t_set_inv=1.6473e-10, t_reset_inv=1.6648e-10, rise_inv=8.7131e-09, fall_inv=1.1215e-08, next_inv=1.3713e-08, duty_inv=50.036, t_bypass_rise=2.6377e-10, t_bypass_fall=2.7535e-10, rise_bypass=6.3046e-09, fall_bypass=8.8191e-09, next_bypass=1.1305e-08, duty_bypass=50.291, t_bypass_inv_rise=2.4167e-10, t_bypass_inv_fall=2.6029e-10
out_driver fast_hot_low: t_drv=1.0025e-10, t_drv_fall=1.0318e-10, t_leaf=4.5237e-10, t_rep=4.5352e-10, rep_err=1.1502e-12, t_leaf_fall=4.3016e-10, t_rep_fall=4.31e-10, leaf_high=2.4834e-09, leaf_period=5e-09, duty_leaf=49.667, i_drv=-3.149e-05, i_rep=-8.826e-05, p_drv=3.5898e-05, p_rep=0.00010062, p_200=0.00013651
rx_buffer fast_hot_low: t_fe=8.1827e-11, t_clk=1.9894e-10, t_clk_fall=2.1585e-10, t_clkb=2.0278e-10, skew_clk=-3.8312e-12, t_pd_clk_fall=1.1244e-10, pd_clk_lead_fall=1.0341e-10, clk_high=2.5146e-09, clk_period=5e-09, duty_clk=50.292, i_rx=-2.3738e-05, p_200=2.7061e-05, min_pulse=2.485e-09, gated_edges=0
ccdc_overrun fast_hot_low: overrun_hi=0.99997, overrun_lo=0.00035848
code_bank fast_hot_low: t_cq=1.9907e-10, q_ok=1
row cover_count_50, met on the schematic: 21.2838 ns (at least 10) at fast_hot_low
row cover_count_250, met on the schematic: 5.3494 ns (at least 2) at fast_hot_low
row cover_bypass_250, met on the schematic: 3.47494 ns (at least 2) at fast_hot_low
row cover_bypass_400, met on the schematic: 3.47494 ns (at least 1.25) at fast_hot_low
row coarse_over_count, met on the schematic: 6.81311 (at least 1.2) at fast_hot_low
row fine_over_coarse, met on the schematic: 2.6886 (at least 1.2) at fast_hot_low
row cover_count_25, met on the schematic: 32.5322 ns (at least 20) at fast_hot_low
row cold_lock_50, met on the schematic: 348 cycles (at most 512) at fast_hot_low
row cold_lock_400, met on the schematic: 212 cycles (at most 512) at fast_hot_low
row relock_standby, met on the schematic: 104 cycles (at most 256) at fast_hot_low
row random_jitter, not measured: 1 of 1 runs gave no value: at fast_hot_low, no line 'rj_200_ps = number' was printed (only: span_count_25_ns, span_count_50_ns, span_count_250_ns, span_bypass_250_ns, span_bypass_400_ns, coarse_range_per_count_step, fine_range_per_coarse_step, cold_lock_50_cycles and 3 more); see build/crossings/crossings/fast_hot_low/spec/blocks/fast_hot_low/command.log
row cold_lock_25, met on the schematic: 360 cycles (at most 512) at fast_hot_low
row bbpd_rail, met on the schematic: 0.00218066 % (at most 10) at fast_hot_low
row bbpd_sense_early, met on the schematic: 1 (at least 1) at fast_hot_low
row bbpd_sense_late, met on the schematic: 0 (at most 0) at fast_hot_low
row ccdc_count_corners, met on the schematic: 0 (at most 0) at fast_hot_low
row overrun_window, met on the schematic: 0 (at most 0) at fast_hot_low
row overrun_false, met on the schematic: 0 (at most 0) at fast_hot_low
Not a sign-off. Schematic of nx_inv_2, sg13g2_tiehi, sg13g2_nor2_1, sg13g2_dfrbpq_1, sg13g2_inv_1 and 27 more; runs in build/crossings/crossings/fast_hot_low/spec
```

## fast_hot_low, fine_line_crossings

`signoff sim signoff/fine_line_crossings.toml fine --corner fast_hot_low --samples 0 -j 3 --out build/crossings/fine_line_crossings/fast_hot_low` exited with 0.

```
fine fast_hot_low: c_9=1.6453e-09, r_0=5.0938e-10, c_10=1.748e-09, c_13=2.0544e-09, c_14=2.1571e-09, c_27=3.486e-09, c_28=3.5891e-09, r_31=7.8924e-10, fine_range=2.7985e-10, step_typ=1.0313e-10, step_slow=1.0273e-10, step_fast=1.0269e-10, coarse_step=1.0313e-10, range_per_coarse_step=2.7136
row fine_over_coarse_drawn, met: 2.71361 (at least 1.2) at fast_hot_low
row fine_over_coarse_search, met: 2.71361 (at least 2.1) at fast_hot_low
Not a sign-off. Extracted netlists; runs in build/crossings/fine_line_crossings/fast_hot_low/spec
```

## ss_bcs, crossings

`signoff sim signoff/crossings.toml ccdc div4 coarse_line fine_line select_bank bbpd pd_buffer edge_combiner out_driver rx_buffer ccdc_overrun code_bank overrun blocks --corner ss_bcs --samples 0 -j 3 --out build/crossings/crossings/ss_bcs` exited with 1.

```
blocks ss_bcs: span_count_25_ns=41.87, span_count_50_ns=22.13, span_count_250_ns=5.7954, span_bypass_250_ns=5.1152, span_bypass_400_ns=5.1152, coarse_range_per_count_step=7.0175, fine_range_per_coarse_step=2.14, cold_lock_50_cycles=332, cold_lock_400_cycles=228, cold_lock_25_cycles=348, relock_200_cycles=104
bbpd ss_bcs: p_200=3.3928e-06, offset=5.0781e-13, late_at_early=1, late_at_late=0, retime_edge=2.3568e-08..2.3569e-08, late_read=2.9066e-07..1.14, offset_after_late=9.5703e-12, offset_after_early=-5.8984e-12, late_off_rail_pct=0.00087719
ccdc ss_bcs: supply_200=-0.00032151, ring_3=2.0323e-09, done_late=0.01615, width_4=6.0968e-10, start_4=3.9809e-09, begin_63=6.5815e-10, begin_1=4.7288e-08, begin_2=5.0657e-08, begin_3=5.4724e-08, begin_4=5.9488e-08, begin_5=6.495e-08, begin_6=7.111e-08, begin_7=7.7968e-08, begin_8=8.5523e-08, begin_15=9.3777e-08, begin_16=1.0691e-07, begin_31=1.2075e-07, begin_32=1.4505e-07, delay_code_63=4.4154e-08, d_63=4.4154e-08, delay_code_1=1.9528e-09, d_1=1.9528e-09, delay_code_2=2.6329e-09, d_2=2.6329e-09, delay_code_3=3.3136e-09, d_3=3.3136e-09, delay_code_4=3.9938e-09, d_4=3.9938e-09, delay_code_5=4.6743e-09, d_5=4.6743e-09 and 21 more
overrun ss_bcs: overrun_missed_edges=0, overrun_false_edges=0, overrun_windows_high=3, overrun_windows_low=3
div4 ss_bcs: period_400=1e-08, high_400=5.0141e-09, div_reset_max=7.2416e-06, div_b_reset_min=1.14, first_rise=1.0956e-08, duty_400=50.141, reset_ok=1, period_50=8e-08, high_50=4.0014e-08, duty_50=50.017, period_25=1.6e-07, high_25=8.0014e-08, duty_25=50.009
coarse_line ss_bcs: r_0=1.2376e-10, f_0=1.2486e-10, r_1=2.7504e-10, f_1=2.7797e-10, r_2=4.3274e-10, f_2=4.3134e-10, r_3=5.8328e-10, f_3=5.8646e-10, r_4=7.4139e-10, f_4=7.3985e-10, r_5=8.9225e-10, f_5=8.9464e-10, r_6=1.0499e-09, f_6=1.0464e-09, r_7=1.2007e-09, f_7=1.2026e-09, r_8=1.3587e-09, f_8=1.3557e-09, r_9=1.5093e-09, f_9=1.5114e-09, r_10=1.6671e-09, f_10=1.6639e-09, r_11=1.8181e-09, f_11=1.8191e-09, r_12=1.9759e-09, f_12=1.9725e-09, r_13=2.1262e-09, f_13=2.1284e-09, r_14=2.2844e-09, f_14=2.2813e-09 and 39 more
fine_line ss_bcs: r_0=7.1571e-10, f_0=7.1704e-10, r_1=7.2592e-10, f_1=7.2885e-10, r_2=7.383e-10, f_2=7.395e-10, r_3=7.4847e-10, f_3=7.5126e-10, r_4=7.6077e-10, f_4=7.6186e-10, r_5=7.7091e-10, f_5=7.7358e-10, r_6=7.8317e-10, f_6=7.8414e-10, r_7=7.9327e-10, f_7=7.9581e-10, r_8=8.0545e-10, f_8=8.0632e-10, r_9=8.1552e-10, f_9=8.1793e-10, r_10=8.2761e-10, f_10=8.2841e-10, r_11=8.3764e-10, f_11=8.3997e-10, r_12=8.4967e-10, f_12=8.504e-10, r_13=8.5966e-10, f_13=8.6192e-10, r_14=8.7165e-10, f_14=8.7231e-10 and 40 more
select_bank ss_bcs: t_fine_rise=9.2898e-10, t_fine_fall=9.2421e-10, t_coarse_rise=9.9823e-11, t_coarse_fall=1.0201e-10, old_coarse_10=3.4888e-06, old_fine_2=1.1234, new_coarse_10=1.1421, new_fine_2=0.0030576, fine_entry=9.0732e-09, select_2=8.8828e-09, select_3=8.8675e-09, select_4=8.8827e-09, select_5=8.8678e-09, select_6=8.8827e-09, select_7=8.8675e-09, select_8=8.8827e-09, select_9=8.8674e-09, select_10=8.8827e-09, select_11=8.8674e-09, select_12=8.8827e-09, select_13=8.8674e-09, settle_margin_ps=190.42, code_moved=1
pd_buffer ss_bcs: t_fe_data=6.7183e-13, t_fe_data_fall=6.8229e-13, t_clk_side=1.752e-10, t_fb_side=1.772e-10, added_mismatch=2.003e-12, t_leaf_fb=-1.3128e-12, t_fe_clk=2.7718e-10, rise_fe=4.4509e-11, rise_fb=1.0227e-10, rise_pd_clk=8.2782e-11, rise_pd_fb=6.4311e-11
edge_combiner ss_bcs: t_set=2.6467e-10, t_reset=2.671e-10, rise_norm=6.3219e-09, fall_norm=8.8244e-09, next_norm=1.1322e-08, duty_norm=50.049, t_set_inv=2.6746e-10, t_reset_inv=2.6908e-10, rise_inv=8.8245e-09, fall_inv=1.1326e-08, next_inv=1.3824e-08, duty_inv=50.034, t_bypass_rise=4.1715e-10, t_bypass_fall=4.38e-10, rise_bypass=6.4656e-09, fall_bypass=8.988e-09, next_bypass=1.1466e-08, duty_bypass=50.447, t_bypass_inv_rise=3.8819e-10, t_bypass_inv_fall=4.1527e-10
out_driver ss_bcs: t_drv=1.4857e-10, t_drv_fall=1.5383e-10, t_leaf=5.9826e-10, t_rep=5.9888e-10, rep_err=6.2169e-13, t_leaf_fall=5.7952e-10, t_rep_fall=5.7982e-10, leaf_high=2.4881e-09, leaf_period=5e-09, duty_leaf=49.762, i_drv=-2.975e-05, i_rep=-7.504e-05, p_drv=3.3915e-05, p_rep=8.5545e-05, p_200=0.00011946
rx_buffer ss_bcs: t_fe=1.1438e-10, t_clk=3.0185e-10, t_clk_fall=3.2819e-10, t_clkb=3.1451e-10, skew_clk=-1.2664e-11, t_pd_clk_fall=1.6988e-10, pd_clk_lead_fall=1.5831e-10, clk_high=2.5258e-09, clk_period=5e-09, duty_clk=50.515, i_rx=-2.2581e-05, p_200=2.5742e-05, min_pulse=2.475e-09, gated_edges=0
ccdc_overrun ss_bcs: overrun_hi=0.99996, overrun_lo=0.00033126
code_bank ss_bcs: t_cq=3.0362e-10, q_ok=1
row cover_count_50, met on the schematic: 22.1297 ns (at least 10) at ss_bcs
row cover_count_250, met on the schematic: 5.79535 ns (at least 2) at ss_bcs
row cover_bypass_250, met on the schematic: 5.11524 ns (at least 2) at ss_bcs
row cover_bypass_400, met on the schematic: 5.11524 ns (at least 1.25) at ss_bcs
row coarse_over_count, met on the schematic: 7.01746 (at least 1.2) at ss_bcs
row fine_over_coarse, met on the schematic: 2.14003 (at least 1.2) at ss_bcs
row cover_count_25, met on the schematic: 41.8699 ns (at least 20) at ss_bcs
row cold_lock_50, met on the schematic: 332 cycles (at most 512) at ss_bcs
row cold_lock_400, met on the schematic: 228 cycles (at most 512) at ss_bcs
row relock_standby, met on the schematic: 104 cycles (at most 256) at ss_bcs
row random_jitter, not measured: 1 of 1 runs gave no value: at ss_bcs, no line 'rj_200_ps = number' was printed (only: span_count_25_ns, span_count_50_ns, span_count_250_ns, span_bypass_250_ns, span_bypass_400_ns, coarse_range_per_count_step, fine_range_per_coarse_step, cold_lock_50_cycles and 3 more); see build/crossings/crossings/ss_bcs/spec/blocks/ss_bcs/command.log
row cold_lock_25, met on the schematic: 348 cycles (at most 512) at ss_bcs
row bbpd_rail, met on the schematic: 0.000877193 % (at most 10) at ss_bcs
row bbpd_sense_early, met on the schematic: 1 (at least 1) at ss_bcs
row bbpd_sense_late, met on the schematic: 0 (at most 0) at ss_bcs
row ccdc_count_corners, met on the schematic: 0 (at most 0) at ss_bcs
row overrun_window, met on the schematic: 0 (at most 0) at ss_bcs
row overrun_false, met on the schematic: 0 (at most 0) at ss_bcs
Not a sign-off. Schematic of nx_inv_2, sg13g2_tiehi, sg13g2_nor2_1, sg13g2_dfrbpq_1, sg13g2_inv_1 and 27 more; runs in build/crossings/crossings/ss_bcs/spec
```

## ss_bcs, fine_line_crossings

`signoff sim signoff/fine_line_crossings.toml fine --corner ss_bcs --samples 0 -j 3 --out build/crossings/fine_line_crossings/ss_bcs` exited with 0.

```
fine ss_bcs: c_9=2.4193e-09, r_0=7.1562e-10, c_10=2.5764e-09, c_13=3.0344e-09, c_14=3.1917e-09, c_27=5.1883e-09, c_28=5.3457e-09, r_31=1.054e-09, fine_range=3.3837e-10, step_typ=1.5743e-10, step_slow=1.5722e-10, step_fast=1.5708e-10, coarse_step=1.5743e-10, range_per_coarse_step=2.1493
row fine_over_coarse_drawn, met: 2.149324 (at least 1.2) at ss_bcs
row fine_over_coarse_search, met: 2.149324 (at least 2.1) at ss_bcs
Not a sign-off. Extracted netlists; runs in build/crossings/fine_line_crossings/ss_bcs/spec
```

## ff_wcs, crossings

`signoff sim signoff/crossings.toml ccdc div4 coarse_line fine_line select_bank bbpd pd_buffer edge_combiner out_driver rx_buffer ccdc_overrun code_bank overrun blocks --corner ff_wcs --samples 0 -j 3 --out build/crossings/crossings/ff_wcs` exited with 1.

```
blocks ff_wcs: span_count_25_ns=22.779, span_count_50_ns=21.161, span_count_250_ns=5.2956, span_bypass_250_ns=2.7049, span_bypass_400_ns=2.7049, coarse_range_per_count_step=7.7575, fine_range_per_coarse_step=2.2904, cold_lock_50_cycles=348, cold_lock_400_cycles=212, cold_lock_25_cycles=364, relock_200_cycles=108
bbpd ff_wcs: p_200=4.3766e-06, offset=1.2891e-12, late_at_early=1, late_at_late=0, retime_edge=2.3554e-08..2.3554e-08, late_read=8.8671e-08..1.26, offset_after_late=5.9766e-12, offset_after_early=-3.5547e-12, late_off_rail_pct=1.2649e-05
ccdc ff_wcs: supply_200=-0.00037606, ring_3=9.7903e-10, done_late=1.3693e-07, width_4=2.918e-10, start_4=1.9389e-09, begin_63=6.4792e-10, begin_1=2.3858e-08, begin_2=2.6228e-08, begin_3=2.8933e-08, begin_4=3.1975e-08, begin_5=3.5353e-08, begin_6=3.9067e-08, begin_7=4.3118e-08, begin_8=4.7504e-08, begin_15=5.2227e-08, begin_16=5.9302e-08, begin_31=6.6714e-08, begin_32=7.9168e-08, delay_code_63=2.1027e-08, d_63=2.1027e-08, delay_code_1=9.5255e-10, d_1=9.5255e-10, delay_code_2=1.2765e-09, d_2=1.2765e-09, delay_code_3=1.6003e-09, d_3=1.6003e-09, delay_code_4=1.9245e-09, d_4=1.9245e-09, delay_code_5=2.248e-09, d_5=2.248e-09 and 21 more
overrun ff_wcs: overrun_missed_edges=0, overrun_false_edges=0, overrun_windows_high=3, overrun_windows_low=3
div4 ff_wcs: period_400=1e-08, high_400=5.0083e-09, div_reset_max=1.165e-05, div_b_reset_min=1.26, first_rise=1.0756e-08, duty_400=50.083, reset_ok=1, period_50=8e-08, high_50=4.0008e-08, duty_50=50.011, period_25=1.6e-07, high_25=8.0009e-08, duty_25=50.006
coarse_line ff_wcs: r_0=6.5157e-11, f_0=6.635e-11, r_1=1.4616e-10, f_1=1.4537e-10, r_2=2.2852e-10, f_2=2.2694e-10, r_3=3.084e-10, f_3=3.0798e-10, r_4=3.9002e-10, f_4=3.8957e-10, r_5=4.7058e-10, f_5=4.6991e-10, r_6=5.534e-10, f_6=5.5133e-10, r_7=6.3333e-10, f_7=6.3226e-10, r_8=7.1521e-10, f_8=7.1429e-10, r_9=7.9573e-10, f_9=7.9491e-10, r_10=8.7838e-10, f_10=8.764e-10, r_11=9.5836e-10, f_11=9.565e-10, r_12=1.0403e-09, f_12=1.0376e-09, r_13=1.1206e-09, f_13=1.119e-09, r_14=1.2031e-09, f_14=1.2004e-09 and 39 more
fine_line ff_wcs: r_0=3.5127e-10, f_0=3.5253e-10, r_1=3.5671e-10, f_1=3.5949e-10, r_2=3.6386e-10, f_2=3.651e-10, r_3=3.6939e-10, f_3=3.7198e-10, r_4=3.7654e-10, f_4=3.7767e-10, r_5=3.8189e-10, f_5=3.8446e-10, r_6=3.8912e-10, f_6=3.9012e-10, r_7=3.9436e-10, f_7=3.9696e-10, r_8=4.0153e-10, f_8=4.025e-10, r_9=4.0696e-10, f_9=4.0936e-10, r_10=4.1393e-10, f_10=4.149e-10, r_11=4.1938e-10, f_11=4.2169e-10, r_12=4.264e-10, f_12=4.273e-10, r_13=4.3168e-10, f_13=4.34e-10, r_14=4.3876e-10, f_14=4.3957e-10 and 40 more
select_bank ff_wcs: t_fine_rise=4.7444e-10, t_fine_fall=4.7249e-10, t_coarse_rise=5.1844e-11, t_coarse_fall=5.2967e-11, old_coarse_10=0.010207, old_fine_2=1.26, new_coarse_10=1.26, new_fine_2=-1.2192e-05, fine_entry=8.5676e-09, select_2=8.4719e-09, select_3=8.4642e-09, select_4=8.4719e-09, select_5=8.4643e-09, select_6=8.4719e-09, select_7=8.4642e-09, select_8=8.4719e-09, select_9=8.4641e-09, select_10=8.4719e-09, select_11=8.4641e-09, select_12=8.4719e-09, select_13=8.4641e-09, settle_margin_ps=95.707, code_moved=1
pd_buffer ff_wcs: t_fe_data=3.1328e-13, t_fe_data_fall=2.5954e-13, t_clk_side=9.0156e-11, t_fb_side=9.2116e-11, added_mismatch=1.9605e-12, t_leaf_fb=-8.9269e-13, t_fe_clk=1.441e-10, rise_fe=2.4389e-11, rise_fb=5.6845e-11, rise_pd_clk=4.5427e-11, rise_pd_fb=3.5091e-11
edge_combiner ff_wcs: t_set=1.3155e-10, t_reset=1.3294e-10, rise_norm=6.1783e-09, fall_norm=8.6797e-09, next_norm=1.1178e-08, duty_norm=50.028, t_set_inv=1.331e-10, t_reset_inv=1.3388e-10, rise_inv=8.6797e-09, fall_inv=1.1181e-08, next_inv=1.368e-08, duty_inv=50.016, t_bypass_rise=2.1267e-10, t_bypass_fall=2.2161e-10, rise_bypass=6.2525e-09, fall_bypass=8.7636e-09, next_bypass=1.1253e-08, duty_bypass=50.222, t_bypass_inv_rise=1.9654e-10, t_bypass_inv_fall=2.0826e-10
out_driver ff_wcs: t_drv=7.8515e-11, t_drv_fall=8.123e-11, t_leaf=4.4625e-10, t_rep=4.4681e-10, rep_err=5.5758e-13, t_leaf_fall=4.2657e-10, t_rep_fall=4.2695e-10, leaf_high=2.4845e-09, leaf_period=5e-09, duty_leaf=49.691, i_drv=-3.4929e-05, i_rep=-9.1484e-05, p_drv=4.401e-05, p_rep=0.00011527, p_200=0.00015928
rx_buffer ff_wcs: t_fe=7.0756e-11, t_clk=1.5624e-10, t_clk_fall=1.6625e-10, t_clkb=1.5991e-10, skew_clk=-3.6769e-12, t_pd_clk_fall=8.9422e-11, pd_clk_lead_fall=7.6823e-11, clk_high=2.5088e-09, clk_period=5e-09, duty_clk=50.177, i_rx=-2.6138e-05, p_200=3.2934e-05, min_pulse=2.49e-09, gated_edges=0
ccdc_overrun ff_wcs: overrun_hi=0.99999, overrun_lo=0.00042492
code_bank ff_wcs: t_cq=1.8434e-10, q_ok=1
row cover_count_50, met on the schematic: 21.1607 ns (at least 10) at ff_wcs
row cover_count_250, met on the schematic: 5.2956 ns (at least 2) at ff_wcs
row cover_bypass_250, met on the schematic: 2.70489 ns (at least 2) at ff_wcs
row cover_bypass_400, met on the schematic: 2.70489 ns (at least 1.25) at ff_wcs
row coarse_over_count, met on the schematic: 7.75747 (at least 1.2) at ff_wcs
row fine_over_coarse, met on the schematic: 2.29045 (at least 1.2) at ff_wcs
row cover_count_25, met on the schematic: 22.7795 ns (at least 20) at ff_wcs
row cold_lock_50, met on the schematic: 348 cycles (at most 512) at ff_wcs
row cold_lock_400, met on the schematic: 212 cycles (at most 512) at ff_wcs
row relock_standby, met on the schematic: 108 cycles (at most 256) at ff_wcs
row random_jitter, not measured: 1 of 1 runs gave no value: at ff_wcs, no line 'rj_200_ps = number' was printed (only: span_count_25_ns, span_count_50_ns, span_count_250_ns, span_bypass_250_ns, span_bypass_400_ns, coarse_range_per_count_step, fine_range_per_coarse_step, cold_lock_50_cycles and 3 more); see build/crossings/crossings/ff_wcs/spec/blocks/ff_wcs/command.log
row cold_lock_25, met on the schematic: 364 cycles (at most 512) at ff_wcs
row bbpd_rail, met on the schematic: 1.26486e-05 % (at most 10) at ff_wcs
row bbpd_sense_early, met on the schematic: 1 (at least 1) at ff_wcs
row bbpd_sense_late, met on the schematic: 0 (at most 0) at ff_wcs
row ccdc_count_corners, met on the schematic: 0 (at most 0) at ff_wcs
row overrun_window, met on the schematic: 0 (at most 0) at ff_wcs
row overrun_false, met on the schematic: 0 (at most 0) at ff_wcs
Not a sign-off. Schematic of nx_inv_2, sg13g2_tiehi, sg13g2_nor2_1, sg13g2_dfrbpq_1, sg13g2_inv_1 and 27 more; runs in build/crossings/crossings/ff_wcs/spec
```

## ff_wcs, fine_line_crossings

`signoff sim signoff/fine_line_crossings.toml fine --corner ff_wcs --samples 0 -j 3 --out build/crossings/fine_line_crossings/ff_wcs` exited with 0.

```
fine ff_wcs: c_9=1.2407e-09, r_0=3.512e-10, c_10=1.3221e-09, c_13=1.5616e-09, c_14=1.643e-09, c_27=2.6845e-09, c_28=2.766e-09, r_31=5.4089e-10, fine_range=1.8969e-10, step_typ=8.152e-11, step_slow=8.147e-11, step_fast=8.148e-11, coarse_step=8.152e-11, range_per_coarse_step=2.3269
row fine_over_coarse_drawn, met: 2.326917 (at least 1.2) at ff_wcs
row fine_over_coarse_search, met: 2.326917 (at least 2.1) at ff_wcs
Not a sign-off. Extracted netlists; runs in build/crossings/fine_line_crossings/ff_wcs/spec
```
