edge_combiner duty and path delays at 200 MHz
.include spice/edge_combiner.sp

.param invert_level=0 bypass_level=0
vdd vdd 0 {vdd}

* SET AND RESET PULSES
vset_a src_a 0 pulse({vdd} 0 1n 50p 50p 150p 5n)
vset_b src_b 0 pulse({vdd} 0 3.5n 50p 50p 150p 5n)
xdrv_a src_a set_a vdd 0 nx_inv_2
xdrv_b src_b set_b vdd 0 nx_inv_2

* RECEIVER CLOCK
vclk src_clk 0 pulse({vdd} 0 1n 50p 50p 2.45n 5n)
xdrv_clk src_clk clk vdd 0 nx_inv_4

* CODE BANK OUTPUTS
vinvert src_invert 0 {vdd*(1-invert_level)}
vbypass src_bypass 0 {vdd*(1-bypass_level)}
xdrv_invert src_invert invert vdd 0 nx_inv_1
xdrv_bypass src_bypass bypass vdd 0 nx_inv_1

* DEVICE UNDER TEST
xdut set_a set_b clk invert bypass out vdd 0 edge_combiner

* SELECT BANK INPUT
* out is ccdu_out of narix_core. The bank's first settling stage hangs on it, with the second stage
* and both pulse taps behind it as in spice/select_bank.sp.
cw_ccdu_out out 0 13f
xsettle_1 out settle_1 vdd 0 nx_inv_2
xsettle_2 settle_1 settle_2 vdd 0 nx_inv_2
xsettle_3 settle_2 settle_3 vdd 0 nx_inv_1
xdelay_1 settle_1 delay_1 vdd 0 nx_inv_1
xdelay_2 delay_1 delay_2 vdd 0 nx_inv_1
xdelay_3 delay_2 delay_3 vdd 0 nx_inv_1
xdelay_4 delay_3 delay_4 vdd 0 nx_inv_1
xdelay_5 delay_4 delay_5 vdd 0 nx_inv_1
xdelay_6 delay_5 delay_6 vdd 0 nx_inv_1
xpulse_rise settle_1 delay_5 pulse_rise vdd 0 nx_nor2_1
xpulse_fall settle_2 delay_6 pulse_fall vdd 0 nx_nor2_1
cw_settle_1 settle_1 0 1.2f
cw_settle_2 settle_2 0 1.2f
cw_settle_3 settle_3 0 0.6f
cw_delay_1 delay_1 0 0.6f
cw_delay_2 delay_2 0 0.6f
cw_delay_3 delay_3 0 0.6f
cw_delay_4 delay_4 0 0.6f
cw_delay_5 delay_5 0 0.6f
cw_delay_6 delay_6 0 0.6f
cw_pulse_rise pulse_rise 0 0.6f
cw_pulse_fall pulse_fall 0 0.6f

.option method=trap
.tran 1.9p 15n

.control
set num_threads=1

* SET AND RESET
alterparam invert_level = 0
alterparam bypass_level = 0
reset
tran 1.9p 15n
let half = v(vdd)[0] / 2
meas tran t_set trig v(set_a) val=$&half rise=1 td=5.5n targ v(out) val=$&half rise=1 td=5.5n
meas tran t_reset trig v(set_b) val=$&half rise=1 td=5.5n targ v(out) val=$&half fall=1 td=5.5n
meas tran rise_norm when v(out)=$&half rise=1 td=5.5n
meas tran fall_norm when v(out)=$&half fall=1 td=$&rise_norm
meas tran next_norm when v(out)=$&half rise=1 td=$&fall_norm
let duty_norm = 100 * (fall_norm - rise_norm) / (next_norm - rise_norm)
print duty_norm

* INVERTED
alterparam invert_level = 1
reset
tran 1.9p 15n
let half = v(vdd)[0] / 2
meas tran t_set_inv trig v(set_b) val=$&half rise=1 td=5.5n targ v(out) val=$&half rise=1 td=5.5n
meas tran t_reset_inv trig v(set_a) val=$&half rise=1 td=5.5n targ v(out) val=$&half fall=1 td=5.5n
meas tran rise_inv when v(out)=$&half rise=1 td=5.5n
meas tran fall_inv when v(out)=$&half fall=1 td=$&rise_inv
meas tran next_inv when v(out)=$&half rise=1 td=$&fall_inv
let duty_inv = 100 * (fall_inv - rise_inv) / (next_inv - rise_inv)
print duty_inv

* BYPASS
alterparam invert_level = 0
alterparam bypass_level = 1
reset
tran 1.9p 15n
let half = v(vdd)[0] / 2
meas tran t_bypass_rise trig v(clk) val=$&half rise=1 td=5.5n targ v(out) val=$&half rise=1 td=5.5n
meas tran t_bypass_fall trig v(clk) val=$&half fall=1 td=5.5n targ v(out) val=$&half fall=1 td=5.5n
meas tran rise_bypass when v(out)=$&half rise=1 td=5.5n
meas tran fall_bypass when v(out)=$&half fall=1 td=$&rise_bypass
meas tran next_bypass when v(out)=$&half rise=1 td=$&fall_bypass
let duty_bypass = 100 * (fall_bypass - rise_bypass) / (next_bypass - rise_bypass)
print duty_bypass

* BYPASS INVERTED
alterparam invert_level = 1
alterparam bypass_level = 1
reset
tran 1.9p 15n
let half = v(vdd)[0] / 2
meas tran t_bypass_inv_rise trig v(clk) val=$&half fall=1 td=5.5n targ v(out) val=$&half rise=1 td=5.5n
meas tran t_bypass_inv_fall trig v(clk) val=$&half rise=1 td=5.5n targ v(out) val=$&half fall=1 td=5.5n
.endc
.end
