ccdc pair: both cells count the code that the bank gives them
.include spice/ccdc.sp
.include spice/edge_combiner.sp
.include spice/overrun_window.sp

vdd vdd 0 {vdd}
vload vload 0 {vdd}   $ next stages, kept out of the pair's power
vrst rst 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)

* RECEIVER CLOCK
* Cell A starts on the rising edge of clk and cell B on the rising edge of clk_b half a 200 MHz period later,
* each through a driver as strong as the receiver's.
vsrc_a src_a 0 pwl(0 {vdd} 0.6n {vdd} 0.65n 0)
vsrc_b src_b 0 pwl(0 {vdd} 3.1n {vdd} 3.15n 0)
xdrive_a src_a clk vdd 0 nx_inv_2
xdrive_b src_b clk_b vdd 0 nx_inv_2

vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

xdut clk clk_b rst c0 c1 c2 c3 c4 c5 done_a done_b overrun_a overrun_b vdd 0 ccdc_pair

* NEXT STAGES
* As in narix_core: the combiner takes both done edges and the overrun window both flags, with the routes'
* capacitance. The combiner's clock, invert and bypass, the window's strobe and park are held low.
xcombiner done_a done_b 0 0 0 ccdu_out vload 0 edge_combiner
xwindow overrun_a overrun_b 0 0 window_out vload 0 overrun_window
cw_done_a done_a 0 2.4f
cw_done_b done_b 0 6.6f
cw_overrun_a overrun_a 0 18.6f
cw_overrun_b overrun_b 0 14.6f

.option method=trap
.control
set num_threads=1

* One run a code, each bit alone from c0 to c3. A cell whose code pin took another bit counts another code,
* so its delay from its own trigger moves by at least one ring period against the other cell's. The maximum
* step is a 28th of the ring period at typical, as in the ccdc bench. Every edge is taken after rst has fallen
* and its cell's trigger has come, because done can rise while the supply ramps from zero.
tran 1p 2p uic
let level = v(vdd)[0]
set vddv = "$&level"
set mismatched = 0
foreach code 1 2 4 8
  set rest = $code
  foreach bit 0 1 2 3 4 5
    let bit_level = $vddv*($rest - 2*floor($rest/2))
    let higher = floor($rest/2)
    set rest = "$&higher"
    alter vc$bit dc = $&bit_level
  end
  let stop = 5n + $code*0.8n
  tran 5p $&stop 0 16p uic
  let clk_n = v(clk)/$vddv
  let clk_b_n = v(clk_b)/$vddv
  let done_a_n = v(done_a)/$vddv
  let done_b_n = v(done_b)/$vddv
  let ring_n = v(xdut.xcella.r2)/$vddv
  meas tran delay_a trig clk_n val=0.5 rise=1 td=0.4n targ done_a_n val=0.5 rise=1 td=0.6n
  meas tran delay_b trig clk_b_n val=0.5 rise=1 td=2.9n targ done_b_n val=0.5 rise=1 td=3.1n
  meas tran ring trig ring_n val=0.5 rise=2 td=0.6n targ ring_n val=0.5 rise=3 td=0.6n
  let apart = abs(delay_b - delay_a)
  let missed = $mismatched + (apart gt 0.5*ring)
  set mismatched = "$&missed"
  let apart_ps = 1e12*apart
  let ring_ps = 1e12*ring
  echo "code $code: cell B ends $&apart_ps ps from cell A, ring period $&ring_ps ps"
end
echo "mismatched_codes = $mismatched"
.endc
.end
