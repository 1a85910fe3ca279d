supply fixture: 1 V pulse into 1k, high at the stop time
vin a 0 pulse(0 1 1n 10p 10p 2.5n 5n)
r1 a 0 1k
.control
set numdgt=10
tran 100p 8n 0 100p
meas tran width trig v(a) val=0.5 rise=1 targ v(a) val=0.5 fall=1
let current = i(vin)[length(i(vin)) - 1]
let width_ns = width * 1e9
print width_ns
echo "current = $&current"
echo "width_s = $&width"
set wr_singlescale
set wr_vecnames
wrdata supply_waves.txt v(a) i(vin)
.endc
.end
