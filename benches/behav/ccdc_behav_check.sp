ccdc behavioural stand-in against t0 + 4*tr at code 4
.lib cornerMOSlv.lib mos_tt
.include ../../build/xschem/nx_inv_1.spice
.include ../../build/xschem/nx_inv_2.spice
.include ccdc_behav.sp

.param vdd=1.2 t0=1062p tr=493p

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
.tran 1p 12n 0 5p
.meas tran d_4 trig v(trig) val={vdd/2} rise=1 td=0.4n targ v(done) val={vdd/2} rise=1 td=0.4n
.meas tran d_4_second trig v(trig) val={vdd/2} rise=2 td=0.4n targ v(done) val={vdd/2} rise=2 td=0.4n
.meas tran d_4_error param='d_4 - (t0 + 4*tr)'
.meas tran overrun_max max v(overrun) from=0.4n to=12n
.end
