clk_out duty cycle of the Narix core on transistors at 200 and then 50 MHz, with held codes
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
.include spice/bbpd.sp
.include spice/div4.sp
.include spice/overrun_window.sp
.include spice/narix_core.sp
.include benches/loop/tree_root.sp

* RUN PLAN
* Bump edges rise at tstart + k * 5 ns for k = 0 to 7, then every 20 ns from tswitch. div4 leaves
* reset on the first clk edge, so the bank strobe (rising clk_div_b) follows edges 4 and 8. The
* logic moves the codes from count 2, invert 0 to count 12, invert 1 after clk_div rises at edge 6,
* so the strobe of edge 8 gives the 50 MHz codes to every cell started on a 20 ns period.
.param tstart=0.5n cycles_200=8
.param tswitch={tstart + cycles_200*5n}
.param tcode={tstart + 32n}

* FORWARDED CLOCK
* 50 ohm source with 100 ps edges into the 200 fF of the pad and its ESD diodes, as in the loop harness
vclk_200 src mid pulse(0 {vdd} {tstart} 100p 100p 2.4n 5n {cycles_200})
vclk_50 mid 0 pulse(0 {vdd} {tswitch} 100p 100p 9.9n 20n)
rsrc src pad 50
cpad pad 0 200f

* SUPPLIES
vcore vddc 0 {vdd}
vlane vddl 0 {vdd}

* CORE
xcore pad clk_out ctl_pd_late ctl_clk_div ctl_overrun ctl_run
+ ctl_count0 ctl_count1 ctl_count2 ctl_count3 ctl_count4 ctl_count5 ctl_invert ctl_bypass ctl_sel_ready
+ ctl_cs0 ctl_cs1 ctl_cs2 ctl_cs3 ctl_cs4 ctl_cs5 ctl_cs6 ctl_cs7 ctl_cs8 ctl_cs9 ctl_cs10 ctl_cs11 ctl_cs12 ctl_cs13 ctl_cs14 ctl_cs15
+ ctl_cs16 ctl_cs17 ctl_cs18 ctl_cs19 ctl_cs20 ctl_cs21 ctl_cs22 ctl_cs23 ctl_cs24 ctl_cs25 ctl_cs26 ctl_cs27 ctl_cs28 ctl_cs29 ctl_cs30 ctl_cs31
+ ctl_fs0 ctl_fs1 ctl_fs2 ctl_fs3 ctl_fs4 ctl_fs5 ctl_fs6 ctl_fs7 ctl_fs8 ctl_fs9 ctl_fs10 ctl_fs11 ctl_fs12 ctl_fs13 ctl_fs14 ctl_fs15
+ ctl_fs16 ctl_fs17 ctl_fs18 ctl_fs19 ctl_fs20 ctl_fs21 ctl_fs22 ctl_fs23 ctl_fs24 ctl_fs25 ctl_fs26 ctl_fs27 ctl_fs28 ctl_fs29 ctl_fs30
+ vddc 0 narix_core

* PORT LOADS OF THE LOOP HARNESS
* One root-to-leaf path of the receiver tree, the data receiver on the pad and the logic input pins
xtree clk_out leaf vddl 0 rx_tree_leaf
xdata pad data_fe vddl 0 rx_front
xdataload data_fe data_load vddl 0 nx_inv_2
cw_data data_fe 0 5f
xlclk logic_clk ctl_clk_div vddl 0 sg13g2_buf_4
xlpd logic_pd ctl_pd_late vddl 0 sg13g2_buf_1
xlov logic_ov ctl_overrun vddl 0 sg13g2_buf_1

* SELECT WORD READY
* A kit flop toggles ready at every clk_div edge, as the logic does, so the bank loads the word once
* a clk_div period.
xready ctl_sel_ready logic_clk ready_next vddl vddl 0 sg13g2_dfrbpq_1
xready_next ready_next ctl_sel_ready vddl 0 sg13g2_inv_1

* CODES FROM THE LOGIC
* Coarse 10 (cs0 to cs9 high), fine 14 (fs0 to fs13 high) and bypass 0 throughout. Count 2 with
* invert 0 holds at 200 MHz at every corner. Count 12 with invert 1 keeps the cell delay between
* about 4.6 ns (fast) and 9.4 ns (slow) in the 20 ns period, and its rise comes from cell B.
vcode_run ctl_run 0 {vdd}
vcode_count0 ctl_count0 0 0
vcode_count1 ctl_count1 0 pwl(0 {vdd} {tcode} {vdd} {tcode+50p} 0)
vcode_count2 ctl_count2 0 pwl(0 0 {tcode} 0 {tcode+50p} {vdd})
vcode_count3 ctl_count3 0 pwl(0 0 {tcode} 0 {tcode+50p} {vdd})
vcode_count4 ctl_count4 0 0
vcode_count5 ctl_count5 0 0
vcode_invert ctl_invert 0 pwl(0 0 {tcode} 0 {tcode+50p} {vdd})
vcode_bypass ctl_bypass 0 0
vcode_cs0 ctl_cs0 0 {vdd}
vcode_cs1 ctl_cs1 0 {vdd}
vcode_cs2 ctl_cs2 0 {vdd}
vcode_cs3 ctl_cs3 0 {vdd}
vcode_cs4 ctl_cs4 0 {vdd}
vcode_cs5 ctl_cs5 0 {vdd}
vcode_cs6 ctl_cs6 0 {vdd}
vcode_cs7 ctl_cs7 0 {vdd}
vcode_cs8 ctl_cs8 0 {vdd}
vcode_cs9 ctl_cs9 0 {vdd}
vcode_cs10 ctl_cs10 0 0
vcode_cs11 ctl_cs11 0 0
vcode_cs12 ctl_cs12 0 0
vcode_cs13 ctl_cs13 0 0
vcode_cs14 ctl_cs14 0 0
vcode_cs15 ctl_cs15 0 0
vcode_cs16 ctl_cs16 0 0
vcode_cs17 ctl_cs17 0 0
vcode_cs18 ctl_cs18 0 0
vcode_cs19 ctl_cs19 0 0
vcode_cs20 ctl_cs20 0 0
vcode_cs21 ctl_cs21 0 0
vcode_cs22 ctl_cs22 0 0
vcode_cs23 ctl_cs23 0 0
vcode_cs24 ctl_cs24 0 0
vcode_cs25 ctl_cs25 0 0
vcode_cs26 ctl_cs26 0 0
vcode_cs27 ctl_cs27 0 0
vcode_cs28 ctl_cs28 0 0
vcode_cs29 ctl_cs29 0 0
vcode_cs30 ctl_cs30 0 0
vcode_cs31 ctl_cs31 0 0
vcode_fs0 ctl_fs0 0 {vdd}
vcode_fs1 ctl_fs1 0 {vdd}
vcode_fs2 ctl_fs2 0 {vdd}
vcode_fs3 ctl_fs3 0 {vdd}
vcode_fs4 ctl_fs4 0 {vdd}
vcode_fs5 ctl_fs5 0 {vdd}
vcode_fs6 ctl_fs6 0 {vdd}
vcode_fs7 ctl_fs7 0 {vdd}
vcode_fs8 ctl_fs8 0 {vdd}
vcode_fs9 ctl_fs9 0 {vdd}
vcode_fs10 ctl_fs10 0 {vdd}
vcode_fs11 ctl_fs11 0 {vdd}
vcode_fs12 ctl_fs12 0 {vdd}
vcode_fs13 ctl_fs13 0 {vdd}
vcode_fs14 ctl_fs14 0 0
vcode_fs15 ctl_fs15 0 0
vcode_fs16 ctl_fs16 0 0
vcode_fs17 ctl_fs17 0 0
vcode_fs18 ctl_fs18 0 0
vcode_fs19 ctl_fs19 0 0
vcode_fs20 ctl_fs20 0 0
vcode_fs21 ctl_fs21 0 0
vcode_fs22 ctl_fs22 0 0
vcode_fs23 ctl_fs23 0 0
vcode_fs24 ctl_fs24 0 0
vcode_fs25 ctl_fs25 0 0
vcode_fs26 ctl_fs26 0 0
vcode_fs27 ctl_fs27 0 0
vcode_fs28 ctl_fs28 0 0
vcode_fs29 ctl_fs29 0 0
vcode_fs30 ctl_fs30 0 0

.option method=trap

.control
set num_threads=1
save clk_out xcore.clk xcore.clk_b xcore.done_a xcore.done_b xcore.ccdu_out xcore.clk_div_b vddc
save xcore.q0 xcore.q1 xcore.q2 xcore.q3 xcore.q4 xcore.q5 xcore.qinv xcore.qbyp

* The run ends once the rise of the third 50 MHz falling bump edge after tswitch has reached clk_out
* at the slow corner.
tran 1p 106n 0 20p uic
let half = v(vddc)[0] / 2
let tolerance = 0.002
* tswitch of the deck
let t_switch = 40.5n

* BANK STROBES
* The duty of each frequency is read only from cells started after the strobe that gave them their
* codes. Each strobe must come within 2 ns after its bump edge (200 MHz edge 4 and the first
* 50 MHz edge), otherwise the run gives no duty.
meas tran strobe_1 when v(xcore.clk_div_b)=$&half rise=1 td=1n
meas tran strobe_2 when v(xcore.clk_div_b)=$&half rise=2 td=1n
meas tran first_clk when v(xcore.clk)=$&half rise=1 td=0.3n
let strobe_1_ns = 1e9 * strobe_1
let strobe_2_ns = 1e9 * strobe_2
print strobe_1_ns strobe_2_ns
let strobes_200 = (strobe_1 gt t_switch - 20n) * (strobe_1 lt t_switch - 18n)
let strobes_50 = (strobe_2 gt t_switch) * (strobe_2 lt t_switch + 2n)

* 200 MHZ
* The first rise is followed forward from the first clk edge after the strobe. The duty is read over
* the period after it, which is printed only when that period and the one before it are each
* within 0.2% of the input period, so an output still settling from the start gives no duty.
let cycle = 5n
meas tran start_200 when v(xcore.clk)=$&half rise=1 td=$&strobe_1

* bank outputs as the first cell starts
meas tran q0_200 find v(xcore.q0) at=$&start_200
meas tran q1_200 find v(xcore.q1) at=$&start_200
meas tran q2_200 find v(xcore.q2) at=$&start_200
meas tran q3_200 find v(xcore.q3) at=$&start_200
meas tran q4_200 find v(xcore.q4) at=$&start_200
meas tran q5_200 find v(xcore.q5) at=$&start_200
meas tran qinv_200 find v(xcore.qinv) at=$&start_200
meas tran qbyp_200 find v(xcore.qbyp) at=$&start_200
let bank_count_200 = (q0_200 gt half) + 2*(q1_200 gt half) + 4*(q2_200 gt half) + 8*(q3_200 gt half) + 16*(q4_200 gt half) + 32*(q5_200 gt half)
let bank_invert_200 = qinv_200 gt half
let bank_bypass_200 = qbyp_200 gt half
let codes_200 = (bank_count_200 eq 2) * (bank_invert_200 eq 0) * (bank_bypass_200 eq 0)
print bank_count_200 bank_invert_200 bank_bypass_200

meas tran start_set_200 when v(xcore.done_a)=$&half rise=1 td=$&start_200
meas tran start_ccdu_200 when v(xcore.ccdu_out)=$&half rise=1 td=$&start_set_200
meas tran before_200 when v(clk_out)=$&half rise=1 td=$&start_ccdu_200
let from = before_200 + cycle/2
meas tran rise_200 when v(clk_out)=$&half rise=1 td=$&from
meas tran fall_200 when v(clk_out)=$&half fall=1 td=$&rise_200
meas tran next_200 when v(clk_out)=$&half rise=1 td=$&fall_200
let duty_200_pct = 100 * (fall_200 - rise_200) / (next_200 - rise_200)
let period_200_ns = 1e9 * (next_200 - rise_200)
let period_before_200_ns = 1e9 * (rise_200 - before_200)
let settled_200 = (abs(next_200 - rise_200 - cycle) le tolerance*cycle) * (abs(rise_200 - before_200 - cycle) le tolerance*cycle)

* high time parts
* Each clk_out edge is traced back through the combiner and its cell to the receiver edge.
let from = rise_200 - 5n
meas tran set_200 when v(xcore.done_a)=$&half rise=1 td=$&from
meas tran ccdu_rise_200 when v(xcore.ccdu_out)=$&half rise=1 td=$&from
meas tran ccdu_fall_200 when v(xcore.ccdu_out)=$&half fall=1 td=$&ccdu_rise_200
let from = fall_200 - 5n
meas tran reset_200 when v(xcore.done_b)=$&half rise=1 td=$&from
let from = set_200 - 0.9*cycle
meas tran rx_rise_200 when v(xcore.clk)=$&half rise=1 td=$&from
let from = reset_200 - 0.9*cycle
meas tran rx_fall_200 when v(xcore.clk_b)=$&half rise=1 td=$&from
let rx_200_ps = 1e12 * (rx_fall_200 - rx_rise_200 - cycle/2)
let cells_200_ps = 1e12 * ((reset_200 - rx_fall_200) - (set_200 - rx_rise_200))
let combiner_200_ps = 1e12 * (ccdu_fall_200 - ccdu_rise_200 - cycle/2) - rx_200_ps - cells_200_ps
let lines_200_ps = 1e12 * ((fall_200 - rise_200) - (ccdu_fall_200 - ccdu_rise_200))
let cell_200_ns = 1e9 * (set_200 - rx_rise_200)
let latency_200_ns = 1e9 * (rise_200 - rx_rise_200)
let input_cycle_200 = floor((rx_rise_200 - first_clk) / cycle + 0.25)
print period_200_ns period_before_200_ns rx_200_ps cells_200_ps combiner_200_ps lines_200_ps cell_200_ns latency_200_ns input_cycle_200
if strobes_200
  if codes_200
    if settled_200
      print duty_200_pct
    else
      echo "duty_200: clk_out is off the 5 ns input period, so no duty is given"
    end
  else
    echo "duty_200: the bank does not hold the codes of the run as the first cell starts, so no duty is given"
  end
else
  echo "duty_200: the bank strobe does not follow 200 MHz edge 4, so no duty is given"
end

* 50 MHZ
* Under invert 1 the rise comes from cell B on the falling bump edges. It is followed forward from
* the first clk_b edge after the second strobe, and the duty is read and checked as at 200 MHz.
let cycle = 20n
meas tran start_50 when v(xcore.clk_b)=$&half rise=1 td=$&strobe_2

* bank outputs as the first cell starts
meas tran q0_50 find v(xcore.q0) at=$&start_50
meas tran q1_50 find v(xcore.q1) at=$&start_50
meas tran q2_50 find v(xcore.q2) at=$&start_50
meas tran q3_50 find v(xcore.q3) at=$&start_50
meas tran q4_50 find v(xcore.q4) at=$&start_50
meas tran q5_50 find v(xcore.q5) at=$&start_50
meas tran qinv_50 find v(xcore.qinv) at=$&start_50
meas tran qbyp_50 find v(xcore.qbyp) at=$&start_50
let bank_count_50 = (q0_50 gt half) + 2*(q1_50 gt half) + 4*(q2_50 gt half) + 8*(q3_50 gt half) + 16*(q4_50 gt half) + 32*(q5_50 gt half)
let bank_invert_50 = qinv_50 gt half
let bank_bypass_50 = qbyp_50 gt half
let codes_50 = (bank_count_50 eq 12) * (bank_invert_50 eq 1) * (bank_bypass_50 eq 0)
print bank_count_50 bank_invert_50 bank_bypass_50

meas tran start_set_50 when v(xcore.done_b)=$&half rise=1 td=$&start_50
meas tran start_ccdu_50 when v(xcore.ccdu_out)=$&half rise=1 td=$&start_set_50
meas tran before_50 when v(clk_out)=$&half rise=1 td=$&start_ccdu_50
let from = before_50 + cycle/2
meas tran rise_50 when v(clk_out)=$&half rise=1 td=$&from
meas tran fall_50 when v(clk_out)=$&half fall=1 td=$&rise_50
meas tran next_50 when v(clk_out)=$&half rise=1 td=$&fall_50
let duty_50_pct = 100 * (fall_50 - rise_50) / (next_50 - rise_50)
let period_50_ns = 1e9 * (next_50 - rise_50)
let period_before_50_ns = 1e9 * (rise_50 - before_50)
let settled_50 = (abs(next_50 - rise_50 - cycle) le tolerance*cycle) * (abs(rise_50 - before_50 - cycle) le tolerance*cycle)

* high time parts
let from = rise_50 - 5n
meas tran set_50 when v(xcore.done_b)=$&half rise=1 td=$&from
meas tran ccdu_rise_50 when v(xcore.ccdu_out)=$&half rise=1 td=$&from
meas tran ccdu_fall_50 when v(xcore.ccdu_out)=$&half fall=1 td=$&ccdu_rise_50
let from = fall_50 - 5n
meas tran reset_50 when v(xcore.done_a)=$&half rise=1 td=$&from
let from = set_50 - 0.9*cycle
meas tran rx_rise_50 when v(xcore.clk_b)=$&half rise=1 td=$&from
let from = reset_50 - 0.9*cycle
meas tran rx_fall_50 when v(xcore.clk)=$&half rise=1 td=$&from
let rx_50_ps = 1e12 * (rx_fall_50 - rx_rise_50 - cycle/2)
let cells_50_ps = 1e12 * ((reset_50 - rx_fall_50) - (set_50 - rx_rise_50))
let combiner_50_ps = 1e12 * (ccdu_fall_50 - ccdu_rise_50 - cycle/2) - rx_50_ps - cells_50_ps
let lines_50_ps = 1e12 * ((fall_50 - rise_50) - (ccdu_fall_50 - ccdu_rise_50))
let cell_50_ns = 1e9 * (set_50 - rx_rise_50)
let latency_50_ns = 1e9 * (rise_50 - rx_rise_50)
let input_cycle_50 = floor((rx_rise_50 - t_switch) / cycle + 0.25)
print period_50_ns period_before_50_ns rx_50_ps cells_50_ps combiner_50_ps lines_50_ps cell_50_ns latency_50_ns input_cycle_50
if strobes_50
  if codes_50
    if settled_50
      print duty_50_pct
    else
      echo "duty_50: clk_out is off the 20 ns input period, so no duty is given"
    end
  else
    echo "duty_50: the bank does not hold the codes of the run as the first cell starts, so no duty is given"
  end
else
  echo "duty_50: the bank strobe does not follow the first 50 MHz edge, so no duty is given"
end
.endc
.end
