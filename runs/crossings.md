# Block benches at the corner crossings

Printed by `make crossings` at commit 99cb4b0, one `signoff sim` for each crossing.

This is a trial of five benches (ccdc, overrun, bbpd, code_bank and blocks) at two crossings (slow_cold and ff_wcs),
one job at a time, run as `make crossings CROSSINGS="slow_cold ff_wcs" CROSSING_BENCHES="ccdc overrun bbpd code_bank
blocks" CROSSING_JOBS=1`. The record of every bench at the four crossings is made again with `make crossings`.

## slow_cold

`signoff sim signoff/crossings.toml ccdc overrun bbpd code_bank blocks --corner slow_cold --samples 0 -j 1 --out build/crossings/slow_cold` exited with 1.

```
blocks slow_cold: the command of bench blocks exited with 1: KeyError: 'slow_cold'; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
bbpd slow_cold: p_200=3.2323e-06, offset=7.3047e-12, late_at_early=1, late_at_late=0, retime_edge=2.3567e-08..2.3568e-08, late_read=-3.1534e-07..1.14, offset_after_late=1.0898e-11, offset_after_early=-3.5547e-12, late_off_rail_pct=0.00035088
ccdc slow_cold: supply_200=-0.00032192, ring_3=1.7238e-09, done_late=-1.5112e-05, width_4=5.0998e-10, start_4=3.454e-09, begin_63=6.5832e-10, begin_1=4.05e-08, begin_2=4.3647e-08, begin_3=4.7386e-08, begin_4=5.1717e-08, begin_5=5.664e-08, begin_6=6.2155e-08, begin_7=6.8262e-08, begin_8=7.496e-08, begin_15=8.225e-08, begin_16=9.3684e-08, begin_31=1.0571e-07, begin_32=1.2661e-07, delay_code_63=3.7444e-08, d_63=3.7444e-08, delay_code_1=1.7292e-09, d_1=1.7292e-09, delay_code_2=2.3072e-09, d_2=2.3072e-09, delay_code_3=2.8803e-09, d_3=2.8803e-09, delay_code_4=3.458e-09, d_4=3.458e-09, delay_code_5=4.0312e-09, d_5=4.0312e-09 and 21 more
overrun slow_cold: overrun_missed_edges=0, overrun_false_edges=0, overrun_windows_high=3, overrun_windows_low=3
code_bank slow_cold: t_cq=4.0099e-10, q_ok=1
row cover_count_50, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: KeyError: 'slow_cold'; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row cover_count_250, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: KeyError: 'slow_cold'; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row cover_bypass_250, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: KeyError: 'slow_cold'; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row cover_bypass_400, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: KeyError: 'slow_cold'; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row coarse_over_count, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: KeyError: 'slow_cold'; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row fine_over_coarse, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: KeyError: 'slow_cold'; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row cover_count_25, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: KeyError: 'slow_cold'; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row cold_lock_50, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: KeyError: 'slow_cold'; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row cold_lock_400, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: KeyError: 'slow_cold'; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row relock_standby, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: KeyError: 'slow_cold'; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row random_jitter, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: KeyError: 'slow_cold'; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row cold_lock_25, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench blocks exited with 1: KeyError: 'slow_cold'; see build/crossings/slow_cold/spec/blocks/slow_cold/command.log
row bbpd_rail, met on the schematic: 0.000350877 % (at most 10) at slow_cold
row ccdc_count_corners, met on the schematic: 0 (at most 0) at slow_cold
row overrun_window, met on the schematic: 0 (at most 0) at slow_cold
row overrun_false, met on the schematic: 0 (at most 0) at slow_cold
Not a sign-off. Schematic of nx_inv_2, nx_inv_1, sg13g2_tiehi, sg13g2_nor2_1, sg13g2_dfrbpq_1 and 27 more; runs in build/crossings/slow_cold/spec
```

## ff_wcs

`signoff sim signoff/crossings.toml ccdc overrun bbpd code_bank blocks --corner ff_wcs --samples 0 -j 1 --out build/crossings/ff_wcs` exited with 1.

```
blocks ff_wcs: the command of bench blocks exited with 1: KeyError: 'ff_wcs'; see build/crossings/ff_wcs/spec/blocks/ff_wcs/command.log
bbpd ff_wcs: p_200=4.3766e-06, offset=1.2891e-12, late_at_early=1, late_at_late=0, retime_edge=2.3554e-08..2.3554e-08, late_read=4.176e-08..1.26, offset_after_late=5.9766e-12, offset_after_early=-3.5547e-12, late_off_rail_pct=1.0558e-05
ccdc ff_wcs: supply_200=-0.00037487, ring_3=9.7903e-10, done_late=1.4068e-07, width_4=2.9185e-10, start_4=1.9353e-09, begin_63=6.4792e-10, begin_1=2.3854e-08, begin_2=2.622e-08, begin_3=2.8923e-08, begin_4=3.1961e-08, begin_5=3.5335e-08, begin_6=3.9046e-08, begin_7=4.3093e-08, begin_8=4.7476e-08, begin_15=5.2195e-08, begin_16=5.9267e-08, begin_31=6.6675e-08, begin_32=7.9125e-08, delay_code_63=2.1024e-08, d_63=2.1024e-08, delay_code_1=9.4893e-10, d_1=9.4893e-10, delay_code_2=1.2728e-09, d_2=1.2728e-09, delay_code_3=1.5967e-09, d_3=1.5967e-09, delay_code_4=1.9208e-09, d_4=1.9208e-09, delay_code_5=2.2438e-09, d_5=2.2438e-09 and 21 more
overrun ff_wcs: overrun_missed_edges=0, overrun_false_edges=0, overrun_windows_high=3, overrun_windows_low=3
code_bank ff_wcs: t_cq=1.6943e-10, q_ok=1
row cover_count_50, not measured: 1 of 1 runs gave no value: at ff_wcs, the command of bench blocks exited with 1: KeyError: 'ff_wcs'; see build/crossings/ff_wcs/spec/blocks/ff_wcs/command.log
row cover_count_250, not measured: 1 of 1 runs gave no value: at ff_wcs, the command of bench blocks exited with 1: KeyError: 'ff_wcs'; see build/crossings/ff_wcs/spec/blocks/ff_wcs/command.log
row cover_bypass_250, not measured: 1 of 1 runs gave no value: at ff_wcs, the command of bench blocks exited with 1: KeyError: 'ff_wcs'; see build/crossings/ff_wcs/spec/blocks/ff_wcs/command.log
row cover_bypass_400, not measured: 1 of 1 runs gave no value: at ff_wcs, the command of bench blocks exited with 1: KeyError: 'ff_wcs'; see build/crossings/ff_wcs/spec/blocks/ff_wcs/command.log
row coarse_over_count, not measured: 1 of 1 runs gave no value: at ff_wcs, the command of bench blocks exited with 1: KeyError: 'ff_wcs'; see build/crossings/ff_wcs/spec/blocks/ff_wcs/command.log
row fine_over_coarse, not measured: 1 of 1 runs gave no value: at ff_wcs, the command of bench blocks exited with 1: KeyError: 'ff_wcs'; see build/crossings/ff_wcs/spec/blocks/ff_wcs/command.log
row cover_count_25, not measured: 1 of 1 runs gave no value: at ff_wcs, the command of bench blocks exited with 1: KeyError: 'ff_wcs'; see build/crossings/ff_wcs/spec/blocks/ff_wcs/command.log
row cold_lock_50, not measured: 1 of 1 runs gave no value: at ff_wcs, the command of bench blocks exited with 1: KeyError: 'ff_wcs'; see build/crossings/ff_wcs/spec/blocks/ff_wcs/command.log
row cold_lock_400, not measured: 1 of 1 runs gave no value: at ff_wcs, the command of bench blocks exited with 1: KeyError: 'ff_wcs'; see build/crossings/ff_wcs/spec/blocks/ff_wcs/command.log
row relock_standby, not measured: 1 of 1 runs gave no value: at ff_wcs, the command of bench blocks exited with 1: KeyError: 'ff_wcs'; see build/crossings/ff_wcs/spec/blocks/ff_wcs/command.log
row random_jitter, not measured: 1 of 1 runs gave no value: at ff_wcs, the command of bench blocks exited with 1: KeyError: 'ff_wcs'; see build/crossings/ff_wcs/spec/blocks/ff_wcs/command.log
row cold_lock_25, not measured: 1 of 1 runs gave no value: at ff_wcs, the command of bench blocks exited with 1: KeyError: 'ff_wcs'; see build/crossings/ff_wcs/spec/blocks/ff_wcs/command.log
row bbpd_rail, met on the schematic: 1.05577e-05 % (at most 10) at ff_wcs
row ccdc_count_corners, met on the schematic: 0 (at most 0) at ff_wcs
row overrun_window, met on the schematic: 0 (at most 0) at ff_wcs
row overrun_false, met on the schematic: 0 (at most 0) at ff_wcs
Not a sign-off. Schematic of nx_inv_2, nx_inv_1, sg13g2_tiehi, sg13g2_nor2_1, sg13g2_dfrbpq_1 and 27 more; runs in build/crossings/ff_wcs/spec
```
