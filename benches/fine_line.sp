fine_line delay per code, rise and fall, supply power
.include spice/fine_line.sp

vdd vdd 0 {vdd}
vline vdd_line 0 {vdd}

* SOURCE AND DRIVER
vclock clock_source 0 pulse(0 {vdd} 0.2n 60p 60p 2.44n 5n)
xdriver clock_source in vdd 0 nx_inv_2

* LINE
xline in f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 out vdd_line 0 fine_line
xload out load_out vdd 0 nx_inv_1                  $ coarse settling delay
xload_next load_out load_end vdd 0 nx_inv_2

* SELECTS
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0
vf6 f6 0 0
vf7 f7 0 0
vf8 f8 0 0
vf9 f9 0 0
vf10 f10 0 0
vf11 f11 0 0
vf12 f12 0 0
vf13 f13 0 0
vf14 f14 0 0
vf15 f15 0 0
vf16 f16 0 0
vf17 f17 0 0
vf18 f18 0 0
vf19 f19 0 0
vf20 f20 0 0
vf21 f21 0 0
vf22 f22 0 0
vf23 f23 0 0
vf24 f24 0 0
vf25 f25 0 0
vf26 f26 0 0
vf27 f27 0 0
vf28 f28 0 0
vf29 f29 0 0
vf30 f30 0 0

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
  meas tran r_$c trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
  meas tran f_$c trig v(in) val=$half fall=1 targ v(out) val=$half fall=1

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
