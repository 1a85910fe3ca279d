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
let decision = v(late)[length(v(late))-1] gt v(vdd)[0] / 2
set late_early = $&decision
alterparam skew = 40e-12
reset
tran 1.9p 10n
let decision = v(late)[length(v(late))-1] gt v(vdd)[0] / 2
set late_late = $&decision

* The bisection keeps the flip between the two skews whatever the detector's sense, so a
* detector that reads the wrong way round is measured as such and not as a missing flip.
set low = -40e-12
set high = 40e-12
repeat 10
  let middle = ($low + $high) / 2
  alterparam skew = $&middle
  reset
  tran 1.9p 10n
  let middle = ($low + $high) / 2
  let decision = v(late)[length(v(late))-1] gt v(vdd)[0] / 2
  if decision eq $late_early
    set low = $&middle
  else
    set high = $&middle
  end
end

* A detector that reads alike at both ends has no flip in the window. Its offset is reported
* as the window edge plus one step, and both levels say which way it is stuck.
let offset = ($low + $high) / 2
if $late_early eq $late_late
  let offset = 42e-12
end
let late_at_early = $late_early
let late_at_late = $late_late
print offset
print late_at_early
print late_at_late
.endc
.end
