stop fixture: the run ends on its stop condition before the stop time
vin a 0 pulse(0 1 1n 100p 100p 2.5n 5n)
r1 a 0 1k
.tran 10p 8n 0 10p
.control
set numdgt=10
stop when v(a) > 0.5
run
set wr_singlescale
set wr_vecnames
wrdata stop_when_waves.txt v(a)
.endc
.end
