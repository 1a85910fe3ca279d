narix_ctrl d_cosim pin order check
* Commands, from a scratch folder holding this deck:
*   iverilog -g2012 -DPRESET_COUNT=3 -DPRESET_COARSE=3 -DPRESET_FINE=5 -DPRESET_INVERT=0
*     -DFINE_PER_COARSE=19 -DCOARSE_PER_COUNT=5 -o narix_ctrl_cosim
*     -s narix_ctrl_cosim benches/cosim/narix_ctrl_cosim.v rtl/*.sv
*   ngspice -b cosim_check.sp
* The preset codes are count 3, coarse 3 and fine 5, so count[0] and count[1] are high
* and count[5] low, and coarse_sel[2:0] and fine_sel[4:0] are high after the load.
* sel_ready rises at the third boot pulse and then toggles at every clk_div edge.

* STIMULUS
* Reset falls at 20 ps and rises at 50 ps, and three boot pulses load the codes, as in the loop bench.
* A reset that starts low gives Icarus no edge, so it first sits high. clk_div
* rises at 70 ns and every 20 ns, and the first tracking update is the edge at 110 ns. pd_late asks
* for more delay until 180 ns.
vclk clk_div 0 pulse(0 1.2 70n 50p 50p 9.95n 20n)
vrst rst_n 0 pwl(0 1.2 20p 1.2 25p 0 50p 0 55p 1.2)
vboot boot_clock 0 pulse(0 1.2 100p 5p 5p 20p 50p 3)
vpd pd_late 0 pulse(1.2 0 180n 50p 50p 1u 2u)
vovr overrun 0 0

* INPUT BRIDGES
ain [clk_div rst_n pd_late overrun boot_clock] [d_clk d_rst d_pd d_ovr d_boot] adc_in
* in_low equals in_high to avoid an unknown band. A 0-x-1 rising edge is two posedges
* in Verilog, so clk_div would be counted twice.
.model adc_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

* CONTROLLER
adut [d_clk d_rst d_pd d_ovr d_boot]
+ [
+ d_run d_cnt5 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0 d_inv d_byp d_cs31 d_cs30 d_cs29
+ d_cs28 d_cs27 d_cs26 d_cs25 d_cs24 d_cs23 d_cs22 d_cs21 d_cs20 d_cs19 d_cs18 d_cs17
+ d_cs16 d_cs15 d_cs14 d_cs13 d_cs12 d_cs11 d_cs10 d_cs9 d_cs8 d_cs7 d_cs6 d_cs5
+ d_cs4 d_cs3 d_cs2 d_cs1 d_cs0 d_fs30 d_fs29 d_fs28 d_fs27 d_fs26 d_fs25 d_fs24
+ d_fs23 d_fs22 d_fs21 d_fs20 d_fs19 d_fs18 d_fs17 d_fs16 d_fs15 d_fs14 d_fs13 d_fs12
+ d_fs11 d_fs10 d_fs9 d_fs8 d_fs7 d_fs6 d_fs5 d_fs4 d_fs3 d_fs2 d_fs1 d_fs0
+ d_locked d_tracking d_sel_ready
+ ] ctrl_model
.model ctrl_model d_cosim simulation="ivlng" sim_args=["narix_ctrl_cosim"] delay=10p

* OUTPUT BRIDGES
* dac_bridge edges default to 1 ns, so both are set.
aout
+ [
+ d_run d_cnt5 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0 d_inv d_byp d_cs31 d_cs30 d_cs29
+ d_cs28 d_cs27 d_cs26 d_cs25 d_cs24 d_cs23 d_cs22 d_cs21 d_cs20 d_cs19 d_cs18 d_cs17
+ d_cs16 d_cs15 d_cs14 d_cs13 d_cs12 d_cs11 d_cs10 d_cs9 d_cs8 d_cs7 d_cs6 d_cs5
+ d_cs4 d_cs3 d_cs2 d_cs1 d_cs0 d_fs30 d_fs29 d_fs28 d_fs27 d_fs26 d_fs25 d_fs24
+ d_fs23 d_fs22 d_fs21 d_fs20 d_fs19 d_fs18 d_fs17 d_fs16 d_fs15 d_fs14 d_fs13 d_fs12
+ d_fs11 d_fs10 d_fs9 d_fs8 d_fs7 d_fs6 d_fs5 d_fs4 d_fs3 d_fs2 d_fs1 d_fs0
+ d_locked d_tracking d_sel_ready
+ ]
+ [
+ run cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 inv byp cs31 cs30 cs29
+ cs28 cs27 cs26 cs25 cs24 cs23 cs22 cs21 cs20 cs19 cs18 cs17
+ cs16 cs15 cs14 cs13 cs12 cs11 cs10 cs9 cs8 cs7 cs6 cs5
+ cs4 cs3 cs2 cs1 cs0 fs30 fs29 fs28 fs27 fs26 fs25 fs24
+ fs23 fs22 fs21 fs20 fs19 fs18 fs17 fs16 fs15 fs14 fs13 fs12
+ fs11 fs10 fs9 fs8 fs7 fs6 fs5 fs4 fs3 fs2 fs1 fs0
+ locked tracking sel_ready
+ ] dac_out
.model dac_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p)

.control
set num_threads=1

* a failed edge measure leaves -1, which counts as an error
let fine5_rise = -1
let fine6_rise = -1
let fine8_rise = -1
let fine8_fall = -1
let coarse2_fall = -1
let fine17_rise = -1
tran 1p 400n 0 10p

* fine steps up at 110, 130, 150 and 170 ns, then down from 190 ns
meas tran fine5_rise when v(fs5)=0.6 rise=1
meas tran fine6_rise when v(fs6)=0.6 rise=1
meas tran fine8_rise when v(fs8)=0.6 rise=1
meas tran fine8_fall when v(fs8)=0.6 fall=1

* coarse carries down at 310 ns (fine 1 minus 2 reloads to 18, coarse 3 to 2)
meas tran coarse2_fall when v(cs2)=0.6 fall=1
meas tran fine17_rise when v(fs17)=0.6 rise=1

* static levels after the load
meas tran count0_level find v(cnt0) at=80n
meas tran count1_level find v(cnt1) at=80n
meas tran count2_level find v(cnt2) at=80n
meas tran count5_level find v(cnt5) at=80n
meas tran coarse0_level find v(cs0) at=80n
meas tran coarse31_level find v(cs31) at=80n
meas tran fine0_level find v(fs0) at=80n
meas tran fine30_level find v(fs30) at=80n
meas tran run_level find v(run) at=80n
meas tran locked_level find v(locked) at=80n
meas tran ready_before_level find v(sel_ready) at=60n
meas tran ready_low_level find v(sel_ready) at=80n
meas tran ready_high_level find v(sel_ready) at=100n

let errors = 0
if abs(fine5_rise - 110n) > 1n
  let errors = errors + 1
end
if abs(fine6_rise - 130n) > 1n
  let errors = errors + 1
end
if abs(fine8_rise - 170n) > 1n
  let errors = errors + 1
end
if abs(fine8_fall - 190n) > 1n
  let errors = errors + 1
end
if abs(coarse2_fall - 310n) > 1n
  let errors = errors + 1
end
if abs(fine17_rise - 310n) > 1n
  let errors = errors + 1
end
if count0_level < 1.1 or count1_level < 1.1 or run_level < 1.1 or coarse0_level < 1.1 or fine0_level < 1.1
  let errors = errors + 1
end
if count2_level > 0.1 or count5_level > 0.1 or coarse31_level > 0.1 or fine30_level > 0.1 or locked_level > 0.1
  let errors = errors + 1
end
if ready_before_level < 1.1 or ready_low_level > 0.1 or ready_high_level < 1.1
  let errors = errors + 1
end
echo cosim_pin_order_errors = $&errors
quit
.endc

.end
