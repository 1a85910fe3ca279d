# Block benches at the corner crossings

Made by `make crossings` at commit 1e911284b3636eecaab66d01519e84aaaf226c69 (tree clean). Each block bench ran once at each crossing through `signoff sim` on build/crossings/run.toml, which holds the corners of signoff/crossings.toml and the cells and block benches of signoff/narix.toml. The netlists are the schematics, except fine_line, which is the extracted layout.

Not run: standby, duty, clk_pattern, blocks, loop, code_step, loop_full, logic.

| Crossing | Process | Supply (V) | Temperature (C) | Res | Cap | HBT |
|---|---|---|---|---|---|---|
| slow_cold | ss | 1.14 | -40 | wcs | wcs | wcs |
| fast_hot_low | ff | 1.14 | 125 | bcs | bcs | bcs |
| ss_bcs | ss | 1.14 | 125 | bcs | bcs | wcs |
| ff_wcs | ff | 1.26 | -40 | wcs | wcs | bcs |

## Results

Limits are the rows of signoff/narix.toml and its include that hold at every corner without mismatch. A bench marked 'read by blocks' feeds the blocks bench, which fails without those figures. 'no row' means that no such row reads the bench's figures. The delay range line is computed from the ccdc and line figures as the blocks bench does. The model's lock rows were not computed.

| Crossing | Block | Bench | Figures | Limit (row) | Result |
|---|---|---|---|---|---|
| slow_cold | ccdc | ccdc | supply_200 = -0.0003219, ring_3 = 1.724e-09, ring_60 = 3.456e-08, done_late = -1.511e-05, width_4 = 5.1e-10, start_4 = 3.454e-09, begin_63..begin_32 (13 values), delay_code_63..delay_code_32 (13 values), d_63..d_32 (13 values), tr = 5.76e-10, t0 = 1.153e-09, width = 5.1e-10, count_err = 0, miscounted_codes = 0, p_200 = 0.000367 | ccdc_count_corners: miscounted_codes ≤ 0; read by blocks | pass |
| slow_cold | div4 | div4 | period_400 = 1e-08, period_50 = 8e-08, period_25 = 1.6e-07, high_400 = 5.018e-09, high_50 = 4.002e-08, high_25 = 8.002e-08, div_reset_max = 4.255e-06, div_b_reset_min = 1.14, first_rise = 1.097e-08, duty_400 = 50.18, duty_50 = 50.02, duty_25 = 50.01, reset_ok = 1 | none | no row |
| slow_cold | coarse_line | coarse_line | r_0..r_31 (32 values), f_0..f_31 (32 values), line_current = -0.0001163, p_200 = 0.0001325, step_max = 1.543e-10, step_min = 1.405e-10, range = 4.609e-09 | read by blocks | no row |
| slow_cold | fine_line | fine_line | r_0..r_31 (32 values), f_0..f_31 (32 values), line_current = -3.519e-05, p_200 = 4.011e-05, range = 2.77e-10, lsb_max = 1.034e-11, lsb_min = 7.622e-12, skew_max = 2.558e-12 | read by blocks | no row |
| slow_cold | select_bank | select_bank | t_fine_rise = 7.925e-10, t_fine_fall = 7.894e-10, t_coarse_rise = 7.94e-11, t_coarse_fall = 8.236e-11, old_coarse_10 = 0.01366, old_fine_2 = 1.15, new_coarse_10 = 1.14, new_fine_2 = -0.006711, code_moved = 1 | read by blocks | no row |
| slow_cold | bbpd | bbpd | p_200 = 3.232e-06, offset = 7.305e-12, late_at_early = 1, late_at_late = 0, offset_after_late = 1.09e-11, offset_after_early = -3.555e-12 | read by blocks | no row |
| slow_cold | edge_combiner | edge_combiner | t_set = 2.599e-10, t_reset = 2.628e-10, rise_norm = 6.317e-09, fall_norm = 8.82e-09, next_norm = 1.132e-08, duty_norm = 50.06, t_set_inv = 2.624e-10, t_reset_inv = 2.639e-10, rise_inv = 8.82e-09, fall_inv = 1.132e-08, next_inv = 1.382e-08, duty_inv = 50.03, t_bypass_rise = 4.182e-10, t_bypass_fall = 4.372e-10, rise_bypass = 6.468e-09, fall_bypass = 8.988e-09, next_bypass = 1.147e-08, duty_bypass = 50.4, t_bypass_inv_rise = 3.913e-10, t_bypass_inv_fall = 4.14e-10 | read by blocks | no row |
| slow_cold | out_driver | out_driver | t_drv = 1.407e-10, t_drv_fall = 1.464e-10, t_leaf = 6.677e-10, t_rep = 6.841e-10, rep_err = 1.641e-11, t_leaf_fall = 6.481e-10, t_rep_fall = 6.634e-10, leaf_high = 2.487e-09, leaf_period = 5e-09, duty_leaf = 49.75, i_drv = -2.986e-05, i_rep = -7.535e-05, p_drv = 3.404e-05, p_rep = 8.59e-05, p_200 = 0.0001199 | read by blocks | no row |
| slow_cold | rx_buffer | rx_buffer | t_fe = 1.232e-10, t_clk = 1.807e-10, t_clk_fall = 1.968e-10, t_clkb = 1.841e-10, skew_clk = -3.395e-12, clk_high = 2.517e-09, clk_period = 5e-09, duty_clk = 50.35, i_rx = -1.762e-05, p_200 = 2.009e-05, min_pulse = 2.48e-09, gated_edges = 0 | read by blocks | no row |
| slow_cold | ccdc_overrun | ccdc_overrun | overrun_hi = 1, overrun_lo = 0.000414 | none | no row |
| slow_cold | code_bank | code_bank | t_cq = 4.01e-10, q_ok = 1 | none | no row |
| slow_cold | overrun | overrun | overrun_missed_edges = 0, overrun_false_edges = 0, overrun_windows_high = 3, overrun_windows_low = 3 | overrun_window: overrun_missed_edges ≤ 0; overrun_false: overrun_false_edges ≤ 0 | pass |
| slow_cold | delay range | coarse_line + fine_line + ccdc | span_count_25_ns = 40.6, span_count_50_ns = 22.17, span_count_250_ns = 6.037, span_bypass_250_ns = 4.886, span_bypass_400_ns = 4.886, coarse_range_per_count_step = 7.973, fine_range_per_coarse_step = 1.795 | cover_count_50: span_count_50_ns ≥ 10 ns; cover_count_250: span_count_250_ns ≥ 2 ns; cover_bypass_250: span_bypass_250_ns ≥ 2 ns; cover_bypass_400: span_bypass_400_ns ≥ 1.25 ns; coarse_over_count: coarse_range_per_count_step ≥ 1.2; fine_over_coarse: fine_range_per_coarse_step ≥ 1.2; cover_count_25: span_count_25_ns ≥ 20 ns (stretch) | pass |
| fast_hot_low | ccdc | ccdc | supply_200 = -0.0003481, ring_3 = 1.404e-09, ring_60 = 2.812e-08, done_late = 1.69e-05, width_4 = 4.21e-10, start_4 = 2.713e-09, begin_63..begin_32 (13 values), delay_code_63..delay_code_32 (13 values), d_63..d_32 (13 values), tr = 4.687e-10, t0 = 8.41e-10, width = 4.21e-10, count_err = 0, miscounted_codes = 0, p_200 = 0.0003968 | ccdc_count_corners: miscounted_codes ≤ 0; read by blocks | pass |
| fast_hot_low | div4 | div4 | period_400 = 1e-08, period_50 = 8e-08, period_25 = 1.6e-07, high_400 = 5.007e-09, high_50 = 4.001e-08, high_25 = 8.001e-08, div_reset_max = 2.793e-05, div_b_reset_min = 1.14, first_rise = 1.083e-08, duty_400 = 50.07, duty_50 = 50.01, duty_25 = 50, reset_ok = 1 | none | no row |
| fast_hot_low | coarse_line | coarse_line | r_0..r_31 (32 values), f_0..f_31 (32 values), line_current = -0.0001246, p_200 = 0.0001421, step_max = 1.045e-10, step_min = 1.004e-10, range = 3.195e-09 | read by blocks | no row |
| fast_hot_low | fine_line | fine_line | r_0..r_31 (32 values), f_0..f_31 (32 values), line_current = -4.178e-05, p_200 = 4.763e-05, range = 2.816e-10, lsb_max = 1.005e-11, lsb_min = 8.351e-12, skew_max = 2.574e-12 | read by blocks | no row |
| fast_hot_low | select_bank | select_bank | t_fine_rise = 5.345e-10, t_fine_fall = 5.302e-10, t_coarse_rise = 5.742e-11, t_coarse_fall = 5.707e-11, old_coarse_10 = -0.0001454, old_fine_2 = 1.136, new_coarse_10 = 1.14, new_fine_2 = -0.0009723, code_moved = 1 | read by blocks | no row |
| fast_hot_low | bbpd | bbpd | p_200 = 3.797e-06, offset = -2.93e-12, late_at_early = 1, late_at_late = 0, offset_after_late = 5.508e-12, offset_after_early = -6.289e-12 | read by blocks | no row |
| fast_hot_low | edge_combiner | edge_combiner | t_set = 1.585e-10, t_reset = 1.601e-10, rise_norm = 6.207e-09, fall_norm = 8.709e-09, next_norm = 1.121e-08, duty_norm = 50.03, t_set_inv = 1.607e-10, t_reset_inv = 1.618e-10, rise_inv = 8.709e-09, fall_inv = 1.121e-08, next_inv = 1.371e-08, duty_inv = 50.02, t_bypass_rise = 2.59e-10, t_bypass_fall = 2.702e-10, rise_bypass = 6.3e-09, fall_bypass = 8.814e-09, next_bypass = 1.13e-08, duty_bypass = 50.28, t_bypass_inv_rise = 2.369e-10, t_bypass_inv_fall = 2.551e-10 | read by blocks | no row |
| fast_hot_low | out_driver | out_driver | t_drv = 1.003e-10, t_drv_fall = 1.032e-10, t_leaf = 4.524e-10, t_rep = 4.409e-10, rep_err = -1.157e-11, t_leaf_fall = 4.302e-10, t_rep_fall = 4.193e-10, leaf_high = 2.483e-09, leaf_period = 5e-09, duty_leaf = 49.67, i_drv = -3.149e-05, i_rep = -8.598e-05, p_drv = 3.59e-05, p_rep = 9.802e-05, p_200 = 0.0001339 | read by blocks | no row |
| fast_hot_low | rx_buffer | rx_buffer | t_fe = 8.926e-11, t_clk = 1.258e-10, t_clk_fall = 1.382e-10, t_clkb = 1.228e-10, skew_clk = 3.039e-12, clk_high = 2.512e-09, clk_period = 5e-09, duty_clk = 50.23, i_rx = -1.86e-05, p_200 = 2.12e-05, min_pulse = 2.49e-09, gated_edges = 0 | read by blocks | no row |
| fast_hot_low | ccdc_overrun | ccdc_overrun | overrun_hi = 1, overrun_lo = 0.0008088 | none | no row |
| fast_hot_low | code_bank | code_bank | t_cq = 1.543e-10, q_ok = 1 | none | no row |
| fast_hot_low | overrun | overrun | overrun_missed_edges = 0, overrun_false_edges = 0, overrun_windows_high = 3, overrun_windows_low = 3 | overrun_window: overrun_missed_edges ≤ 0; overrun_false: overrun_false_edges ≤ 0 | pass |
| fast_hot_low | delay range | coarse_line + fine_line + ccdc | span_count_25_ns = 32.53, span_count_50_ns = 21.29, span_count_250_ns = 5.351, span_bypass_250_ns = 3.476, span_bypass_400_ns = 3.476, coarse_range_per_count_step = 6.81, fine_range_per_coarse_step = 2.695 | cover_count_50: span_count_50_ns ≥ 10 ns; cover_count_250: span_count_250_ns ≥ 2 ns; cover_bypass_250: span_bypass_250_ns ≥ 2 ns; cover_bypass_400: span_bypass_400_ns ≥ 1.25 ns; coarse_over_count: coarse_range_per_count_step ≥ 1.2; fine_over_coarse: fine_range_per_coarse_step ≥ 1.2; cover_count_25: span_count_25_ns ≥ 20 ns (stretch) | pass |
| ss_bcs | ccdc | ccdc | supply_200 = -0.000321, ring_3 = 2.032e-09, ring_60 = 4.084e-08, done_late = 0.00569, width_4 = 6.08e-10, start_4 = 3.972e-09, begin_63..begin_32 (13 values), delay_code_63..delay_code_32 (13 values), d_63..d_32 (13 values), tr = 6.806e-10, t0 = 1.263e-09, width = 6.08e-10, count_err = 0, miscounted_codes = 0, p_200 = 0.0003659 | ccdc_count_corners: miscounted_codes ≤ 0; read by blocks | pass |
| ss_bcs | div4 | div4 | period_400 = 1e-08, period_50 = 8e-08, period_25 = 1.6e-07, high_400 = 5.017e-09, high_50 = 4.002e-08, high_25 = 8.002e-08, div_reset_max = 4.613e-06, div_b_reset_min = 1.14, first_rise = 1.098e-08, duty_400 = 50.17, duty_50 = 50.02, duty_25 = 50.01, reset_ok = 1 | none | no row |
| ss_bcs | coarse_line | coarse_line | r_0..r_31 (32 values), f_0..f_31 (32 values), line_current = -0.0001166, p_200 = 0.0001329, step_max = 1.582e-10, step_min = 1.479e-10, range = 4.777e-09 | read by blocks | no row |
| ss_bcs | fine_line | fine_line | r_0..r_31 (32 values), f_0..f_31 (32 values), line_current = -3.672e-05, p_200 = 4.186e-05, range = 3.409e-10, lsb_max = 1.243e-11, lsb_min = 9.829e-12, skew_max = 1.95e-12 | read by blocks | no row |
| ss_bcs | select_bank | select_bank | t_fine_rise = 8.188e-10, t_fine_fall = 8.134e-10, t_coarse_rise = 8.359e-11, t_coarse_fall = 8.554e-11, old_coarse_10 = 0.01407, old_fine_2 = 1.155, new_coarse_10 = 1.141, new_fine_2 = -0.005174, code_moved = 1 | read by blocks | no row |
| ss_bcs | bbpd | bbpd | p_200 = 3.393e-06, offset = 5.078e-13, late_at_early = 1, late_at_late = 0, offset_after_late = 9.57e-12, offset_after_early = -5.898e-12 | read by blocks | no row |
| ss_bcs | edge_combiner | edge_combiner | t_set = 2.587e-10, t_reset = 2.602e-10, rise_norm = 6.316e-09, fall_norm = 8.818e-09, next_norm = 1.132e-08, duty_norm = 50.03, t_set_inv = 2.615e-10, t_reset_inv = 2.622e-10, rise_inv = 8.818e-09, fall_inv = 1.132e-08, next_inv = 1.382e-08, duty_inv = 50.01, t_bypass_rise = 4.103e-10, t_bypass_fall = 4.308e-10, rise_bypass = 6.459e-09, fall_bypass = 8.981e-09, next_bypass = 1.146e-08, duty_bypass = 50.44, t_bypass_inv_rise = 3.813e-10, t_bypass_inv_fall = 4.08e-10 | read by blocks | no row |
| ss_bcs | out_driver | out_driver | t_drv = 1.486e-10, t_drv_fall = 1.538e-10, t_leaf = 5.983e-10, t_rep = 5.825e-10, rep_err = -1.576e-11, t_leaf_fall = 5.796e-10, t_rep_fall = 5.645e-10, leaf_high = 2.488e-09, leaf_period = 5e-09, duty_leaf = 49.76, i_drv = -2.975e-05, i_rep = -7.301e-05, p_drv = 3.392e-05, p_rep = 8.323e-05, p_200 = 0.0001171 | read by blocks | no row |
| ss_bcs | rx_buffer | rx_buffer | t_fe = 1.247e-10, t_clk = 1.885e-10, t_clk_fall = 2.081e-10, t_clkb = 1.901e-10, skew_clk = -1.619e-12, clk_high = 2.521e-09, clk_period = 5e-09, duty_clk = 50.41, i_rx = -1.755e-05, p_200 = 2.001e-05, min_pulse = 2.48e-09, gated_edges = 0 | read by blocks | no row |
| ss_bcs | ccdc_overrun | ccdc_overrun | overrun_hi = 1, overrun_lo = 0.0004999 | none | no row |
| ss_bcs | code_bank | code_bank | t_cq = 2.591e-10, q_ok = 1 | none | no row |
| ss_bcs | overrun | overrun | overrun_missed_edges = 0, overrun_false_edges = 0, overrun_windows_high = 3, overrun_windows_low = 3 | overrun_window: overrun_missed_edges ≤ 0; overrun_false: overrun_false_edges ≤ 0 | pass |
| ss_bcs | delay range | coarse_line + fine_line + ccdc | span_count_25_ns = 41.87, span_count_50_ns = 22.13, span_count_250_ns = 5.798, span_bypass_250_ns = 5.118, span_bypass_400_ns = 5.118, coarse_range_per_count_step = 7.014, fine_range_per_coarse_step = 2.155 | cover_count_50: span_count_50_ns ≥ 10 ns; cover_count_250: span_count_250_ns ≥ 2 ns; cover_bypass_250: span_bypass_250_ns ≥ 2 ns; cover_bypass_400: span_bypass_400_ns ≥ 1.25 ns; coarse_over_count: coarse_range_per_count_step ≥ 1.2; fine_over_coarse: fine_range_per_coarse_step ≥ 1.2; cover_count_25: span_count_25_ns ≥ 20 ns (stretch) | pass |
| ff_wcs | ccdc | ccdc | supply_200 = -0.0003749, ring_3 = 9.79e-10, ring_60 = 1.943e-08, done_late = 1.407e-07, width_4 = 2.918e-10, start_4 = 1.935e-09, begin_63..begin_32 (13 values), delay_code_63..delay_code_32 (13 values), d_63..d_32 (13 values), tr = 3.238e-10, t0 = 6.252e-10, width = 2.918e-10, count_err = 0, miscounted_codes = 0, p_200 = 0.0004723 | ccdc_count_corners: miscounted_codes ≤ 0; read by blocks | pass |
| ff_wcs | div4 | div4 | period_400 = 1e-08, period_50 = 8e-08, period_25 = 1.6e-07, high_400 = 5.009e-09, high_50 = 4.001e-08, high_25 = 8.001e-08, div_reset_max = 5.974e-06, div_b_reset_min = 1.26, first_rise = 1.077e-08, duty_400 = 50.09, duty_50 = 50.01, duty_25 = 50.01, reset_ok = 1 | none | no row |
| ff_wcs | coarse_line | coarse_line | r_0..r_31 (32 values), f_0..f_31 (32 values), line_current = -0.0001345, p_200 = 0.0001694, step_max = 8.298e-11, step_min = 7.846e-11, range = 2.515e-09 | read by blocks | no row |
| ff_wcs | fine_line | fine_line | r_0..r_31 (32 values), f_0..f_31 (32 values), line_current = -4.404e-05, p_200 = 5.549e-05, range = 1.913e-10, lsb_max = 7.37e-12, lsb_min = 5.155e-12, skew_max = 1.261e-12 | read by blocks | no row |
| ff_wcs | select_bank | select_bank | t_fine_rise = 4.219e-10, t_fine_fall = 4.208e-10, t_coarse_rise = 4.44e-11, t_coarse_fall = 4.53e-11, old_coarse_10 = 0.002065, old_fine_2 = 1.263, new_coarse_10 = 1.26, new_fine_2 = -3.807e-06, code_moved = 1 | read by blocks | no row |
| ff_wcs | bbpd | bbpd | p_200 = 4.377e-06, offset = 1.289e-12, late_at_early = 1, late_at_late = 0, offset_after_late = 5.977e-12, offset_after_early = -3.555e-12 | read by blocks | no row |
| ff_wcs | edge_combiner | edge_combiner | t_set = 1.284e-10, t_reset = 1.295e-10, rise_norm = 6.175e-09, fall_norm = 8.676e-09, next_norm = 1.118e-08, duty_norm = 50.02, t_set_inv = 1.3e-10, t_reset_inv = 1.304e-10, rise_inv = 8.677e-09, fall_inv = 1.118e-08, next_inv = 1.368e-08, duty_inv = 50.01, t_bypass_rise = 2.09e-10, t_bypass_fall = 2.178e-10, rise_bypass = 6.249e-09, fall_bypass = 8.76e-09, next_bypass = 1.125e-08, duty_bypass = 50.22, t_bypass_inv_rise = 1.929e-10, t_bypass_inv_fall = 2.045e-10 | read by blocks | no row |
| ff_wcs | out_driver | out_driver | t_drv = 7.852e-11, t_drv_fall = 8.123e-11, t_leaf = 4.463e-10, t_rep = 4.588e-10, rep_err = 1.251e-11, t_leaf_fall = 4.266e-10, t_rep_fall = 4.384e-10, leaf_high = 2.485e-09, leaf_period = 5e-09, duty_leaf = 49.69, i_drv = -3.493e-05, i_rep = -9.32e-05, p_drv = 4.401e-05, p_rep = 0.0001174, p_200 = 0.0001614 | read by blocks | no row |
| ff_wcs | rx_buffer | rx_buffer | t_fe = 7.641e-11, t_clk = 9.885e-11, t_clk_fall = 1.061e-10, t_clkb = 9.721e-11, skew_clk = 1.639e-12, clk_high = 2.507e-09, clk_period = 5e-09, duty_clk = 50.14, i_rx = -2.044e-05, p_200 = 2.575e-05, min_pulse = 2.495e-09, gated_edges = 0 | read by blocks | no row |
| ff_wcs | ccdc_overrun | ccdc_overrun | overrun_hi = 0.9999, overrun_lo = 0.0007406 | none | no row |
| ff_wcs | code_bank | code_bank | t_cq = 1.694e-10, q_ok = 1 | none | no row |
| ff_wcs | overrun | overrun | overrun_missed_edges = 0, overrun_false_edges = 0, overrun_windows_high = 3, overrun_windows_low = 3 | overrun_window: overrun_missed_edges ≤ 0; overrun_false: overrun_false_edges ≤ 0 | pass |
| ff_wcs | delay range | coarse_line + fine_line + ccdc | span_count_25_ns = 22.78, span_count_50_ns = 21.16, span_count_250_ns = 5.297, span_bypass_250_ns = 2.707, span_bypass_400_ns = 2.707, coarse_range_per_count_step = 7.76, fine_range_per_coarse_step = 2.305 | cover_count_50: span_count_50_ns ≥ 10 ns; cover_count_250: span_count_250_ns ≥ 2 ns; cover_bypass_250: span_bypass_250_ns ≥ 2 ns; cover_bypass_400: span_bypass_400_ns ≥ 1.25 ns; coarse_over_count: coarse_range_per_count_step ≥ 1.2; fine_over_coarse: fine_range_per_coarse_step ≥ 1.2; cover_count_25: span_count_25_ns ≥ 20 ns (stretch) | pass |

CPU time of the runs: 44.7 min.

## Printed figures

slow_cold ccdc:
```
supply_200 = -0.0003219, ring_3 = 1.724e-09, done_late = -1.511e-05, width_4 = 5.1e-10, start_4 = 3.454e-09,
begin_63 = 6.583e-10, begin_1 = 4.05e-08, begin_2 = 4.365e-08, begin_3 = 4.739e-08, begin_4 = 5.172e-08,
begin_5 = 5.664e-08, begin_6 = 6.216e-08, begin_7 = 6.826e-08, begin_8 = 7.496e-08, begin_15 = 8.225e-08,
begin_16 = 9.368e-08, begin_31 = 1.057e-07, begin_32 = 1.266e-07, delay_code_63 = 3.744e-08, d_63 = 3.744e-08,
delay_code_1 = 1.729e-09, d_1 = 1.729e-09, delay_code_2 = 2.307e-09, d_2 = 2.307e-09, delay_code_3 = 2.88e-09,
d_3 = 2.88e-09, delay_code_4 = 3.458e-09, d_4 = 3.458e-09, delay_code_5 = 4.031e-09, d_5 = 4.031e-09,
delay_code_6 = 4.61e-09, d_6 = 4.61e-09, delay_code_7 = 5.183e-09, d_7 = 5.183e-09, delay_code_8 = 5.762e-09,
d_8 = 5.762e-09, delay_code_15 = 9.794e-09, d_15 = 9.794e-09, delay_code_16 = 1.037e-08, d_16 = 1.037e-08,
delay_code_31 = 1.901e-08, d_31 = 1.901e-08, delay_code_32 = 1.959e-08, d_32 = 1.959e-08, ring_60 = 3.456e-08,
tr = 5.76e-10, t0 = 1.153e-09, width = 5.1e-10, count_err = 0, miscounted_codes = 0, p_200 = 0.000367
```

slow_cold div4:
```
period_400 = 1e-08, high_400 = 5.018e-09, div_reset_max = 4.255e-06, div_b_reset_min = 1.14, first_rise =
1.097e-08, duty_400 = 50.18, reset_ok = 1, period_50 = 8e-08, high_50 = 4.002e-08, duty_50 = 50.02, period_25
= 1.6e-07, high_25 = 8.002e-08, duty_25 = 50.01
```

slow_cold coarse_line:
```
r_0 = 1.137e-10, f_0 = 1.175e-10, r_1 = 2.591e-10, f_1 = 2.643e-10, r_2 = 4.119e-10, f_2 = 4.133e-10, r_3 =
5.575e-10, f_3 = 5.618e-10, r_4 = 7.095e-10, f_4 = 7.106e-10, r_5 = 8.551e-10, f_5 = 8.596e-10, r_6 =
1.007e-09, f_6 = 1.007e-09, r_7 = 1.153e-09, f_7 = 1.158e-09, r_8 = 1.305e-09, f_8 = 1.305e-09, r_9 =
1.451e-09, f_9 = 1.455e-09, r_10 = 1.603e-09, f_10 = 1.603e-09, r_11 = 1.749e-09, f_11 = 1.754e-09, r_12 =
1.901e-09, f_12 = 1.9e-09, r_13 = 2.046e-09, f_13 = 2.051e-09, r_14 = 2.199e-09, f_14 = 2.199e-09, r_15 =
2.344e-09, f_15 = 2.349e-09, r_16 = 2.497e-09, f_16 = 2.497e-09, line_current = -0.0001163, p_200 = 0.0001325,
r_17 = 2.643e-09, f_17 = 2.646e-09, r_18 = 2.795e-09, f_18 = 2.794e-09, r_19 = 2.94e-09, f_19 = 2.944e-09,
r_20 = 3.093e-09, f_20 = 3.092e-09, r_21 = 3.238e-09, f_21 = 3.242e-09, r_22 = 3.391e-09, f_22 = 3.391e-09,
r_23 = 3.537e-09, f_23 = 3.54e-09, r_24 = 3.689e-09, f_24 = 3.688e-09, r_25 = 3.834e-09, f_25 = 3.838e-09,
r_26 = 3.986e-09, f_26 = 3.985e-09, r_27 = 4.131e-09, f_27 = 4.136e-09, r_28 = 4.285e-09, f_28 = 4.284e-09,
r_29 = 4.429e-09, f_29 = 4.434e-09, r_30 = 4.582e-09, f_30 = 4.581e-09, r_31 = 4.722e-09, f_31 = 4.732e-09,
step_max = 1.543e-10, step_min = 1.405e-10, range = 4.609e-09
```

slow_cold fine_line:
```
r_0 = 5.907e-10, f_0 = 5.896e-10, r_1 = 5.989e-10, f_1 = 5.995e-10, r_2 = 6.093e-10, f_2 = 6.08e-10, r_3 =
6.175e-10, f_3 = 6.179e-10, r_4 = 6.278e-10, f_4 = 6.263e-10, r_5 = 6.359e-10, f_5 = 6.362e-10, r_6 =
6.462e-10, f_6 = 6.446e-10, r_7 = 6.542e-10, f_7 = 6.544e-10, r_8 = 6.644e-10, f_8 = 6.627e-10, r_9 =
6.724e-10, f_9 = 6.725e-10, r_10 = 6.825e-10, f_10 = 6.808e-10, r_11 = 6.905e-10, f_11 = 6.905e-10, r_12 =
7.006e-10, f_12 = 6.988e-10, r_13 = 7.086e-10, f_13 = 7.085e-10, r_14 = 7.186e-10, f_14 = 7.167e-10, r_15 =
7.266e-10, f_15 = 7.264e-10, r_16 = 7.366e-10, f_16 = 7.345e-10, line_current = -3.519e-05, p_200 = 4.011e-05,
r_17 = 7.445e-10, f_17 = 7.442e-10, r_18 = 7.545e-10, f_18 = 7.523e-10, r_19 = 7.623e-10, f_19 = 7.619e-10,
r_20 = 7.722e-10, f_20 = 7.7e-10, r_21 = 7.8e-10, f_21 = 7.795e-10, r_22 = 7.899e-10, f_22 = 7.876e-10, r_23 =
7.977e-10, f_23 = 7.971e-10, r_24 = 8.075e-10, f_24 = 8.052e-10, r_25 = 8.153e-10, f_25 = 8.147e-10, r_26 =
8.252e-10, f_26 = 8.227e-10, r_27 = 8.329e-10, f_27 = 8.321e-10, r_28 = 8.426e-10, f_28 = 8.401e-10, r_29 =
8.503e-10, f_29 = 8.495e-10, r_30 = 8.6e-10, f_30 = 8.575e-10, r_31 = 8.677e-10, f_31 = 8.669e-10, range =
2.77e-10, lsb_max = 1.034e-11, lsb_min = 7.622e-12, skew_max = 2.558e-12
```

slow_cold select_bank:
```
t_fine_rise = 7.925e-10, t_fine_fall = 7.894e-10, t_coarse_rise = 7.94e-11, t_coarse_fall = 8.236e-11,
old_coarse_10 = 0.01366, old_fine_2 = 1.15, new_coarse_10 = 1.14, new_fine_2 = -0.006711, code_moved = 1
```

slow_cold bbpd:
```
p_200 = 3.232e-06, offset = 7.305e-12, late_at_early = 1, late_at_late = 0, offset_after_late = 1.09e-11,
offset_after_early = -3.555e-12
```

slow_cold edge_combiner:
```
t_set = 2.599e-10, t_reset = 2.628e-10, rise_norm = 6.317e-09, fall_norm = 8.82e-09, next_norm = 1.132e-08,
duty_norm = 50.06, t_set_inv = 2.624e-10, t_reset_inv = 2.639e-10, rise_inv = 8.82e-09, fall_inv = 1.132e-08,
next_inv = 1.382e-08, duty_inv = 50.03, t_bypass_rise = 4.182e-10, t_bypass_fall = 4.372e-10, rise_bypass =
6.468e-09, fall_bypass = 8.988e-09, next_bypass = 1.147e-08, duty_bypass = 50.4, t_bypass_inv_rise =
3.913e-10, t_bypass_inv_fall = 4.14e-10
```

slow_cold out_driver:
```
t_drv = 1.407e-10, t_drv_fall = 1.464e-10, t_leaf = 6.677e-10, t_rep = 6.841e-10, rep_err = 1.641e-11,
t_leaf_fall = 6.481e-10, t_rep_fall = 6.634e-10, leaf_high = 2.487e-09, leaf_period = 5e-09, duty_leaf =
49.75, i_drv = -2.986e-05, i_rep = -7.535e-05, p_drv = 3.404e-05, p_rep = 8.59e-05, p_200 = 0.0001199
```

slow_cold rx_buffer:
```
t_fe = 1.232e-10, t_clk = 1.807e-10, t_clk_fall = 1.968e-10, t_clkb = 1.841e-10, skew_clk = -3.395e-12,
clk_high = 2.517e-09, clk_period = 5e-09, duty_clk = 50.35, i_rx = -1.762e-05, p_200 = 2.009e-05, min_pulse =
2.48e-09, gated_edges = 0
```

slow_cold ccdc_overrun:
```
overrun_hi = 1, overrun_lo = 0.000414
```

slow_cold code_bank:
```
t_cq = 4.01e-10, q_ok = 1
```

slow_cold overrun:
```
overrun_missed_edges = 0, overrun_false_edges = 0, overrun_windows_high = 3, overrun_windows_low = 3
```

fast_hot_low ccdc:
```
supply_200 = -0.0003481, ring_3 = 1.404e-09, done_late = 1.69e-05, width_4 = 4.21e-10, start_4 = 2.713e-09,
begin_63 = 6.498e-10, begin_1 = 3.326e-08, begin_2 = 3.599e-08, begin_3 = 3.919e-08, begin_4 = 4.288e-08,
begin_5 = 4.705e-08, begin_6 = 5.17e-08, begin_7 = 5.683e-08, begin_8 = 6.245e-08, begin_15 = 6.855e-08,
begin_16 = 7.802e-08, begin_31 = 8.798e-08, begin_32 = 1.052e-07, delay_code_63 = 3.037e-08, d_63 = 3.037e-08,
delay_code_1 = 1.31e-09, d_1 = 1.31e-09, delay_code_2 = 1.778e-09, d_2 = 1.778e-09, delay_code_3 = 2.247e-09,
d_3 = 2.247e-09, delay_code_4 = 2.715e-09, d_4 = 2.715e-09, delay_code_5 = 3.185e-09, d_5 = 3.185e-09,
delay_code_6 = 3.653e-09, d_6 = 3.653e-09, delay_code_7 = 4.122e-09, d_7 = 4.122e-09, delay_code_8 = 4.59e-09,
d_8 = 4.59e-09, delay_code_15 = 7.872e-09, d_15 = 7.872e-09, delay_code_16 = 8.34e-09, d_16 = 8.34e-09,
delay_code_31 = 1.537e-08, d_31 = 1.537e-08, delay_code_32 = 1.584e-08, d_32 = 1.584e-08, ring_60 = 2.812e-08,
tr = 4.687e-10, t0 = 8.41e-10, width = 4.21e-10, count_err = 0, miscounted_codes = 0, p_200 = 0.0003968
```

fast_hot_low div4:
```
period_400 = 1e-08, high_400 = 5.007e-09, div_reset_max = 2.793e-05, div_b_reset_min = 1.14, first_rise =
1.083e-08, duty_400 = 50.07, reset_ok = 1, period_50 = 8e-08, high_50 = 4.001e-08, duty_50 = 50.01, period_25
= 1.6e-07, high_25 = 8.001e-08, duty_25 = 50
```

fast_hot_low coarse_line:
```
r_0 = 8.242e-11, f_0 = 8.271e-11, r_1 = 1.855e-10, f_1 = 1.825e-10, r_2 = 2.885e-10, f_2 = 2.858e-10, r_3 =
3.911e-10, f_3 = 3.879e-10, r_4 = 4.945e-10, f_4 = 4.912e-10, r_5 = 5.977e-10, f_5 = 5.944e-10, r_6 =
7.017e-10, f_6 = 6.98e-10, r_7 = 8.042e-10, f_7 = 8.009e-10, r_8 = 9.076e-10, f_8 = 9.04e-10, r_9 = 1.01e-09,
f_9 = 1.005e-09, r_10 = 1.113e-09, f_10 = 1.109e-09, r_11 = 1.217e-09, f_11 = 1.211e-09, r_12 = 1.32e-09, f_12
= 1.315e-09, r_13 = 1.423e-09, f_13 = 1.418e-09, r_14 = 1.527e-09, f_14 = 1.522e-09, r_15 = 1.629e-09, f_15 =
1.624e-09, r_16 = 1.732e-09, f_16 = 1.727e-09, line_current = -0.0001246, p_200 = 0.0001421, r_17 = 1.835e-09,
f_17 = 1.829e-09, r_18 = 1.939e-09, f_18 = 1.934e-09, r_19 = 2.042e-09, f_19 = 2.037e-09, r_20 = 2.145e-09,
f_20 = 2.141e-09, r_21 = 2.248e-09, f_21 = 2.243e-09, r_22 = 2.351e-09, f_22 = 2.346e-09, r_23 = 2.454e-09,
f_23 = 2.448e-09, r_24 = 2.558e-09, f_24 = 2.552e-09, r_25 = 2.661e-09, f_25 = 2.655e-09, r_26 = 2.764e-09,
f_26 = 2.759e-09, r_27 = 2.867e-09, f_27 = 2.861e-09, r_28 = 2.97e-09, f_28 = 2.965e-09, r_29 = 3.073e-09,
f_29 = 3.067e-09, r_30 = 3.177e-09, f_30 = 3.17e-09, r_31 = 3.277e-09, f_31 = 3.273e-09, step_max = 1.045e-10,
step_min = 1.004e-10, range = 3.195e-09
```

fast_hot_low fine_line:
```
r_0 = 4.938e-10, f_0 = 4.912e-10, r_1 = 5.026e-10, f_1 = 5.011e-10, r_2 = 5.126e-10, f_2 = 5.101e-10, r_3 =
5.214e-10, f_3 = 5.199e-10, r_4 = 5.313e-10, f_4 = 5.288e-10, r_5 = 5.401e-10, f_5 = 5.386e-10, r_6 = 5.5e-10,
f_6 = 5.475e-10, r_7 = 5.587e-10, f_7 = 5.572e-10, r_8 = 5.685e-10, f_8 = 5.661e-10, r_9 = 5.772e-10, f_9 =
5.757e-10, r_10 = 5.87e-10, f_10 = 5.846e-10, r_11 = 5.957e-10, f_11 = 5.942e-10, r_12 = 6.054e-10, f_12 =
6.03e-10, r_13 = 6.139e-10, f_13 = 6.125e-10, r_14 = 6.236e-10, f_14 = 6.212e-10, r_15 = 6.321e-10, f_15 =
6.307e-10, r_16 = 6.417e-10, f_16 = 6.394e-10, line_current = -4.178e-05, p_200 = 4.763e-05, r_17 = 6.502e-10,
f_17 = 6.489e-10, r_18 = 6.598e-10, f_18 = 6.576e-10, r_19 = 6.683e-10, f_19 = 6.67e-10, r_20 = 6.779e-10,
f_20 = 6.757e-10, r_21 = 6.864e-10, f_21 = 6.851e-10, r_22 = 6.959e-10, f_22 = 6.937e-10, r_23 = 7.043e-10,
f_23 = 7.031e-10, r_24 = 7.137e-10, f_24 = 7.116e-10, r_25 = 7.221e-10, f_25 = 7.21e-10, r_26 = 7.315e-10,
f_26 = 7.294e-10, r_27 = 7.399e-10, f_27 = 7.388e-10, r_28 = 7.493e-10, f_28 = 7.473e-10, r_29 = 7.577e-10,
f_29 = 7.566e-10, r_30 = 7.671e-10, f_30 = 7.651e-10, r_31 = 7.754e-10, f_31 = 7.744e-10, range = 2.816e-10,
lsb_max = 1.005e-11, lsb_min = 8.351e-12, skew_max = 2.574e-12
```

fast_hot_low select_bank:
```
t_fine_rise = 5.345e-10, t_fine_fall = 5.302e-10, t_coarse_rise = 5.742e-11, t_coarse_fall = 5.707e-11,
old_coarse_10 = -0.0001454, old_fine_2 = 1.136, new_coarse_10 = 1.14, new_fine_2 = -0.0009723, code_moved = 1
```

fast_hot_low bbpd:
```
p_200 = 3.797e-06, offset = -2.93e-12, late_at_early = 1, late_at_late = 0, offset_after_late = 5.508e-12,
offset_after_early = -6.289e-12
```

fast_hot_low edge_combiner:
```
t_set = 1.585e-10, t_reset = 1.601e-10, rise_norm = 6.207e-09, fall_norm = 8.709e-09, next_norm = 1.121e-08,
duty_norm = 50.03, t_set_inv = 1.607e-10, t_reset_inv = 1.618e-10, rise_inv = 8.709e-09, fall_inv = 1.121e-08,
next_inv = 1.371e-08, duty_inv = 50.02, t_bypass_rise = 2.59e-10, t_bypass_fall = 2.702e-10, rise_bypass =
6.3e-09, fall_bypass = 8.814e-09, next_bypass = 1.13e-08, duty_bypass = 50.28, t_bypass_inv_rise = 2.369e-10,
t_bypass_inv_fall = 2.551e-10
```

fast_hot_low out_driver:
```
t_drv = 1.003e-10, t_drv_fall = 1.032e-10, t_leaf = 4.524e-10, t_rep = 4.409e-10, rep_err = -1.157e-11,
t_leaf_fall = 4.302e-10, t_rep_fall = 4.193e-10, leaf_high = 2.483e-09, leaf_period = 5e-09, duty_leaf =
49.67, i_drv = -3.149e-05, i_rep = -8.598e-05, p_drv = 3.59e-05, p_rep = 9.802e-05, p_200 = 0.0001339
```

fast_hot_low rx_buffer:
```
t_fe = 8.926e-11, t_clk = 1.258e-10, t_clk_fall = 1.382e-10, t_clkb = 1.228e-10, skew_clk = 3.039e-12,
clk_high = 2.512e-09, clk_period = 5e-09, duty_clk = 50.23, i_rx = -1.86e-05, p_200 = 2.12e-05, min_pulse =
2.49e-09, gated_edges = 0
```

fast_hot_low ccdc_overrun:
```
overrun_hi = 1, overrun_lo = 0.0008088
```

fast_hot_low code_bank:
```
t_cq = 1.543e-10, q_ok = 1
```

fast_hot_low overrun:
```
overrun_missed_edges = 0, overrun_false_edges = 0, overrun_windows_high = 3, overrun_windows_low = 3
```

ss_bcs ccdc:
```
supply_200 = -0.000321, ring_3 = 2.032e-09, done_late = 0.00569, width_4 = 6.08e-10, start_4 = 3.972e-09,
begin_63 = 6.582e-10, begin_1 = 4.728e-08, begin_2 = 5.064e-08, begin_3 = 5.47e-08, begin_4 = 5.945e-08,
begin_5 = 6.49e-08, begin_6 = 7.106e-08, begin_7 = 7.79e-08, begin_8 = 8.545e-08, begin_15 = 9.369e-08,
begin_16 = 1.068e-07, begin_31 = 1.206e-07, begin_32 = 1.449e-07, delay_code_63 = 4.414e-08, d_63 = 4.414e-08,
delay_code_1 = 1.943e-09, d_1 = 1.943e-09, delay_code_2 = 2.623e-09, d_2 = 2.623e-09, delay_code_3 =
3.304e-09, d_3 = 3.304e-09, delay_code_4 = 3.985e-09, d_4 = 3.985e-09, delay_code_5 = 4.666e-09, d_5 =
4.666e-09, delay_code_6 = 5.347e-09, d_6 = 5.347e-09, delay_code_7 = 6.027e-09, d_7 = 6.027e-09, delay_code_8
= 6.707e-09, d_8 = 6.707e-09, delay_code_15 = 1.147e-08, d_15 = 1.147e-08, delay_code_16 = 1.215e-08, d_16 =
1.215e-08, delay_code_31 = 2.236e-08, d_31 = 2.236e-08, delay_code_32 = 2.304e-08, d_32 = 2.304e-08, ring_60 =
4.084e-08, tr = 6.806e-10, t0 = 1.263e-09, width = 6.08e-10, count_err = 0, miscounted_codes = 0, p_200 =
0.0003659
```

ss_bcs div4:
```
period_400 = 1e-08, high_400 = 5.017e-09, div_reset_max = 4.613e-06, div_b_reset_min = 1.14, first_rise =
1.098e-08, duty_400 = 50.17, reset_ok = 1, period_50 = 8e-08, high_50 = 4.002e-08, duty_50 = 50.02, period_25
= 1.6e-07, high_25 = 8.002e-08, duty_25 = 50.01
```

ss_bcs coarse_line:
```
r_0 = 1.212e-10, f_0 = 1.224e-10, r_1 = 2.724e-10, f_1 = 2.756e-10, r_2 = 4.299e-10, f_2 = 4.289e-10, r_3 =
5.806e-10, f_3 = 5.837e-10, r_4 = 7.388e-10, f_4 = 7.374e-10, r_5 = 8.894e-10, f_5 = 8.923e-10, r_6 =
1.047e-09, f_6 = 1.044e-09, r_7 = 1.198e-09, f_7 = 1.2e-09, r_8 = 1.356e-09, f_8 = 1.353e-09, r_9 = 1.506e-09,
f_9 = 1.509e-09, r_10 = 1.664e-09, f_10 = 1.661e-09, r_11 = 1.816e-09, f_11 = 1.817e-09, r_12 = 1.973e-09,
f_12 = 1.97e-09, r_13 = 2.124e-09, f_13 = 2.126e-09, r_14 = 2.282e-09, f_14 = 2.279e-09, r_15 = 2.433e-09,
f_15 = 2.434e-09, r_16 = 2.59e-09, f_16 = 2.587e-09, line_current = -0.0001166, p_200 = 0.0001329, r_17 =
2.741e-09, f_17 = 2.743e-09, r_18 = 2.899e-09, f_18 = 2.896e-09, r_19 = 3.05e-09, f_19 = 3.051e-09, r_20 =
3.207e-09, f_20 = 3.204e-09, r_21 = 3.358e-09, f_21 = 3.36e-09, r_22 = 3.516e-09, f_22 = 3.513e-09, r_23 =
3.667e-09, f_23 = 3.668e-09, r_24 = 3.825e-09, f_24 = 3.821e-09, r_25 = 3.975e-09, f_25 = 3.977e-09, r_26 =
4.132e-09, f_26 = 4.129e-09, r_27 = 4.284e-09, f_27 = 4.285e-09, r_28 = 4.441e-09, f_28 = 4.438e-09, r_29 =
4.593e-09, f_29 = 4.594e-09, r_30 = 4.75e-09, f_30 = 4.746e-09, r_31 = 4.898e-09, f_31 = 4.902e-09, step_max =
1.582e-10, step_min = 1.479e-10, range = 4.777e-09
```

ss_bcs fine_line:
```
r_0 = 6.938e-10, f_0 = 6.919e-10, r_1 = 7.043e-10, f_1 = 7.04e-10, r_2 = 7.168e-10, f_2 = 7.149e-10, r_3 =
7.272e-10, f_3 = 7.268e-10, r_4 = 7.396e-10, f_4 = 7.377e-10, r_5 = 7.5e-10, f_5 = 7.496e-10, r_6 = 7.623e-10,
f_6 = 7.603e-10, r_7 = 7.726e-10, f_7 = 7.722e-10, r_8 = 7.849e-10, f_8 = 7.829e-10, r_9 = 7.952e-10, f_9 =
7.947e-10, r_10 = 8.072e-10, f_10 = 8.053e-10, r_11 = 8.175e-10, f_11 = 8.17e-10, r_12 = 8.294e-10, f_12 =
8.275e-10, r_13 = 8.396e-10, f_13 = 8.392e-10, r_14 = 8.516e-10, f_14 = 8.497e-10, r_15 = 8.617e-10, f_15 =
8.613e-10, r_16 = 8.737e-10, f_16 = 8.718e-10, line_current = -3.672e-05, p_200 = 4.186e-05, r_17 = 8.838e-10,
f_17 = 8.834e-10, r_18 = 8.956e-10, f_18 = 8.937e-10, r_19 = 9.056e-10, f_19 = 9.052e-10, r_20 = 9.173e-10,
f_20 = 9.156e-10, r_21 = 9.273e-10, f_21 = 9.27e-10, r_22 = 9.39e-10, f_22 = 9.373e-10, r_23 = 9.489e-10, f_23
= 9.487e-10, r_24 = 9.606e-10, f_24 = 9.589e-10, r_25 = 9.705e-10, f_25 = 9.703e-10, r_26 = 9.821e-10, f_26 =
9.805e-10, r_27 = 9.92e-10, f_27 = 9.918e-10, r_28 = 1.004e-09, f_28 = 1.002e-09, r_29 = 1.013e-09, f_29 =
1.013e-09, r_30 = 1.025e-09, f_30 = 1.023e-09, r_31 = 1.035e-09, f_31 = 1.035e-09, range = 3.409e-10, lsb_max
= 1.243e-11, lsb_min = 9.829e-12, skew_max = 1.95e-12
```

ss_bcs select_bank:
```
t_fine_rise = 8.188e-10, t_fine_fall = 8.134e-10, t_coarse_rise = 8.359e-11, t_coarse_fall = 8.554e-11,
old_coarse_10 = 0.01407, old_fine_2 = 1.155, new_coarse_10 = 1.141, new_fine_2 = -0.005174, code_moved = 1
```

ss_bcs bbpd:
```
p_200 = 3.393e-06, offset = 5.078e-13, late_at_early = 1, late_at_late = 0, offset_after_late = 9.57e-12,
offset_after_early = -5.898e-12
```

ss_bcs edge_combiner:
```
t_set = 2.587e-10, t_reset = 2.602e-10, rise_norm = 6.316e-09, fall_norm = 8.818e-09, next_norm = 1.132e-08,
duty_norm = 50.03, t_set_inv = 2.615e-10, t_reset_inv = 2.622e-10, rise_inv = 8.818e-09, fall_inv = 1.132e-08,
next_inv = 1.382e-08, duty_inv = 50.01, t_bypass_rise = 4.103e-10, t_bypass_fall = 4.308e-10, rise_bypass =
6.459e-09, fall_bypass = 8.981e-09, next_bypass = 1.146e-08, duty_bypass = 50.44, t_bypass_inv_rise =
3.813e-10, t_bypass_inv_fall = 4.08e-10
```

ss_bcs out_driver:
```
t_drv = 1.486e-10, t_drv_fall = 1.538e-10, t_leaf = 5.983e-10, t_rep = 5.825e-10, rep_err = -1.576e-11,
t_leaf_fall = 5.796e-10, t_rep_fall = 5.645e-10, leaf_high = 2.488e-09, leaf_period = 5e-09, duty_leaf =
49.76, i_drv = -2.975e-05, i_rep = -7.301e-05, p_drv = 3.392e-05, p_rep = 8.323e-05, p_200 = 0.0001171
```

ss_bcs rx_buffer:
```
t_fe = 1.247e-10, t_clk = 1.885e-10, t_clk_fall = 2.081e-10, t_clkb = 1.901e-10, skew_clk = -1.619e-12,
clk_high = 2.521e-09, clk_period = 5e-09, duty_clk = 50.41, i_rx = -1.755e-05, p_200 = 2.001e-05, min_pulse =
2.48e-09, gated_edges = 0
```

ss_bcs ccdc_overrun:
```
overrun_hi = 1, overrun_lo = 0.0004999
```

ss_bcs code_bank:
```
t_cq = 2.591e-10, q_ok = 1
```

ss_bcs overrun:
```
overrun_missed_edges = 0, overrun_false_edges = 0, overrun_windows_high = 3, overrun_windows_low = 3
```

ff_wcs ccdc:
```
supply_200 = -0.0003749, ring_3 = 9.79e-10, done_late = 1.407e-07, width_4 = 2.918e-10, start_4 = 1.935e-09,
begin_63 = 6.479e-10, begin_1 = 2.385e-08, begin_2 = 2.622e-08, begin_3 = 2.892e-08, begin_4 = 3.196e-08,
begin_5 = 3.534e-08, begin_6 = 3.905e-08, begin_7 = 4.309e-08, begin_8 = 4.748e-08, begin_15 = 5.219e-08,
begin_16 = 5.927e-08, begin_31 = 6.667e-08, begin_32 = 7.912e-08, delay_code_63 = 2.102e-08, d_63 = 2.102e-08,
delay_code_1 = 9.489e-10, d_1 = 9.489e-10, delay_code_2 = 1.273e-09, d_2 = 1.273e-09, delay_code_3 =
1.597e-09, d_3 = 1.597e-09, delay_code_4 = 1.921e-09, d_4 = 1.921e-09, delay_code_5 = 2.244e-09, d_5 =
2.244e-09, delay_code_6 = 2.568e-09, d_6 = 2.568e-09, delay_code_7 = 2.892e-09, d_7 = 2.892e-09, delay_code_8
= 3.216e-09, d_8 = 3.216e-09, delay_code_15 = 5.482e-09, d_15 = 5.482e-09, delay_code_16 = 5.806e-09, d_16 =
5.806e-09, delay_code_31 = 1.066e-08, d_31 = 1.066e-08, delay_code_32 = 1.099e-08, d_32 = 1.099e-08, ring_60 =
1.943e-08, tr = 3.238e-10, t0 = 6.252e-10, width = 2.918e-10, count_err = 0, miscounted_codes = 0, p_200 =
0.0004723
```

ff_wcs div4:
```
period_400 = 1e-08, high_400 = 5.009e-09, div_reset_max = 5.974e-06, div_b_reset_min = 1.26, first_rise =
1.077e-08, duty_400 = 50.09, reset_ok = 1, period_50 = 8e-08, high_50 = 4.001e-08, duty_50 = 50.01, period_25
= 1.6e-07, high_25 = 8.001e-08, duty_25 = 50.01
```

ff_wcs coarse_line:
```
r_0 = 6.44e-11, f_0 = 6.582e-11, r_1 = 1.453e-10, f_1 = 1.449e-10, r_2 = 2.274e-10, f_2 = 2.264e-10, r_3 =
3.073e-10, f_3 = 3.074e-10, r_4 = 3.888e-10, f_4 = 3.887e-10, r_5 = 4.693e-10, f_5 = 4.69e-10, r_6 =
5.518e-10, f_6 = 5.502e-10, r_7 = 6.317e-10, f_7 = 6.311e-10, r_8 = 7.139e-10, f_8 = 7.128e-10, r_9 =
7.945e-10, f_9 = 7.935e-10, r_10 = 8.775e-10, f_10 = 8.753e-10, r_11 = 9.568e-10, f_11 = 9.552e-10, r_12 =
1.04e-09, f_12 = 1.036e-09, r_13 = 1.12e-09, f_13 = 1.119e-09, r_14 = 1.202e-09, f_14 = 1.2e-09, r_15 =
1.283e-09, f_15 = 1.28e-09, r_16 = 1.364e-09, f_16 = 1.363e-09, line_current = -0.0001345, p_200 = 0.0001694,
r_17 = 1.445e-09, f_17 = 1.443e-09, r_18 = 1.527e-09, f_18 = 1.524e-09, r_19 = 1.607e-09, f_19 = 1.604e-09,
r_20 = 1.689e-09, f_20 = 1.686e-09, r_21 = 1.769e-09, f_21 = 1.767e-09, r_22 = 1.851e-09, f_22 = 1.848e-09,
r_23 = 1.931e-09, f_23 = 1.928e-09, r_24 = 2.014e-09, f_24 = 2.01e-09, r_25 = 2.094e-09, f_25 = 2.092e-09,
r_26 = 2.176e-09, f_26 = 2.174e-09, r_27 = 2.257e-09, f_27 = 2.254e-09, r_28 = 2.339e-09, f_28 = 2.336e-09,
r_29 = 2.419e-09, f_29 = 2.417e-09, r_30 = 2.501e-09, f_30 = 2.499e-09, r_31 = 2.58e-09, f_31 = 2.579e-09,
step_max = 8.298e-11, step_min = 7.846e-11, range = 2.515e-09
```

ff_wcs fine_line:
```
r_0 = 3.404e-10, f_0 = 3.4e-10, r_1 = 3.458e-10, f_1 = 3.471e-10, r_2 = 3.532e-10, f_2 = 3.528e-10, r_3 =
3.59e-10, f_3 = 3.599e-10, r_4 = 3.66e-10, f_4 = 3.657e-10, r_5 = 3.717e-10, f_5 = 3.726e-10, r_6 = 3.79e-10,
f_6 = 3.785e-10, r_7 = 3.843e-10, f_7 = 3.854e-10, r_8 = 3.916e-10, f_8 = 3.91e-10, r_9 = 3.971e-10, f_9 =
3.981e-10, r_10 = 4.041e-10, f_10 = 4.036e-10, r_11 = 4.097e-10, f_11 = 4.105e-10, r_12 = 4.167e-10, f_12 =
4.162e-10, r_13 = 4.221e-10, f_13 = 4.23e-10, r_14 = 4.292e-10, f_14 = 4.287e-10, r_15 = 4.344e-10, f_15 =
4.355e-10, r_16 = 4.415e-10, f_16 = 4.41e-10, line_current = -4.404e-05, p_200 = 5.549e-05, r_17 = 4.469e-10,
f_17 = 4.479e-10, r_18 = 4.537e-10, f_18 = 4.533e-10, r_19 = 4.592e-10, f_19 = 4.601e-10, r_20 = 4.66e-10,
f_20 = 4.656e-10, r_21 = 4.714e-10, f_21 = 4.723e-10, r_22 = 4.783e-10, f_22 = 4.779e-10, r_23 = 4.835e-10,
f_23 = 4.845e-10, r_24 = 4.904e-10, f_24 = 4.9e-10, r_25 = 4.956e-10, f_25 = 4.968e-10, r_26 = 5.024e-10, f_26
= 5.021e-10, r_27 = 5.078e-10, f_27 = 5.089e-10, r_28 = 5.144e-10, f_28 = 5.142e-10, r_29 = 5.198e-10, f_29 =
5.208e-10, r_30 = 5.265e-10, f_30 = 5.263e-10, r_31 = 5.317e-10, f_31 = 5.328e-10, range = 1.913e-10, lsb_max
= 7.37e-12, lsb_min = 5.155e-12, skew_max = 1.261e-12
```

ff_wcs select_bank:
```
t_fine_rise = 4.219e-10, t_fine_fall = 4.208e-10, t_coarse_rise = 4.44e-11, t_coarse_fall = 4.53e-11,
old_coarse_10 = 0.002065, old_fine_2 = 1.263, new_coarse_10 = 1.26, new_fine_2 = -3.807e-06, code_moved = 1
```

ff_wcs bbpd:
```
p_200 = 4.377e-06, offset = 1.289e-12, late_at_early = 1, late_at_late = 0, offset_after_late = 5.977e-12,
offset_after_early = -3.555e-12
```

ff_wcs edge_combiner:
```
t_set = 1.284e-10, t_reset = 1.295e-10, rise_norm = 6.175e-09, fall_norm = 8.676e-09, next_norm = 1.118e-08,
duty_norm = 50.02, t_set_inv = 1.3e-10, t_reset_inv = 1.304e-10, rise_inv = 8.677e-09, fall_inv = 1.118e-08,
next_inv = 1.368e-08, duty_inv = 50.01, t_bypass_rise = 2.09e-10, t_bypass_fall = 2.178e-10, rise_bypass =
6.249e-09, fall_bypass = 8.76e-09, next_bypass = 1.125e-08, duty_bypass = 50.22, t_bypass_inv_rise =
1.929e-10, t_bypass_inv_fall = 2.045e-10
```

ff_wcs out_driver:
```
t_drv = 7.852e-11, t_drv_fall = 8.123e-11, t_leaf = 4.463e-10, t_rep = 4.588e-10, rep_err = 1.251e-11,
t_leaf_fall = 4.266e-10, t_rep_fall = 4.384e-10, leaf_high = 2.485e-09, leaf_period = 5e-09, duty_leaf =
49.69, i_drv = -3.493e-05, i_rep = -9.32e-05, p_drv = 4.401e-05, p_rep = 0.0001174, p_200 = 0.0001614
```

ff_wcs rx_buffer:
```
t_fe = 7.641e-11, t_clk = 9.885e-11, t_clk_fall = 1.061e-10, t_clkb = 9.721e-11, skew_clk = 1.639e-12,
clk_high = 2.507e-09, clk_period = 5e-09, duty_clk = 50.14, i_rx = -2.044e-05, p_200 = 2.575e-05, min_pulse =
2.495e-09, gated_edges = 0
```

ff_wcs ccdc_overrun:
```
overrun_hi = 0.9999, overrun_lo = 0.0007406
```

ff_wcs code_bank:
```
t_cq = 1.694e-10, q_ok = 1
```

ff_wcs overrun:
```
overrun_missed_edges = 0, overrun_false_edges = 0, overrun_windows_high = 3, overrun_windows_low = 3
```

