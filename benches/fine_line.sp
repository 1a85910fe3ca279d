fine_line delay per code, rise and fall, supply power
.include spice/fine_line.sp

vdd vdd 0 {vdd}
vline vdd_line 0 {vdd}

* SOURCE AND SETTLING STAGES
* The line is driven as in the select bank, from its last settling stages, and fine_in carries its 5 um route.
vclock clock_source 0 pulse(0 {vdd} 0.2n 60p 60p 2.44n 5n)
xsettle_18 clock_source settle_18 vdd 0 nx_inv_1
xsettle_19 settle_18 settle_19 vdd 0 nx_inv_1
xsettle_20 settle_19 fine_in vdd 0 nx_inv_2
cw_settle_19 settle_19 0 0.6f
cw_fine_in fine_in 0 1.0f

* LINE
xline fine_in f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 fine_out vdd_line 0 fine_line

* LOAD
* The coarse line's input buffer in the select bank and the first coarse cell, passing as at every code above 0
cw_fine_out fine_out 0 3.8f
xcoarse_in_1 fine_out coarse_in_n vdd 0 nx_inv_2
cw_coarse_in_n coarse_in_n 0 0.6f
xcoarse_in_2 coarse_in_n coarse_in vdd 0 nx_inv_4
cw_coarse_in coarse_in 0 5.6f
xcell0 coarse_in vdd 0 forward1 return_out vdd 0 nx_coarse_cell

* SELECTS
* Each select comes from its latch in the bank, which closes before the first edge as the bank's pulse does, and
* carries its 8 um route. An ideal source would hold the select against the charge the line's edges push through
* the varactor.
ven en 0 pwl(0 {vdd} 50p {vdd} 70p 0)
venb enb 0 pwl(0 0 50p 0 70p {vdd})
xlatch0 d0 en enb f0 f0_n vdd 0 nx_ccdc_latch
cw_f0 f0 0 1.6f
vf0 d0 0 0
xlatch1 d1 en enb f1 f1_n vdd 0 nx_ccdc_latch
cw_f1 f1 0 1.6f
vf1 d1 0 0
xlatch2 d2 en enb f2 f2_n vdd 0 nx_ccdc_latch
cw_f2 f2 0 1.6f
vf2 d2 0 0
xlatch3 d3 en enb f3 f3_n vdd 0 nx_ccdc_latch
cw_f3 f3 0 1.6f
vf3 d3 0 0
xlatch4 d4 en enb f4 f4_n vdd 0 nx_ccdc_latch
cw_f4 f4 0 1.6f
vf4 d4 0 0
xlatch5 d5 en enb f5 f5_n vdd 0 nx_ccdc_latch
cw_f5 f5 0 1.6f
vf5 d5 0 0
xlatch6 d6 en enb f6 f6_n vdd 0 nx_ccdc_latch
cw_f6 f6 0 1.6f
vf6 d6 0 0
xlatch7 d7 en enb f7 f7_n vdd 0 nx_ccdc_latch
cw_f7 f7 0 1.6f
vf7 d7 0 0
xlatch8 d8 en enb f8 f8_n vdd 0 nx_ccdc_latch
cw_f8 f8 0 1.6f
vf8 d8 0 0
xlatch9 d9 en enb f9 f9_n vdd 0 nx_ccdc_latch
cw_f9 f9 0 1.6f
vf9 d9 0 0
xlatch10 d10 en enb f10 f10_n vdd 0 nx_ccdc_latch
cw_f10 f10 0 1.6f
vf10 d10 0 0
xlatch11 d11 en enb f11 f11_n vdd 0 nx_ccdc_latch
cw_f11 f11 0 1.6f
vf11 d11 0 0
xlatch12 d12 en enb f12 f12_n vdd 0 nx_ccdc_latch
cw_f12 f12 0 1.6f
vf12 d12 0 0
xlatch13 d13 en enb f13 f13_n vdd 0 nx_ccdc_latch
cw_f13 f13 0 1.6f
vf13 d13 0 0
xlatch14 d14 en enb f14 f14_n vdd 0 nx_ccdc_latch
cw_f14 f14 0 1.6f
vf14 d14 0 0
xlatch15 d15 en enb f15 f15_n vdd 0 nx_ccdc_latch
cw_f15 f15 0 1.6f
vf15 d15 0 0
xlatch16 d16 en enb f16 f16_n vdd 0 nx_ccdc_latch
cw_f16 f16 0 1.6f
vf16 d16 0 0
xlatch17 d17 en enb f17 f17_n vdd 0 nx_ccdc_latch
cw_f17 f17 0 1.6f
vf17 d17 0 0
xlatch18 d18 en enb f18 f18_n vdd 0 nx_ccdc_latch
cw_f18 f18 0 1.6f
vf18 d18 0 0
xlatch19 d19 en enb f19 f19_n vdd 0 nx_ccdc_latch
cw_f19 f19 0 1.6f
vf19 d19 0 0
xlatch20 d20 en enb f20 f20_n vdd 0 nx_ccdc_latch
cw_f20 f20 0 1.6f
vf20 d20 0 0
xlatch21 d21 en enb f21 f21_n vdd 0 nx_ccdc_latch
cw_f21 f21 0 1.6f
vf21 d21 0 0
xlatch22 d22 en enb f22 f22_n vdd 0 nx_ccdc_latch
cw_f22 f22 0 1.6f
vf22 d22 0 0
xlatch23 d23 en enb f23 f23_n vdd 0 nx_ccdc_latch
cw_f23 f23 0 1.6f
vf23 d23 0 0
xlatch24 d24 en enb f24 f24_n vdd 0 nx_ccdc_latch
cw_f24 f24 0 1.6f
vf24 d24 0 0
xlatch25 d25 en enb f25 f25_n vdd 0 nx_ccdc_latch
cw_f25 f25 0 1.6f
vf25 d25 0 0
xlatch26 d26 en enb f26 f26_n vdd 0 nx_ccdc_latch
cw_f26 f26 0 1.6f
vf26 d26 0 0
xlatch27 d27 en enb f27 f27_n vdd 0 nx_ccdc_latch
cw_f27 f27 0 1.6f
vf27 d27 0 0
xlatch28 d28 en enb f28 f28_n vdd 0 nx_ccdc_latch
cw_f28 f28 0 1.6f
vf28 d28 0 0
xlatch29 d29 en enb f29 f29_n vdd 0 nx_ccdc_latch
cw_f29 f29 0 1.6f
vf29 d29 0 0
xlatch30 d30 en enb f30 f30_n vdd 0 nx_ccdc_latch
cw_f30 f30 0 1.6f
vf30 d30 0 0

.option method=trap
.tran 5p 5.3n 0 10p

* The line holds no state beyond its static levels, so the first fall (0.2 ns)
* and first rise (2.7 ns) after the operating point give the 200 MHz delays.
.control
set num_threads=1
let supply = @vdd[dc]
set high = "$&supply"
let midpoint = supply/2
set half = "$&midpoint"
set step_max = 0
set step_min = 1
set skew_max = 0
set previous = 0
set first = 0
set bits = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 )
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
foreach c $codes
  foreach k $bits
    if $k < $c
      alter vf$k dc = $high
    else
      alter vf$k dc = 0
    end
  end

  let stop = 4.5n
  if $c = 16
    let stop = 5.3n
  end
  tran 5p $&stop 0 10p
  meas tran r_$c trig v(fine_in) val=$half rise=1 targ v(fine_out) val=$half rise=1
  meas tran f_$c trig v(fine_in) val=$half fall=1 targ v(fine_out) val=$half fall=1

  if $c = 16
    meas tran line_current avg i(vline) from=0.2n to=5.2n
    let p_200 = -line_current*$high
    print p_200
  end

  let rise = r_$c
  let skew = abs(r_$c - f_$c)
  if skew > $skew_max
    set skew_max = "$&skew"
  end
  if $c > 0
    let step = rise - $previous
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
  else
    set first = "$&rise"
  end
  set previous = "$&rise"
  destroy all
end

let lsb_max = $step_max
let lsb_min = $step_min
let range = $previous - $first
let skew_max = $skew_max
print range lsb_max lsb_min skew_max
.endc
.end
