ccdc delay against code, done pulse and power at 200 MHz
.include spice/ccdc.sp
.include spice/edge_combiner.sp
.include spice/overrun_window.sp

vdd vdd 0 {vdd}
vload vload 0 {vdd}   $ next stages, kept out of the cell's power
vrst rst 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
vsrc src 0 pwl(0 {vdd} 0.6n {vdd} 0.65n 0 3.05n 0 3.1n {vdd} 5.6n {vdd} 5.65n 0 8.05n 0 8.1n {vdd})
xdrive src trig vdd 0 nx_inv_2

vc0 c0 0 pwl(0 0)
vc1 c1 0 pwl(0 0)
vc2 c2 0 pwl(0 {vdd})
vc3 c3 0 pwl(0 0)
vc4 c4 0 pwl(0 0)
vc5 c5 0 pwl(0 0)

xdut trig rst c0 c1 c2 c3 c4 c5 done overrun vdd 0 ccdc

* NEXT STAGES
* The cell stands for cell A of narix_core. done sets the edge combiner through both swap muxes, and
* overrun enters the overrun window's OR. The other cell's inputs, the receiver clock, the selects,
* the strobe and park are held low.
xcombiner done 0 0 0 0 ccdu_out vload 0 edge_combiner
cw_done_a done 0 2.4f
xwindow overrun 0 0 0 window_out vload 0 overrun_window
cw_overrun_a overrun 0 18.6f

.option method=trap
.control
set num_threads=1

* The maximum step is a 28th of a ring period, 16 ps at typical. There t0 lies 5 ps and tr 0.6% above
* their values at a 57th, which took twice the CPU time. The core's own runs take 20 ps. The first run
* takes 16 ps and measures the period for the rest.
set max_step = 16p

* The runs start from zero with rst high (uic) because the operating point of the dynamic
* counter needs source stepping. Every figure is taken after rst falls.
tran 1p 2p uic
let level = v(vdd)[0]
set vddv = "$&level"

* CODE 4 AT 200 MHZ
tran 5p 10.7n 0 $max_step uic
let trig_n = v(trig)/$vddv
let done_n = v(done)/$vddv
let ring_n = v(xdut.r2)/$vddv
meas tran supply_200 avg i(vdd) from=0.6n to=10.6n
let p_200 = -supply_200*$vddv
set result_p200 = "$&p_200"

* A cell that never starts or never ends its count must still reach the figures below, so each
* measure that needs an edge runs only once the edge is known to be there.
let ring_up = v(xdut.r2) gt $vddv/2
let points = length(ring_up)
let inside = (time gt 0.6n)*(time lt 5.4n)
let rises = mean(ring_up[1,points-1]*(1 - ring_up[0,points-2])*inside[1,points-1])*(points - 1)
let step_guess = 500p
if rises > 4.5
  meas tran ring_3 trig ring_n val=0.5 rise=2 td=0.6n targ ring_n val=0.5 rise=5 td=0.6n
  let step_guess = ring_3/3
end
let done_seen = vecmax(done_n*inside)
meas tran done_late find done_n at=5.4n
let head = 2n
set have_width = 0
if done_seen - done_late > 0.5
  meas tran width_4 trig done_n val=0.5 rise=1 td=0.6n targ done_n val=0.5 fall=1 td=0.6n
  meas tran start_4 trig trig_n val=0.5 rise=1 td=0.4n targ done_n val=0.5 rise=1 td=0.6n
  set result_width = "$&width_4"
  set have_width = 1
  let head = start_4 - 4*step_guess
end

* CODE SEQUENCE
* One run takes every code in turn, each from its own trigger. Code 63 goes first for tr and
* code 1 next for t0. A short rst pulse before each trigger clears a cell that missed its count,
* so a miss stays with its own code.
set codes = ( 63 1 2 3 4 5 6 7 8 15 16 31 32 )
let start = 0.6n
let level = vector(6)*0
set src_pwl = "0 $vddv"
set rst_pwl = "0 $vddv 0.3n $vddv 0.35n 0"
set code_pwl_0 = "0 0"
set code_pwl_1 = "0 0"
set code_pwl_2 = "0 0"
set code_pwl_3 = "0 0"
set code_pwl_4 = "0 0"
set code_pwl_5 = "0 0"
let slot = 0
foreach code $codes
  let slot = slot + 1
  let code_at = start - 0.55n
  let code_end = code_at + 20p
  if slot > 1
    let rst_up = start - 0.6n
    let rst_high = rst_up + 30p
    let rst_down = start - 0.45n
    let rst_low = rst_down + 30p
    set rst_pwl = "$rst_pwl $&rst_up 0 $&rst_high $vddv $&rst_down $vddv $&rst_low 0"
  end

  let was = level
  let rest = $code
  foreach bit 0 1 2 3 4 5
    let level[$bit] = $vddv*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
  end
  let old = was[0]
  let new = level[0]
  set code_pwl_0 = "$code_pwl_0 $&code_at $&old $&code_end $&new"
  let old = was[1]
  let new = level[1]
  set code_pwl_1 = "$code_pwl_1 $&code_at $&old $&code_end $&new"
  let old = was[2]
  let new = level[2]
  set code_pwl_2 = "$code_pwl_2 $&code_at $&old $&code_end $&new"
  let old = was[3]
  let new = level[3]
  set code_pwl_3 = "$code_pwl_3 $&code_at $&old $&code_end $&new"
  let old = was[4]
  let new = level[4]
  set code_pwl_4 = "$code_pwl_4 $&code_at $&old $&code_end $&new"
  let old = was[5]
  let new = level[5]
  set code_pwl_5 = "$code_pwl_5 $&code_at $&old $&code_end $&new"

  let fall_at = start + 50p
  let back_at = start + 1n
  let back_end = back_at + 50p
  set src_pwl = "$src_pwl $&start $vddv $&fall_at 0 $&back_at 0 $&back_end $vddv"
  let start = start + head + 1.03*$code*step_guess + 1.4n
end
set step_saved = "$&step_guess"
let ring_step = step_guess/28
set max_step = "$&ring_step"

alter @vsrc[pwl] = [ $src_pwl ]
alter @vrst[pwl] = [ $rst_pwl ]
alter @vc0[pwl] = [ $code_pwl_0 ]
alter @vc1[pwl] = [ $code_pwl_1 ]
alter @vc2[pwl] = [ $code_pwl_2 ]
alter @vc3[pwl] = [ $code_pwl_3 ]
alter @vc4[pwl] = [ $code_pwl_4 ]
alter @vc5[pwl] = [ $code_pwl_5 ]
tran 5p $&start 0 $max_step uic
let trig_n = v(trig)/$vddv
let done_n = v(done)/$vddv
let ring_n = v(xdut.r2)/$vddv

* SLOTS
* Each code owns the time from its trigger to the rst pulse before the next one.
let slot = 0
set previous = 0
foreach code $codes
  let slot = slot + 1
  meas tran begin_$code when trig_n=0.5 rise=$&slot
  if $previous > 0
    let finish_$previous = begin_$code - 0.65n
  end
  set previous = $code
end
let finish_$previous = time[length(time) - 1] - 0.65n

* DELAY OF EACH CODE
* A code whose done is missing from its own slot gets no d_N line and counts as miscounted.
let slot = 0
foreach code $codes
  let slot = slot + 1
  let from = begin_$code
  let to = finish_$code
  let found_$code = 0
  let peak = vecmax(done_n*(time gt from)*(time lt to))
  if peak > 0.5
    meas tran delay_code_$code trig trig_n val=0.5 rise=$&slot targ done_n val=0.5 rise=1 td=$&from
    let delay = delay_code_$code
    if delay < to - from
      let found_$code = 1
      let d_$code = delay
      echo "d_$code = $&delay"
    end
  end
end

* RING PERIOD
* tr comes from the ring edges of the code 63 count. Where that count ended early, the estimate
* from code 4 stands and code 63 is miscounted anyway.
let ring_up = v(xdut.r2) gt $vddv/2
let points = length(ring_up)
let from = begin_63
let to = finish_63
let inside = (time gt from)*(time lt to)
let rises = mean(ring_up[1,points-1]*(1 - ring_up[0,points-2])*inside[1,points-1])*(points - 1)
let tr = $step_saved
if rises > 61.5
  meas tran ring_60 trig ring_n val=0.5 rise=2 td=$&from targ ring_n val=0.5 rise=62 td=$&from
  let tr = ring_60/60
end

* COUNT CHECK
* t0 comes from code 1. Without it every code counts as miscounted.
let miscounted = 0
let count_err = 0
let t0 = 0
if found_1 > 0
  let t0 = d_1 - tr
end
foreach code $codes
  if found_1 > 0
    if found_$code > 0
      let off = d_$code - t0 - $code*tr
      if abs(off) > 0.5*tr
        let miscounted = miscounted + 1
      end
      let err = abs(floor(off/tr + 0.5))
      if err > count_err
        let count_err = err
      end
    else
      let miscounted = miscounted + 1
    end
  else
    let miscounted = miscounted + 1
  end
end

* FIGURES
echo "tr = $&tr"
if found_1 > 0
  echo "t0 = $&t0"
end
if $have_width > 0
  echo "width = $result_width"
end
echo "count_err = $&count_err"
echo "miscounted_codes = $&miscounted"
echo "p_200 = $result_p200"
.endc
.end
