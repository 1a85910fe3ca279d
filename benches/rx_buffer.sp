rx_buffer at 200 MHz with a standby cycle
.include spice/rx_front.sp
.include spice/rx_buffer.sp
.include spice/bbpd.sp

* SUPPLIES
* The loads and the run driver sit on vload, so that p_200 holds the receiver alone.
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* FORWARDED CLOCK AT THE BUMP
vclk source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rsource source pad 50
cpad pad 0 200f

* RUN
* run falls at 42.5 ns and rises at 62 ns, both while fe is high.
vrun run_n 0 pwl(0 0 42.5n 0 42.55n {vdd} 62n {vdd} 62.05n 0)
xrun run_n run vload 0 nx_inv_1

xdut pad run fe fe_n clk clk_b vdd 0 rx_buffer

* STANDBY GATES
* The core's own: sleep rises on the second falling fe edge after run falls and falls as run rises.
xpark run park vload 0 nx_inv_1
xsettle_clk settle_ref sleep settle_clk vload 0 nx_nor2_1
xsettle1 settle1 settle_clk park park vload 0 sg13g2_dfrbpq_1
xsettle2 settle2 settle_clk settle1 park vload 0 sg13g2_dfrbpq_1
xsleep_n settle2 park sleep_n vload 0 nx_nand2_1
xsleep sleep_n sleep vload 0 nx_inv_4
cw_park park 0 2.0f
cw_sleep_n sleep_n 0 4.0f
cw_sleep sleep 0 41.2f

* NEXT STAGES
* Each output carries the cells that hang on its net in narix_core, on vload: fb low at the detector
* buffer and the cell flops with their resets off. fe's own wire is inside rx_buffer.
xpd_buffer fe 0 fe_n pd_clk pd_fb settle_ref sleep vload 0 pd_buffer
xpd pd_clk pd_fb pd_late vload 0 bbpd
cw_pd_clk pd_clk 0 5f
cw_pd_fb pd_fb 0 5f
cw_settle_ref settle_ref 0 4f

xstart_a run_a clk vload vload vload 0 sg13g2_dfrbpq_1     $ ccdc A start
xover_a overrun_a clk 0 vload vload 0 sg13g2_dfrbpq_1      $ ccdc A overrun
xcomb_clk1 clk comb_clk_n vload 0 nx_inv_1                 $ edge combiner bypass clock
xcomb_clk2 comb_clk_n comb_clk_p vload 0 nx_inv_1
xdiv_ck1 clk div_ck_n vload 0 nx_inv_1                     $ div4 clock buffer
xdiv_ck2 div_ck_n div_ck vload 0 nx_inv_2
cw_clk clk 0 15.2f

xstart_b run_b clk_b vload vload vload 0 sg13g2_dfrbpq_1   $ ccdc B start
xover_b overrun_b clk_b 0 vload vload 0 sg13g2_dfrbpq_1    $ ccdc B overrun
cw_clk_b clk_b 0 9.2f

.option method=trap
.tran 5p 72n

* TIMING AND POWER, RUN HIGH
.meas tran t_fe trig v(pad) val={vdd/2} rise=1 td=15n targ v(fe) val={vdd/2} rise=1 td=15n
.meas tran t_clk trig v(fe) val={vdd/2} rise=1 td=15n targ v(clk) val={vdd/2} rise=1 td=15n
.meas tran t_clk_fall trig v(fe) val={vdd/2} fall=1 td=15n targ v(clk) val={vdd/2} fall=1 td=15n
.meas tran t_clkb trig v(fe) val={vdd/2} fall=1 td=15n targ v(clk_b) val={vdd/2} rise=1 td=15n
.meas tran skew_clk param='t_clk - t_clkb'
* The detector's retiming flop launches pd_late on the falling pd_clk, ahead of the falling clk that
* the logic's timing takes as its reference, so the flow's input delay is its clock to output less this.
.meas tran t_pd_clk_fall trig v(fe) val={vdd/2} fall=1 td=15n targ v(pd_clk) val={vdd/2} fall=1 td=15n
.meas tran pd_clk_lead_fall param='t_clk_fall - t_pd_clk_fall'
.meas tran clk_high trig v(clk) val={vdd/2} rise=1 td=15n targ v(clk) val={vdd/2} fall=1 td=15n
.meas tran clk_period trig v(clk) val={vdd/2} rise=1 td=15n targ v(clk) val={vdd/2} rise=2 td=15n
.meas tran duty_clk param='100 * clk_high / clk_period'
.meas tran i_rx avg i(vdd) from=15n to=35n
.meas tran p_200 param='-vdd * i_rx'

* STANDBY WINDOW
* Edges of clk and clk_b are counted from the closing of the gate to the rise of run.
.control
run
linearize v(clk) v(clk_b) v(vdd)
let half = mean(v(vdd)) / 2
let above = v(clk) gt half
let above_b = v(clk_b) gt half
let n = length(time)
let i = floor(36n / (time[1] - time[0]))
let last = -1
let now = above[i]
let now_b = above_b[i]
let min_pulse = 1
let gated_edges = 0
while i < n
  if above_b[i] ne now_b
    let now_b = above_b[i]
    if time[i] gt 44.5n and time[i] lt 62n
      let gated_edges = gated_edges + 1
    end
  end
  if above[i] ne now
    let now = above[i]
    if time[i] gt 44.5n and time[i] lt 62n
      let gated_edges = gated_edges + 1
    end
    let width = time[i] - last
    if last gt 0
      if width lt min_pulse
        let min_pulse = width
      end
    end
    let last = time[i]
  end
  let i = i + 1
end
print min_pulse gated_edges
quit
.endc
.end
