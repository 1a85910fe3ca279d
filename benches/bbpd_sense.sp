bbpd sense at 200 MHz, through the detector buffer: late with fb 40 ps ahead of fe and 40 ps behind it
.include spice/rx_front.sp
.include spice/rx_buffer.sp
.include spice/out_driver.sp
.include spice/tree_replica.sp
.include spice/bbpd.sp

.param skew=0 lead=0 path=0
.include benches/bbpd/harness.sp

.option method=trap
.tran 1.9p 10n

.control
set num_threads=1

* PATH DELAY
* As in benches/bbpd.sp: a first run with both sources together gives the fb side's extra delay, and
* path takes it off the fb source, so skew and lead are taken between fe and fb at the buffer's inputs.
tran 1.9p 10n
let half = v(vdd)[0] / 2
meas tran fe_edge when v(fe)=$&half rise=2
meas tran fb_edge when v(fb)=$&half rise=2
let difference = fb_edge - fe_edge
set path_offset = $&difference
alterparam path = $path_offset

* SENSE
* The two ends of the offset window of benches/bbpd.sp, the same runs: every edge of fb 40 ps ahead
* of fe, then 40 ps behind it. The decision of the second clock edge is read after the falling edge
* that retimes it. Every tran opens a new plot, so the first decision waits in a shell variable.
alterparam skew = -40e-12
alterparam lead = -40e-12
reset
tran 1.9p 10n
let decision = v(late)[length(v(late))-1] gt v(vdd)[0] / 2
set late_early = $&decision
alterparam skew = 40e-12
alterparam lead = 40e-12
reset
tran 1.9p 10n
let late_at_late = v(late)[length(v(late))-1] gt v(vdd)[0] / 2
let late_at_early = $late_early
print late_at_early
print late_at_late
.endc
.end
