clk_out duty cycle through the cycle-controlled unit at 200 and 50 MHz
.include spice/rx_front.sp
.include spice/rx_buffer.sp
.include spice/code_bank.sp
.include spice/ccdc.sp
.include spice/edge_combiner.sp
.include spice/coarse_line.sp
.include spice/fine_line.sp
.include spice/select_bank.sp
.include spice/out_driver.sp
.include spice/tree_replica.sp
.include benches/loop/tree_root.sp

* LOCK CODES
* 200 MHz: count 2 and invert 0 at every corner; the loop bench locks at count 2 at slow, 3 at typical and
* 8 at fast, and the 50 MHz run holds the longer count. 50 MHz: count 12 and invert 1, which keeps
* the cell delay between about 4.6 ns (fast) and 10.3 ns (slow) in the 20 ns period. Both runs use
* coarse 10 (cs0 to cs9 high), fine 14 (fs0 to fs13 high) and bypass 0.
.param fref=200e6 count=2 invert_level=0 tstart=1.2n
.param period={1/fref}

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* FORWARDED CLOCK
* 50 ohm source with 100 ps edges into the 200 fF of the pad and its ESD diodes
vclk src 0 pulse(0 {vdd} {tstart} 100p 100p {0.5*period-100p} {period})
rsrc src pad 50
cpad pad 0 200f

* RUN AND CODE STROBE
* The bank takes the codes at 0.4 ns and run rises at 0.8 ns, so every cell starts from reset
* with its code latched and the first clock edge is the first trigger.
vrun run_src 0 pwl(0 {vdd} 0.8n {vdd} 0.85n 0)
xrun run_src run vbench 0 nx_inv_1
vstrobe strobe_src 0 pwl(0 {vdd} 0.4n {vdd} 0.45n 0)
xstrobe strobe_src strobe vbench 0 nx_inv_4

* COUNT CODE
vcount0 count0 0 {vdd*(count - 2*floor(count/2))}
vcount1 count1 0 {vdd*(floor(count/2) - 2*floor(count/4))}
vcount2 count2 0 {vdd*(floor(count/4) - 2*floor(count/8))}
vcount3 count3 0 {vdd*(floor(count/8) - 2*floor(count/16))}
vcount4 count4 0 {vdd*(floor(count/16) - 2*floor(count/32))}
vcount5 count5 0 {vdd*(floor(count/32) - 2*floor(count/64))}
vinvert invert 0 {vdd*invert_level}
vsel_on sel_on 0 {vdd}

* RECEIVER AND STANDBY
xrx pad run fe clk clk_b vdd 0 rx_buffer
xpark run park vdd 0 nx_inv_1

* CODE BANK
* The count, invert and bypass levels reach the cells and the combiner through the bank, as in the core.
xbank strobe count0 count1 count2 count3 count4 count5 invert 0
+ q0 q1 q2 q3 q4 q5 qinv qbyp vdd 0 code_bank

* CYCLE-CONTROLLED DELAY UNIT
xcells clk clk_b park q0 q1 q2 q3 q4 q5 done_a done_b overrun_a overrun_b vdd 0 ccdc_pair
xovr any_overrun overrun_a overrun_b vbench 0 sg13g2_or2_1     $ overrun window input
xcomb done_a done_b clk qinv qbyp ccdu_out vdd 0 edge_combiner

* SELECT BANK AND LINES
* Coarse 10 and fine 14, held in the bank's latches
xselect vdd 0 ccdu_out fine_in fine_out coarse_in
+ sel_on sel_on sel_on sel_on sel_on sel_on sel_on sel_on sel_on sel_on
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sel_on sel_on sel_on sel_on sel_on sel_on sel_on sel_on sel_on sel_on sel_on sel_on sel_on sel_on
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qc12 qc13 qc14 qc15
+ qc16 qc17 qc18 qc19 qc20 qc21 qc22 qc23 qc24 qc25 qc26 qc27 qc28 qc29 qc30 qc31
+ qf0 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qf8 qf9 qf10 qf11 qf12 qf13 qf14 qf15
+ qf16 qf17 qf18 qf19 qf20 qf21 qf22 qf23 qf24 qf25 qf26 qf27 qf28 qf29 qf30
+ select_bank
xfine fine_in qf0 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qf8 qf9 qf10 qf11 qf12 qf13 qf14 qf15
+ qf16 qf17 qf18 qf19 qf20 qf21 qf22 qf23 qf24 qf25 qf26 qf27 qf28 qf29 qf30
+ fine_out vdd 0 fine_line
xcoarse coarse_in qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qc12 qc13 qc14 qc15
+ qc16 qc17 qc18 qc19 qc20 qc21 qc22 qc23 qc24 qc25 qc26 qc27 qc28 qc29 qc30 qc31
+ coarse_out vdd 0 coarse_line

* OUTPUT DRIVER AND ITS LOAD
xdrv coarse_out clk_out vdd 0 out_driver
xtree clk_out vbench 0 rx_tree_root
xrep clk_out fb vbench 0 tree_replica
xpd_data fb pd_data vbench 0 nx_inv_2        $ bbpd data input

* RECEIVER LOADS OUTSIDE THE BENCH
xpd_clk fe pd_clk vbench 0 nx_inv_2          $ bbpd clock input
cw_fe fe 0 5f
xdiv_clk clk div_clk vbench 0 nx_inv_1       $ div4 clock input

.option method=trap

.control
set num_threads=1
save clk_out clk clk_b done_a done_b ccdu_out vdd

* 200 MHZ
* The run stops once the fifth receiver edge has reached clk_out at the slow corner. The duty is read
* over the last whole output period. It is printed only when that period and the one before it are
* each within 0.2% of the input period, so an output still settling from the start gives no duty.
tran 1p 29n 0 20p uic
let half = v(vdd)[0] / 2
let cycle = 5n
let tolerance = 0.002
meas tran last_200 when v(clk_out)=$&half rise=last
let from = last_200 - 1.1*cycle
meas tran rise_200 when v(clk_out)=$&half rise=1 td=$&from
meas tran fall_200 when v(clk_out)=$&half fall=1 td=$&rise_200
meas tran next_200 when v(clk_out)=$&half rise=1 td=$&fall_200
let from = rise_200 - 1.1*cycle
meas tran before_200 when v(clk_out)=$&half rise=1 td=$&from
let duty_200_pct = 100 * (fall_200 - rise_200) / (next_200 - rise_200)
let period_200_ns = 1e9 * (next_200 - rise_200)
let period_before_200_ns = 1e9 * (rise_200 - before_200)
let settled_200 = (abs(next_200 - rise_200 - cycle) le tolerance*cycle) * (abs(rise_200 - before_200 - cycle) le tolerance*cycle)

* high time parts
* Each clk_out edge is traced back through the combiner and its cell to the receiver edge.
let from = rise_200 - 5n
meas tran set_200 when v(done_a)=$&half rise=1 td=$&from
meas tran ccdu_rise_200 when v(ccdu_out)=$&half rise=1 td=$&from
meas tran ccdu_fall_200 when v(ccdu_out)=$&half fall=1 td=$&ccdu_rise_200
let from = fall_200 - 5n
meas tran reset_200 when v(done_b)=$&half rise=1 td=$&from
let from = set_200 - 0.9*cycle
meas tran rx_rise_200 when v(clk)=$&half rise=1 td=$&from
let from = reset_200 - 0.9*cycle
meas tran rx_fall_200 when v(clk_b)=$&half rise=1 td=$&from
meas tran first_clk_200 when v(clk)=$&half rise=1 td=1n
let rx_200_ps = 1e12 * (rx_fall_200 - rx_rise_200 - cycle/2)
let cells_200_ps = 1e12 * ((reset_200 - rx_fall_200) - (set_200 - rx_rise_200))
let combiner_200_ps = 1e12 * (ccdu_fall_200 - ccdu_rise_200 - cycle/2) - rx_200_ps - cells_200_ps
let lines_200_ps = 1e12 * ((fall_200 - rise_200) - (ccdu_fall_200 - ccdu_rise_200))
let cell_200_ns = 1e9 * (set_200 - rx_rise_200)
let latency_200_ns = 1e9 * (rise_200 - rx_rise_200)
let input_cycle_200 = floor((rx_rise_200 - first_clk_200) / cycle + 0.25)
print period_200_ns period_before_200_ns rx_200_ps cells_200_ps combiner_200_ps lines_200_ps cell_200_ns latency_200_ns input_cycle_200
if settled_200
  print duty_200_pct
else
  echo "duty_200: clk_out is off the 5 ns input period, so no duty is given"
end

* 50 MHZ
* Under uic the combiner can come up set, which hides the first rise with invert 0. With invert 1
* the rise comes from cell B on the falling receiver edges. The run stops once the fourth of them
* has reached clk_out at the slow corner, and the duty is read and checked as at 200 MHz.
alterparam fref=50e6
alterparam count=12
alterparam invert_level=1
reset
tran 1p 87n 0 20p uic
let half = v(vdd)[0] / 2
let cycle = 20n
let tolerance = 0.002
meas tran last_50 when v(clk_out)=$&half rise=last
let from = last_50 - 1.1*cycle
meas tran rise_50 when v(clk_out)=$&half rise=1 td=$&from
meas tran fall_50 when v(clk_out)=$&half fall=1 td=$&rise_50
meas tran next_50 when v(clk_out)=$&half rise=1 td=$&fall_50
let from = rise_50 - 1.1*cycle
meas tran before_50 when v(clk_out)=$&half rise=1 td=$&from
let duty_50_pct = 100 * (fall_50 - rise_50) / (next_50 - rise_50)
let period_50_ns = 1e9 * (next_50 - rise_50)
let period_before_50_ns = 1e9 * (rise_50 - before_50)
let settled_50 = (abs(next_50 - rise_50 - cycle) le tolerance*cycle) * (abs(rise_50 - before_50 - cycle) le tolerance*cycle)

* high time parts
* Each clk_out edge is traced back through the combiner and its cell to the receiver edge.
let from = rise_50 - 5n
meas tran set_50 when v(done_b)=$&half rise=1 td=$&from
meas tran ccdu_rise_50 when v(ccdu_out)=$&half rise=1 td=$&from
meas tran ccdu_fall_50 when v(ccdu_out)=$&half fall=1 td=$&ccdu_rise_50
let from = fall_50 - 5n
meas tran reset_50 when v(done_a)=$&half rise=1 td=$&from
let from = set_50 - 0.9*cycle
meas tran rx_rise_50 when v(clk_b)=$&half rise=1 td=$&from
let from = reset_50 - 0.9*cycle
meas tran rx_fall_50 when v(clk)=$&half rise=1 td=$&from
meas tran first_clk_50 when v(clk)=$&half rise=1 td=1n
let rx_50_ps = 1e12 * (rx_fall_50 - rx_rise_50 - cycle/2)
let cells_50_ps = 1e12 * ((reset_50 - rx_fall_50) - (set_50 - rx_rise_50))
let combiner_50_ps = 1e12 * (ccdu_fall_50 - ccdu_rise_50 - cycle/2) - rx_50_ps - cells_50_ps
let lines_50_ps = 1e12 * ((fall_50 - rise_50) - (ccdu_fall_50 - ccdu_rise_50))
let cell_50_ns = 1e9 * (set_50 - rx_rise_50)
let latency_50_ns = 1e9 * (rise_50 - rx_rise_50)
let input_cycle_50 = floor((rx_rise_50 - first_clk_50) / cycle + 0.25)
print period_50_ns period_before_50_ns rx_50_ps cells_50_ps combiner_50_ps lines_50_ps cell_50_ns latency_50_ns input_cycle_50
if settled_50
  print duty_50_pct
else
  echo "duty_50: clk_out is off the 20 ns input period, so no duty is given"
end
.endc
.end
