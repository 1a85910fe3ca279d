coarse_line delay per code, rise and fall, supply power
.include spice/coarse_line.sp
.include spice/out_driver.sp

vdd vdd 0 {vdd}
vline vdd_line 0 {vdd}

* SOURCE AND COARSE LINE INPUT
* The select bank's coarse line input stages drive in, with the bank's wires, so in is coarse_in of the core.
vclock clock_source 0 pulse({vdd} 0 0.2n 50p 50p 0.95n 5n)
xcoarse_in_1 clock_source coarse_in_n vdd 0 nx_inv_2
cw_coarse_in_n coarse_in_n 0 0.6f
xcoarse_in_2 coarse_in_n in vdd 0 nx_inv_4
cw_coarse_in in 0 5.6f   $ 28 um to coarse cell 0

* LINE
xline in s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20
+ s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 out vdd_line 0 coarse_line

* OUTPUT DRIVER
* out is coarse_out of narix_core. The driver sits on vdd, so the line's power stays its own.
xdrv out clk_out vdd 0 out_driver
cw_coarse_out out 0 0.8f

* SELECTS
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
vs6 s6 0 0
vs7 s7 0 0
vs8 s8 0 0
vs9 s9 0 0
vs10 s10 0 0
vs11 s11 0 0
vs12 s12 0 0
vs13 s13 0 0
vs14 s14 0 0
vs15 s15 0 0
vs16 s16 0 0
vs17 s17 0 0
vs18 s18 0 0
vs19 s19 0 0
vs20 s20 0 0
vs21 s21 0 0
vs22 s22 0 0
vs23 s23 0 0
vs24 s24 0 0
vs25 s25 0 0
vs26 s26 0 0
vs27 s27 0 0
vs28 s28 0 0
vs29 s29 0 0
vs30 s30 0 0
vs31 s31 0 0

* Direct Newton fails on the 64-gate nand chain and gmin stepping costs about
* 400 iterations a code, so the operating point goes straight to source stepping.
.option method=trap noopiter gminsteps=0
.tran 2p 10n 0 20p

* The line holds no state beyond its static levels, so the first fall (0.2 ns)
* and first rise (1.2 ns) after the operating point give the 200 MHz delays.
* The rise follows the fall by 1 ns, not half a period, to halve the run time.
* Each run stops once the rising edge has left the line, even at the slow corner,
* and code 16 runs a whole period for the power.
.control
set num_threads=1
let supply = @vdd[dc]
set high = "$&supply"
let middle = supply/2
set half = "$&middle"
set step_max = 0
set step_min = 1
set previous = 0
set first = 0
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
foreach c $codes
  foreach k $codes
    if $k < $c
      alter vs$k dc = $high
    else
      alter vs$k dc = 0
    end
  end
  let stop = 1.6n + $c*0.16n
  if $c = 16
    let stop = 5.3n
  end
  tran 2p $&stop 0 20p
  meas tran r_$c trig v(in) val=$half rise=1 targ v(out) val=$half rise=1
  meas tran f_$c trig v(in) val=$half fall=1 targ v(out) val=$half fall=1
  if $c = 16
    meas tran line_current avg i(vline) from=0.2n to=5.2n
    let p_200 = -line_current*$high
    print p_200
  end
  let rise = r_$c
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
let step_max = $step_max
let step_min = $step_min
let range = $previous - $first
print step_max step_min range
.endc
.end
