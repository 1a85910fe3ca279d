wrdata fixture: 1 V pulse into 1k
vin a 0 pulse(0 1 1n 10p 10p 2n 5n)
r1 a 0 1k
.control
tran 100p 10n 0 100p
set wr_singlescale
set wr_vecnames
wrdata pulse_wrdata.txt v(a) i(vin)
.endc
.end
