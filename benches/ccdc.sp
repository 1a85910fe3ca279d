ccdc delay against code, done pulse and power at 200 MHz
.include spice/ccdc.sp

vdd vdd 0 {vdd}
vrst rst 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
vsrc src 0 pulse({vdd} 0 0.6n 50p 50p 2.45n 5n)
xdrive src trig vdd 0 nx_inv_2

vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 {vdd}
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

xdut trig rst c0 c1 c2 c3 c4 c5 done overrun vdd 0 ccdc

* NEXT STAGES
xcombine_a done done_a vdd 0 nx_inv_1
xcombine_b done done_b vdd 0 nx_inv_1
xstatus overrun overrun_b vdd 0 nx_inv_1

.option method=trap
.control
set num_threads=1

* The runs start from zero with rst high (uic) because the operating point of the dynamic
* counter needs source stepping. Every figure is taken after rst falls.
tran 1p 2p uic
let level = v(vdd)[0]
set vddv = "$&level"

* CODE 4 AT 200 MHZ
tran 5p 10.7n 0 20p uic
let trig_n = v(trig)/$vddv
let done_n = v(done)/$vddv
let ring_n = v(xdut.r2)/$vddv
meas tran delay_4 trig trig_n val=0.5 rise=1 td=0.4n targ done_n val=0.5 rise=1 td=0.4n
meas tran width trig done_n val=0.5 rise=1 td=0.4n targ done_n val=0.5 fall=1 td=0.4n
meas tran ring_3 trig ring_n val=0.5 rise=2 td=0.4n targ ring_n val=0.5 rise=5 td=0.4n
meas tran supply_200 avg i(vdd) from=0.6n to=10.6n
let p_200 = -supply_200*$vddv
let head = delay_4 - 4*ring_3/3 + 0.9n
let step = 1.1*ring_3/3
set result_4 = "$&delay_4"
set result_width = "$&width"
set result_p200 = "$&p_200"
set head = "$&head"
set step = "$&step"

* SINGLE TRIGGERS
* Code 63 goes first for tr and code 1 next for t0, so each later code is checked as it runs.
alter @vsrc[pulse] = [ $vddv 0 0.6n 50p 50p 2.45n 1u ]
set count_err = 0
foreach code 63 1 2 3 5 8 16 31 32
  let rest = $code
  foreach bit 0 1 2 3 4 5
    let level = $vddv*(rest - 2*floor(rest/2))
    alter vc$bit dc = $&level
    let rest = floor(rest/2)
  end
  let tend = $head + $code*$step
  tran 5p $&tend 0 20p uic
  let trig_n = v(trig)/$vddv
  let done_n = v(done)/$vddv
  meas tran delay_$code trig trig_n val=0.5 rise=1 td=0.4n targ done_n val=0.5 rise=1 td=0.4n
  let delay = delay_$code
  echo "d_$code = $&delay"
  if $code = 63
    let ring_n = v(xdut.r2)/$vddv
    meas tran ring_60 trig ring_n val=0.5 rise=2 td=0.4n targ ring_n val=0.5 rise=62 td=0.4n
    let tr = ring_60/60
    set tr = "$&tr"
    set result_63 = "$&delay"
  end
  if $code = 1
    let t0 = delay - $tr
    set t0 = "$&t0"
  end
  if $code < 63
    let err = abs(floor((delay - $t0)/$tr + 0.5) - $code)
    if err > $count_err
      set count_err = "$&err"
    end
  end
end

* FIGURES
echo "d_4 = $result_4"
foreach code 4 63
  let delay = $result_4
  if $code = 63
    let delay = $result_63
  end
  let err = abs(floor((delay - $t0)/$tr + 0.5) - $code)
  if err > $count_err
    set count_err = "$&err"
  end
end
echo "tr = $tr"
echo "t0 = $t0"
echo "width = $result_width"
echo "count_err = $count_err"
echo "p_200 = $result_p200"
.endc
.end
