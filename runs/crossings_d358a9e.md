# Crossings of commit d358a9e, in part

At slow_cold every block bench and the blocks bench ran through `make crossings CROSSING_JOBS=2`, which was stopped before the drawn line's bench and the other crossings to leave the machine to CI. At the other crossings only the out_driver, pd_buffer and select_bank benches ran, one `signoff sim` each, after CI. The drawn fine line's bench did not run at any crossing here; runs/crossings.md holds the last whole record (commit 81923c6).

## slow_cold, crossings

```
blocks slow_cold: span_count_25_ns=40.599, span_count_50_ns=22.163, span_count_250_ns=6.0344, span_bypass_250_ns=4.8833, span_bypass_400_ns=4.8833, coarse_range_per_count_step=7.9721, fine_range_per_coarse_step=1.773, cold_lock_50_cycles=344, cold_lock_400_cycles=228, cold_lock_25_cycles=360, relock_200_cycles=108
select_bank slow_cold: t_fine_rise=9.0011e-10, t_fine_fall=8.9635e-10, t_coarse_rise=9.517e-11, t_coarse_fall=9.8796e-11, old_coarse_10=-0.00013329, old_fine_2=1.137, held_coarse_10=3.9651e-06, held_fine_2=1.14, new_coarse_10=1.14, new_fine_2=-3.2485e-05, fine_entry=1.4044e-08, select_2=1.3906e-08, select_3=1.3891e-08, select_4=1.3906e-08, select_5=1.3891e-08, select_6=1.3906e-08, select_7=1.3891e-08, select_8=1.3906e-08, select_9=1.3891e-08, select_10=1.3906e-08, select_11=1.3891e-08, select_12=1.3906e-08, select_13=1.3891e-08, settle_margin_ps=137.78, code_moved=1
out_driver slow_cold: t_drv=1.665e-10, t_drv_fall=1.6616e-10, t_leaf=3.768e-10, t_rep=3.8006e-10, rep_err=3.2551e-12, rep_err_ps=3.2551, rise_fb=3.1579e-11, rise_leaf=6.9566e-11, rise_fe=1.8889e-11, t_leaf_fall=3.67e-10, t_rep_fall=3.8373e-10, rep_err_fall=1.6734e-11, leaf_high=2.4889e-09, leaf_period=5e-09, duty_leaf=49.778, i_drv=-3.382e-05, i_rep=-9.972e-05, p_drv=3.8554e-05, p_rep=0.00011368, p_200=0.00015223
pd_buffer slow_cold: t_fe_data=5.616e-13, t_fe_data_fall=4.7746e-13, t_clk_side=1.1699e-10, t_fb_side=1.1657e-10, added_mismatch=-4.1917e-13, added_mismatch_ps=-0.41917, t_leaf_fb=-4.1265e-12, t_fe_clk=3.0325e-10, rise_fe=3.8749e-11, rise_fb=3.141e-11, rise_pd_clk=3.6578e-11, rise_pd_fb=3.5894e-11
bbpd slow_cold: fe_edge=6.1739e-09..2.1174e-08, fb_edge=6.5066e-09..2.1507e-08, rise_fe=3.8552e-11, rise_fb=3.115e-11, p_200=3.2013e-06, offset=9.5703e-12, late_at_early=1, late_at_late=0, retime_edge=2.3793e-08..2.3793e-08, late_read=-2.3185e-07..1.14, offset_after_late=1.3242e-11, offset_after_early=-5.0781e-13, late_off_rail_pct=0.0015789
ccdc slow_cold: supply_200=-0.00033115, ring_3=1.7238e-09, done_late=-1.5913e-06, width_4=5.1099e-10, start_4=3.4622e-09, begin_63=6.5832e-10, begin_1=4.0509e-08, begin_2=4.3664e-08, begin_3=4.7412e-08, begin_4=5.1751e-08, begin_5=5.6682e-08, begin_6=6.2205e-08, begin_7=6.832e-08, begin_8=7.5027e-08, begin_15=8.2325e-08, begin_16=9.3767e-08, begin_31=1.058e-07, begin_32=1.2671e-07, delay_code_63=3.7452e-08, d_63=3.7452e-08, delay_code_1=1.7362e-09, d_1=1.7362e-09, delay_code_2=2.3143e-09, d_2=2.3143e-09, delay_code_3=2.8874e-09, d_3=2.8873e-09, delay_code_4=3.4655e-09, d_4=3.4655e-09, delay_code_5=4.0383e-09, d_5=4.0383e-09 and 21 more
overrun slow_cold: overrun_missed_edges=0, overrun_false_edges=0, overrun_windows_high=3, overrun_windows_low=3
div4 slow_cold: period_400=1e-08, high_400=5.0152e-09, div_reset_max=5.8675e-06, div_b_reset_min=1.14, first_rise=1.095e-08, duty_400=50.152, reset_ok=1, period_50=7.9999e-08, high_50=4.0015e-08, duty_50=50.019, period_25=1.6e-07, high_25=8.0015e-08, duty_25=50.01
coarse_line slow_cold: r_0=1.2148e-10, f_0=1.2658e-10, r_1=2.6731e-10, f_1=2.7426e-10, r_2=4.2002e-10, f_2=4.226e-10, r_3=5.6563e-10, f_3=5.7161e-10, r_4=7.178e-10, f_4=7.2043e-10, r_5=8.6332e-10, f_5=8.6942e-10, r_6=1.0153e-09, f_6=1.0174e-09, r_7=1.161e-09, f_7=1.1678e-09, r_8=1.3135e-09, f_8=1.3146e-09, r_9=1.4593e-09, f_9=1.4643e-09, r_10=1.6115e-09, f_10=1.6124e-09, r_11=1.7571e-09, f_11=1.7633e-09, r_12=1.9092e-09, f_12=1.9109e-09, r_13=2.0546e-09, f_13=2.0613e-09, r_14=2.2072e-09, f_14=2.2089e-09 and 39 more
fine_line slow_cold: r_0=6.0935e-10, f_0=6.1196e-10, r_1=6.1721e-10, f_1=6.2183e-10, r_2=6.2757e-10, f_2=6.3001e-10, r_3=6.3538e-10, f_3=6.3984e-10, r_4=6.4569e-10, f_4=6.4798e-10, r_5=6.5352e-10, f_5=6.5778e-10, r_6=6.6378e-10, f_6=6.6591e-10, r_7=6.7162e-10, f_7=6.7567e-10, r_8=6.8183e-10, f_8=6.838e-10, r_9=6.8965e-10, f_9=6.9352e-10, r_10=6.9982e-10, f_10=7.0161e-10, r_11=7.0758e-10, f_11=7.113e-10, r_12=7.1771e-10, f_12=7.1935e-10, r_13=7.2542e-10, f_13=7.29e-10, r_14=7.3551e-10, f_14=7.3702e-10 and 40 more
edge_combiner slow_cold: t_set=2.6548e-10, t_reset=2.691e-10, rise_norm=6.323e-09, fall_norm=8.8267e-09, next_norm=1.1323e-08, duty_norm=50.073, t_set_inv=2.6795e-10, t_reset_inv=2.7019e-10, rise_inv=8.8252e-09, fall_inv=1.1328e-08, next_inv=1.3825e-08, duty_inv=50.046, t_bypass_rise=4.2444e-10, t_bypass_fall=4.4361e-10, rise_bypass=6.4742e-09, fall_bypass=8.9945e-09, next_bypass=1.1474e-08, duty_bypass=50.407, t_bypass_inv_rise=3.9747e-10, t_bypass_inv_fall=4.2039e-10
rx_buffer slow_cold: t_fe=1.1379e-10, t_clk=3.2665e-10, t_clk_fall=3.5634e-10, t_clkb=3.4763e-10, skew_clk=-2.098e-11, t_pd_clk_fall=1.1981e-10, pd_clk_lead_fall=2.3653e-10, clk_high=2.5295e-09, clk_period=5e-09, duty_clk=50.59, i_rx=-2.1475e-05, p_200=2.4482e-05, min_pulse=2.47e-09, gated_edges=0
ccdc_overrun slow_cold: overrun_hi=0.99998, overrun_lo=0.00025943
code_bank slow_cold: t_cq=3.7089e-10, q_ok=1
row cover_count_50, met on the schematic: 22.1634 ns (at least 10) at slow_cold
row cover_count_250, met on the schematic: 6.03438 ns (at least 2) at slow_cold
row cover_bypass_250, met on the schematic: 4.88325 ns (at least 2) at slow_cold
row cover_bypass_400, met on the schematic: 4.88325 ns (at least 1.25) at slow_cold
row coarse_over_count, met on the schematic: 7.97209 (at least 1.2) at slow_cold
row fine_over_coarse, met on the schematic: 1.77299 (at least 1.2) at slow_cold
row cover_count_25, met on the schematic: 40.5992 ns (at least 20) at slow_cold
row cold_lock_50, met on the schematic: 344 cycles (at most 512) at slow_cold
row cold_lock_400, met on the schematic: 228 cycles (at most 512) at slow_cold
row relock_standby, met on the schematic: 108 cycles (at most 256) at slow_cold
row random_jitter, not measured: 1 of 1 runs gave no value: at slow_cold, no line 'rj_200_ps = number' was printed (only: span_count_25_ns, span_count_50_ns, span_count_250_ns, span_bypass_250_ns, span_bypass_400_ns, coarse_range_per_count_step, fine_range_per_coarse_step, cold_lock_50_cycles and 3 more); see build/crossings/crossings/slow_cold/spec/blocks/slow_cold/command.log
row cold_lock_25, met on the schematic: 360 cycles (at most 512) at slow_cold
row select_bank_load_edge, met on the schematic: 1 (at least 1) at slow_cold
row rep_err, met on the schematic: 3.25514 ps (at least -5, at most 5) at slow_cold
row added_mismatch, met on the schematic: -0.419166 ps (at least -5, at most 5) at slow_cold
row settle_margin, met on the schematic: 137.78 ps (at least 50) at slow_cold
row bbpd_rail, met on the schematic: 0.00157895 % (at most 10) at slow_cold
row bbpd_sense_early, met on the schematic: 1 (at least 1) at slow_cold
row bbpd_sense_late, met on the schematic: 0 (at most 0) at slow_cold
row ccdc_count_corners, met on the schematic: 0 (at most 0) at slow_cold
row overrun_window, met on the schematic: 0 (at most 0) at slow_cold
row overrun_false, met on the schematic: 0 (at most 0) at slow_cold
Not a sign-off. Schematic of nx_inv_2, sg13g2_tiehi, sg13g2_nor2_1, sg13g2_dfrbpq_1, sg13g2_inv_1 and 29 more; runs in build/crossings/crossings/slow_cold/spec
```

## fast_hot_low

`signoff sim signoff/crossings.toml out_driver pd_buffer select_bank --corner fast_hot_low --samples 0 -j 1`

```
select_bank fast_hot_low: t_fine_rise=6.023e-10, t_fine_fall=5.9777e-10, t_coarse_rise=6.6631e-11, t_coarse_fall=6.769e-11, old_coarse_10=2.4997e-05, old_fine_2=1.1399, held_coarse_10=0.0092452, held_fine_2=1.14, new_coarse_10=1.14, new_fine_2=-0.0026932, fine_entry=1.3707e-08, select_2=1.3622e-08, select_3=1.3611e-08, select_4=1.3622e-08, select_5=1.3611e-08, select_6=1.3622e-08, select_7=1.3611e-08, select_8=1.3622e-08, select_9=1.3611e-08, select_10=1.3622e-08, select_11=1.3611e-08, select_12=1.3622e-08, select_13=1.3611e-08, settle_margin_ps=85.01, code_moved=1
out_driver fast_hot_low: t_drv=1.1692e-10, t_drv_fall=1.1783e-10, t_leaf=2.5595e-10, t_rep=2.5573e-10, rep_err=-2.2123e-13, rep_err_ps=-0.22123, rise_fb=3.1711e-11, rise_leaf=6.0184e-11, rise_fe=1.7849e-11, t_leaf_fall=2.4573e-10, t_rep_fall=2.5957e-10, rep_err_fall=1.3837e-11, leaf_high=2.4924e-09, leaf_period=5e-09, duty_leaf=49.848, i_drv=-3.5481e-05, i_rep=-0.00011081, p_drv=4.0449e-05, p_rep=0.00012632, p_200=0.00016677
pd_buffer fast_hot_low: t_fe_data=9.3001e-15, t_fe_data_fall=-1.562e-13, t_clk_side=7.9266e-11, t_fb_side=8.1305e-11, added_mismatch=2.0393e-12, added_mismatch_ps=2.0393, t_leaf_fb=6.9672e-13, t_fe_clk=2.1211e-10, rise_fe=3.1114e-11, rise_fb=3.0881e-11, rise_pd_clk=3.0717e-11, rise_pd_fb=3.0399e-11
row select_bank_load_edge, met on the schematic: 1 (at least 1) at fast_hot_low
row rep_err, met on the schematic: -0.221232 ps (at least -5, at most 5) at fast_hot_low
row added_mismatch, met on the schematic: 2.03933 ps (at least -5, at most 5) at fast_hot_low
row settle_margin, met on the schematic: 85.01 ps (at least 50) at fast_hot_low
Not a sign-off. Schematic of nx_inv_2, nx_coarse_cell, nx_inv_8, sg13g2_buf_8, sg13g2_buf_4 and 16 more; runs in /tmp/xc_fast_hot_low/spec
```

## ss_bcs

`signoff sim signoff/crossings.toml out_driver pd_buffer select_bank --corner ss_bcs --samples 0 -j 1`

```
select_bank ss_bcs: t_fine_rise=9.2929e-10, t_fine_fall=9.2395e-10, t_coarse_rise=9.9862e-11, t_coarse_fall=1.026e-10, old_coarse_10=-0.00026568, old_fine_2=1.1268, held_coarse_10=8.0796e-07, held_fine_2=1.1398, new_coarse_10=1.14, new_fine_2=-6.1148e-05, fine_entry=1.4073e-08, select_2=1.3931e-08, select_3=1.3915e-08, select_4=1.3931e-08, select_5=1.3915e-08, select_6=1.3931e-08, select_7=1.3915e-08, select_8=1.3931e-08, select_9=1.3914e-08, select_10=1.3931e-08, select_11=1.3914e-08, select_12=1.3931e-08, select_13=1.3915e-08, settle_margin_ps=142.72, code_moved=1
out_driver ss_bcs: t_drv=1.7518e-10, t_drv_fall=1.7511e-10, t_leaf=3.8403e-10, t_rep=3.813e-10, rep_err=-2.7344e-12, rep_err_ps=-2.7344, rise_fb=3.731e-11, rise_leaf=8.0666e-11, rise_fe=2.1489e-11, t_leaf_fall=3.7225e-10, t_rep_fall=3.8702e-10, rep_err_fall=1.4763e-11, leaf_high=2.4877e-09, leaf_period=5e-09, duty_leaf=49.754, i_drv=-3.3711e-05, i_rep=-9.9738e-05, p_drv=3.843e-05, p_rep=0.0001137, p_200=0.00015213
pd_buffer ss_bcs: t_fe_data=2.7974e-13, t_fe_data_fall=1.8756e-13, t_clk_side=1.2067e-10, t_fb_side=1.1997e-10, added_mismatch=-6.9374e-13, added_mismatch_ps=-0.69374, t_leaf_fb=2.6225e-12, t_fe_clk=3.1658e-10, rise_fe=4.3552e-11, rise_fb=3.6947e-11, rise_pd_clk=4.3553e-11, rise_pd_fb=4.1034e-11
row select_bank_load_edge, met on the schematic: 1 (at least 1) at ss_bcs
row rep_err, met on the schematic: -2.73441 ps (at least -5, at most 5) at ss_bcs
row added_mismatch, met on the schematic: -0.693742 ps (at least -5, at most 5) at ss_bcs
row settle_margin, met on the schematic: 142.72 ps (at least 50) at ss_bcs
Not a sign-off. Schematic of nx_inv_2, nx_coarse_cell, nx_inv_8, sg13g2_buf_8, sg13g2_buf_4 and 16 more; runs in /tmp/xc_ss_bcs/spec
```

## ff_wcs

`signoff sim signoff/crossings.toml out_driver pd_buffer select_bank --corner ff_wcs --samples 0 -j 1`

```
select_bank ff_wcs: t_fine_rise=4.745e-10, t_fine_fall=4.7238e-10, t_coarse_rise=5.1884e-11, t_coarse_fall=5.3307e-11, old_coarse_10=0.0069153, old_fine_2=1.26, held_coarse_10=3.266e-07, held_fine_2=1.26, new_coarse_10=1.26, new_fine_2=-1.2182e-05, fine_entry=1.3568e-08, select_2=1.3505e-08, select_3=1.3497e-08, select_4=1.3505e-08, select_5=1.3497e-08, select_6=1.3505e-08, select_7=1.3497e-08, select_8=1.3505e-08, select_9=1.3497e-08, select_10=1.3505e-08, select_11=1.3497e-08, select_12=1.3505e-08, select_13=1.3497e-08, settle_margin_ps=62.6, code_moved=1
out_driver ff_wcs: t_drv=9.1556e-11, t_drv_fall=9.1734e-11, t_leaf=2.0578e-10, t_rep=2.1027e-10, rep_err=4.4902e-12, rep_err_ps=4.4902, rise_fb=2.5486e-11, rise_leaf=4.6715e-11, rise_fe=1.5507e-11, t_leaf_fall=1.9929e-10, t_rep_fall=2.1284e-10, rep_err_fall=1.3548e-11, leaf_high=2.4937e-09, leaf_period=5e-09, duty_leaf=49.875, i_drv=-3.9327e-05, i_rep=-0.00011802, p_drv=4.9552e-05, p_rep=0.00014871, p_200=0.00019826
pd_buffer ff_wcs: t_fe_data=1.1405e-13, t_fe_data_fall=6.9354e-16, t_clk_side=6.2298e-11, t_fb_side=6.5393e-11, added_mismatch=3.0956e-12, added_mismatch_ps=3.0956, t_leaf_fb=-4.3068e-12, t_fe_clk=1.6608e-10, rise_fe=2.3791e-11, rise_fb=2.5264e-11, rise_pd_clk=2.2867e-11, rise_pd_fb=2.2833e-11
row select_bank_load_edge, met on the schematic: 1 (at least 1) at ff_wcs
row rep_err, met on the schematic: 4.49022 ps (at least -5, at most 5) at ff_wcs
row added_mismatch, met on the schematic: 3.09564 ps (at least -5, at most 5) at ff_wcs
row settle_margin, met on the schematic: 62.6 ps (at least 50) at ff_wcs
Not a sign-off. Schematic of nx_inv_2, nx_coarse_cell, nx_inv_8, sg13g2_buf_8, sg13g2_buf_4 and 16 more; runs in /tmp/xc_ff_wcs/spec
```

## metal_high

`signoff sim signoff/crossings.toml out_driver pd_buffer select_bank --corner metal_high --samples 0 -j 1`

```
select_bank metal_high: t_fine_rise=6.5608e-10, t_fine_fall=6.5425e-10, t_coarse_rise=7.1053e-11, t_coarse_fall=7.319e-11, old_coarse_10=3.2513e-06, old_fine_2=1.2, held_coarse_10=0.00081703, held_fine_2=1.2, new_coarse_10=1.2, new_fine_2=-0.0032936, fine_entry=1.3773e-08, select_2=1.3681e-08, select_3=1.367e-08, select_4=1.3681e-08, select_5=1.367e-08, select_6=1.3681e-08, select_7=1.367e-08, select_8=1.3681e-08, select_9=1.367e-08, select_10=1.3681e-08, select_11=1.367e-08, select_12=1.3681e-08, select_13=1.367e-08, settle_margin_ps=92.06, code_moved=1
out_driver metal_high: t_drv=1.2786e-10, t_drv_fall=1.2796e-10, t_leaf=2.8481e-10, t_rep=2.8638e-10, rep_err=1.5683e-12, rep_err_ps=1.5683, rise_fb=3.1536e-11, rise_leaf=6.3234e-11, rise_fe=1.8113e-11, t_leaf_fall=2.7611e-10, t_rep_fall=2.8894e-10, rep_err_fall=1.2831e-11, leaf_high=2.4895e-09, leaf_period=5e-09, duty_leaf=49.79, i_drv=-3.7911e-05, i_rep=-0.00010964, p_drv=4.5493e-05, p_rep=0.00013156, p_200=0.00017705
pd_buffer metal_high: t_fe_data=2.256e-13, t_fe_data_fall=1.1619e-13, t_clk_side=8.5854e-11, t_fb_side=8.7302e-11, added_mismatch=1.4476e-12, added_mismatch_ps=1.4476, t_leaf_fb=-1.522e-12, t_fe_clk=2.2678e-10, rise_fe=3.1894e-11, rise_fb=3.0439e-11, rise_pd_clk=2.9996e-11, rise_pd_fb=3.0019e-11
row select_bank_load_edge, met on the schematic: 1 (at least 1) at metal_high
row rep_err, met on the schematic: 1.56834 ps (at least -5, at most 5) at metal_high
row added_mismatch, met on the schematic: 1.44758 ps (at least -5, at most 5) at metal_high
row settle_margin, met on the schematic: 92.06 ps (at least 50) at metal_high
Not a sign-off. Schematic of nx_inv_2, nx_coarse_cell, nx_inv_8, sg13g2_buf_8, sg13g2_buf_4 and 16 more; runs in /tmp/xc_metal_high/spec
```
