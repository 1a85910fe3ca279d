ccdc overrun flag with a trigger every 5 ns
.include spice/ccdc.sp
.include spice/edge_combiner.sp
.include spice/overrun_window.sp

vdd vdd 0 {vdd}
vload vload 0 {vdd}   $ next stages, kept out of the cell's power
vrst rst 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
vsrc src 0 pulse({vdd} 0 0.6n 50p 50p 2.45n 5n)
xdrive src trig vdd 0 nx_inv_2

vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 {vdd}
vc5 c5 0 {vdd}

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

* CODE 63, STILL COUNTING AT THE SECOND TRIGGER
tran 5p 7n 0 20p uic
let overrun_n = v(overrun)/v(vdd)
meas tran overrun_hi find overrun_n at=6.9n

* CODE 4, IDLE AT EVERY TRIGGER
alter vc0 dc = 0
alter vc1 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
tran 5p 11.5n 0 20p uic
let overrun_n = v(overrun)/v(vdd)
meas tran overrun_lo max overrun_n from=0.5n to=11.5n
.endc
.end
