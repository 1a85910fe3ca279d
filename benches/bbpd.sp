bbpd offset and power at 200 MHz
.include spice/bbpd.sp

.param skew=0
vdd vdd 0 {vdd}
vpd vdd_pd 0 {vdd}

* CLOCK AND DATA DRIVERS
vclk src_clk 0 pulse({vdd} 0 1n 50p 50p 2.45n 5n)
vfb src_d 0 pulse({vdd} 0 {1n+skew} 50p 50p 2.45n 5n)
xdrv_clk src_clk clk vdd 0 nx_inv_2
xdrv_d src_d d vdd 0 nx_inv_2

* DEVICE UNDER TEST
xdut clk d late vdd_pd 0 bbpd

* LOGIC INPUT
cw_late late 0 5f
xlogic late_buf late vdd 0 sg13g2_buf_1

.option method=trap
.tran 1.9p 10n

.control
set num_threads=1

* Both ends first, then a bisection. The decision of the second clock edge is read after the
* falling edge that retimes it. Values carried between runs live in shell variables because
* every tran opens a new plot.
alterparam skew = -40e-12
reset
tran 1.9p 10n
let supply = -i(vpd) * v(vdd_pd)
meas tran p_200 avg supply from=5n to=10n
let decision = v(late)[length(v(late))-1]
set late_early = $&decision
alterparam skew = 40e-12
reset
tran 1.9p 10n
let decision = v(late)[length(v(late))-1]
set late_late = $&decision

set low = -40e-12
set high = 40e-12
let step = 0
repeat 10
  let middle = ($low + $high) / 2
  alterparam skew = $&middle
  reset
  tran 1.9p 10n
  let middle = ($low + $high) / 2
  let decision = v(late)[length(v(late))-1]
  if decision > 0.6
    set low = $&middle
  else
    set high = $&middle
  end
end

* An offset outside the window is reported as the window edge plus one step.
let offset = ($low + $high) / 2
if $late_early < 0.6 or $late_late > 0.6
  let offset = 42e-12
end
print offset
echo "late_early $late_early late_late $late_late"
.endc
.end
