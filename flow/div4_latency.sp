div4 latency from clk to clk_div at 400 MHz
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

* The latency runs from the last clk edge ahead of the second clk_div edge.
alterparam tclk = 2.5n
reset
tran 2p 30n
let half = v(vdd)[0] / 2
meas tran div_rise when v(clk_div)=$&half rise=2
let latency = 0
let k = 1
while k < 12
  meas tran clk_rise when v(clk)=$&half rise=$&k
  if clk_rise < div_rise
    let latency = div_rise - clk_rise
  end
  let k = k + 1
end
meas tran buf_rise when v(clk_div_buf)=$&half rise=2
let latency_buf = buf_rise - div_rise + latency
print latency latency_buf
.endc
.end
