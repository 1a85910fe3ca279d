bbpd retiming flop clock to output
.include spice/bbpd.sp

.param skew=0 lead=0
vdd vdd 0 {vdd}
vpd vdd_pd 0 {vdd}

* CLOCK AND DATA DRIVERS
vclk src_clk 0 pulse({vdd} 0 1n 50p 50p 2.45n 5n)
* fb makes four edges at lead and a fifth at skew of the other sign, so late moves at the fifth
* retiming edge.
vfb src_d 0 pwl(0 {vdd}
+ {1n+lead} {vdd} {1.05n+lead} 0 {3.5n+lead} 0 {3.55n+lead} {vdd}
+ {6n+lead} {vdd} {6.05n+lead} 0 {8.5n+lead} 0 {8.55n+lead} {vdd}
+ {11n+lead} {vdd} {11.05n+lead} 0 {13.5n+lead} 0 {13.55n+lead} {vdd}
+ {16n+lead} {vdd} {16.05n+lead} 0 {18.5n+lead} 0 {18.55n+lead} {vdd}
+ {21n+skew} {vdd} {21.05n+skew} 0 {23.5n+skew} 0 {23.55n+skew} {vdd})
xdrv_clk src_clk clk vdd 0 nx_inv_2
xdrv_d src_d d vdd 0 nx_inv_2

* DEVICE UNDER TEST
xdut clk d late vdd_pd 0 bbpd

* LOGIC INPUT
cw_pd_late late 0 17.8f
xlogic late_buf late vdd 0 sg13g2_buf_1

.option method=trap
.tran 1.9p 10n

.control
set num_threads=1
alterparam lead = -40e-12
alterparam skew = 40e-12
reset
tran 1.9p 25n 0 2p
let half = v(vdd)[0] / 2
meas tran retime_edge when v(clk)=$&half fall=5
meas tran late_move when v(late)=$&half cross=LAST
let clock_to_late = late_move - retime_edge
print clock_to_late
alterparam lead = 40e-12
alterparam skew = -40e-12
reset
tran 1.9p 25n 0 2p
let half = v(vdd)[0] / 2
meas tran retime_edge_b when v(clk)=$&half fall=5
meas tran late_move_b when v(late)=$&half cross=LAST
let clock_to_late_b = late_move_b - retime_edge_b
print clock_to_late_b
.endc
.end
