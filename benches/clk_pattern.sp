clk_out period pattern at the clk_div rate, core on transistors with held codes at 200 MHz
.include spice/ccdc.sp
.include benches/loop/harness.sp

* HELD CODES
* Count 2, invert 0, coarse 10 and fine 16 with no controller. The bank still takes its strobe
* every fourth cycle, so every block that runs at the clk_div rate is active.
vcode_count0 ctl_count0 0 0
vcode_count1 ctl_count1 0 {vdd}
vcode_count2 ctl_count2 0 0
vcode_count3 ctl_count3 0 0
vcode_count4 ctl_count4 0 0
vcode_count5 ctl_count5 0 0
vcode_invert ctl_invert 0 0
vcode_bypass ctl_bypass 0 0
vcode_run ctl_run 0 {vdd}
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
vcode_fs14 ctl_fs14 0 {vdd}
vcode_fs15 ctl_fs15 0 {vdd}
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

* SELECT WORD READY
* A kit flop toggles ready at every clk_div edge, as the logic does, so the bank loads the word once
* a clk_div period.
xready ctl_sel_ready logic_clk ready_next vddl vddl 0 sg13g2_dfrbpq_1
xready_next ready_next ctl_sel_ready vddl 0 sg13g2_inv_1

.option method=trap
.control
set num_threads=1

* The rings need the 20 ps step. The bank takes its first strobe at about 21 ns, so the
* window starts at 35 ns and holds 16 periods, four repeats of the clk_div pattern.
tran 1p 122n 0 20p uic
let half = v(vddc)[0] / 2
let period = 5n
let start = 35n
let cycles = 16

* EDGES
* Each crossing is preset to -1, because a failed meas keeps the old value. A run with
* a missing edge prints no figures.
let missing = 0
let out_rise = vector(cycles + 1)
let from = start
let k = 0
while k <= cycles
  let out_{$&k} = -1
  meas tran out_{$&k} when v(clk_out)=$&half rise=1 td=$&from
  set name = out_{$&k}
  let out_rise[k] = $name
  let missing = missing + (out_rise[k] lt 0)
  let from = out_rise[k] + period / 2
  let k = k + 1
end

let skew = vector(cycles)
let cell_a = vector(cycles)
let cell_b = vector(cycles)
let from_fe = start
let from_a = start
let from_b = start
let k = 0
while k < cycles
  let fe_{$&k} = -1
  meas tran fe_{$&k} when v(xcore.fe)=$&half rise=1 td=$&from_fe
  set name = fe_{$&k}
  let edge = $name
  let fb_{$&k} = -1
  let from_fb = edge - period / 2
  meas tran fb_{$&k} when v(xcore.fb)=$&half rise=1 td=$&from_fb
  set name = fb_{$&k}
  let missing = missing + (edge lt 0) + ($name lt 0)
  let skew[k] = $name - edge
  let from_fe = edge + period / 2

  let clk_{$&k} = -1
  meas tran clk_{$&k} when v(xcore.clk)=$&half rise=1 td=$&from_a
  set name = clk_{$&k}
  let edge = $name
  let done_a_{$&k} = -1
  meas tran done_a_{$&k} when v(xcore.done_a)=$&half rise=1 td=$&edge
  set name = done_a_{$&k}
  let missing = missing + (edge lt 0) + ($name lt 0)
  let cell_a[k] = $name - edge
  let from_a = edge + period / 2

  let clk_b_{$&k} = -1
  meas tran clk_b_{$&k} when v(xcore.clk_b)=$&half rise=1 td=$&from_b
  set name = clk_b_{$&k}
  let edge = $name
  let done_b_{$&k} = -1
  meas tran done_b_{$&k} when v(xcore.done_b)=$&half rise=1 td=$&edge
  set name = done_b_{$&k}
  let missing = missing + (edge lt 0) + ($name lt 0)
  let cell_b[k] = $name - edge
  let from_b = edge + period / 2
  let k = k + 1
end
let div_first = -1
meas tran div_first when v(ctl_clk_div)=$&half rise=1 td=$&start
let missing = missing + (div_first lt 0)

* CYCLE BY CYCLE
let periods = vector(cycles)
let k = 0
while k < cycles
  let periods[k] = out_rise[k + 1] - out_rise[k]
  let k = k + 1
end
let mean_period = mean(periods)
let mean_skew = mean(skew)
let mean_a = mean(cell_a)
let mean_b = mean(cell_b)
let mean_ps = 1e12 * mean_period
echo "mean clk_out period $&mean_ps ps, each cycle below less its window mean"
let k = 0
while k < cycles
  let p_ps = 1e12 * (periods[k] - mean_period)
  let s_ps = 1e12 * (skew[k] - mean_skew)
  let a_ps = 1e12 * (cell_a[k] - mean_a)
  let b_ps = 1e12 * (cell_b[k] - mean_b)
  let at_ns = 1e9 * out_rise[k]
  echo "cycle $&k from $&at_ns ns: period $&p_ps ps, skew $&s_ps ps, cell A $&a_ps ps, cell B $&b_ps ps"
  let k = k + 1
end
let div_ns = 1e9 * div_first
let skew_ps = 1e12 * mean_skew
let a_ps = 1e12 * mean_a
let b_ps = 1e12 * mean_b
echo "window means: skew $&skew_ps ps, cell A $&a_ps ps, cell B $&b_ps ps, first clk_div rise at $&div_ns ns"

* FOUR-CYCLE MEAN PATTERN
* Each entry is the mean over the four repeats, less the mean over the window.
let pattern = vector(4)
let j = 0
while j < 4
  let sum_period = 0
  let sum_skew = 0
  let sum_a = 0
  let sum_b = 0
  let k = j
  while k < cycles
    let sum_period = sum_period + periods[k]
    let sum_skew = sum_skew + skew[k]
    let sum_a = sum_a + cell_a[k]
    let sum_b = sum_b + cell_b[k]
    let k = k + 4
  end
  let pattern[j] = 4 * sum_period / cycles - mean_period
  let p_ps = 1e12 * pattern[j]
  let s_ps = 1e12 * (4 * sum_skew / cycles - mean_skew)
  let a_ps = 1e12 * (4 * sum_a / cycles - mean_a)
  let b_ps = 1e12 * (4 * sum_b / cycles - mean_b)
  echo "phase $&j: period $&p_ps ps, skew $&s_ps ps, cell A $&a_ps ps, cell B $&b_ps ps"
  let j = j + 1
end

* FIGURES
let period_pattern_pp_ps = 1e12 * (vecmax(pattern) - vecmin(pattern))
let dj_pp_ps = 1e12 * (vecmax(periods) - vecmin(periods))
if missing > 0
  echo "clk_pattern: $&missing edges missing in the window, no figures"
else
  echo "period_pattern_pp_ps = $&period_pattern_pp_ps"
  echo "dj_pp_ps = $&dj_pp_ps"
end
.endc
.end
