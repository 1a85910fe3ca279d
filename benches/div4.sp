div4 division from 25 to 400 MHz and reset
.include spice/div4.sp
.include spice/code_bank.sp
.include spice/overrun_window.sp

.param tclk=2.5n
vdd vdd 0 {vdd}

* CLOCK AND RESET DRIVERS
vclk src_clk 0 pulse({vdd} 0 {tclk/5} 50p 50p {tclk/2-50p} {tclk})
xdrv_clk src_clk clk vdd 0 nx_inv_4
vrst src_rst 0 pwl(0 0 {1.6*tclk} 0 {1.6*tclk+50p} {vdd})
xdrv_rst src_rst rst vdd 0 nx_inv_1

* DEVICE UNDER TEST
xdut clk rst clk_div clk_div_b vdd 0 div4

* LOADS
* clk_div enters the logic's clock pin, and clk_div_b strobes the code bank and the overrun window.
* The window's flags and park are held low.
cw_clk_div clk_div 0 2.8f
xlogic clk_div_buf clk_div vdd 0 sg13g2_buf_4
cw_clk_div_b clk_div_b 0 14.4f
xbank clk_div_b 0 0 0 0 0 0 0 0 q0 q1 q2 q3 q4 q5 qinv qbyp vdd 0 code_bank
xwindow 0 0 clk_div_b 0 overrun vdd 0 overrun_window

.option method=trap
.tran 9.7p 60n

.control
set num_threads=1

* 400 MHZ AND RESET
alterparam tclk = 2.5n
reset
tran 4.9p 60n
let half = v(vdd)[0] / 2
let release = 1.6 * 2.5n + 25p
meas tran period_400 trig v(clk_div) val=$&half rise=2 targ v(clk_div) val=$&half rise=3
meas tran high_400 trig v(clk_div) val=$&half rise=2 targ v(clk_div) val=$&half fall=2
let duty_400 = 100 * high_400 / period_400
meas tran div_reset_max max v(clk_div) from=0.5n to=$&release
meas tran div_b_reset_min min v(clk_div_b) from=0.5n to=$&release
meas tran first_rise when v(clk_div)=$&half rise=1
let reset_ok = 0
if div_reset_max < 0.1 * half and div_b_reset_min > 1.8 * half and first_rise - release >= 2 * 2.5n
  let reset_ok = 1
end
print duty_400 reset_ok

* 50 MHZ
alterparam tclk = 20n
reset
tran 9.7p 190n
let half = v(vdd)[0] / 2
meas tran period_50 trig v(clk_div) val=$&half rise=1 targ v(clk_div) val=$&half rise=2
meas tran high_50 trig v(clk_div) val=$&half rise=1 targ v(clk_div) val=$&half fall=1
let duty_50 = 100 * high_50 / period_50
print duty_50

* 25 MHZ
alterparam tclk = 40n
reset
tran 19p 350n
let half = v(vdd)[0] / 2
meas tran period_25 trig v(clk_div) val=$&half rise=1 targ v(clk_div) val=$&half rise=2
meas tran high_25 trig v(clk_div) val=$&half rise=1 targ v(clk_div) val=$&half fall=1
let duty_25 = 100 * high_25 / period_25
print duty_25
.endc
.end
