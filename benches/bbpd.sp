bbpd offset, band and power at 200 MHz, through the detector buffer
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
* skew and lead are taken between fe and fb at the buffer's inputs. A first run with both sources together
* gives the fb side's extra delay, and path takes it off the fb source from then on. The run-ups take a
* longer step and a later edge, so they get their own path.
tran 1.9p 10n
let half = v(vdd)[0] / 2
meas tran fe_edge when v(fe)=$&half rise=2
meas tran fb_edge when v(fb)=$&half rise=2
let low_mark = 0.2 * v(vdd)[0]
let high_mark = 0.8 * v(vdd)[0]
meas tran rise_fe trig v(fe) val=$&low_mark rise=2 targ v(fe) val=$&high_mark rise=2
meas tran rise_fb trig v(fb) val=$&low_mark rise=2 targ v(fb) val=$&high_mark rise=2
let difference = fb_edge - fe_edge
set path_offset = $&difference
print rise_fe rise_fb

tran 1.9p 26n 0 5p
let half = v(vdd)[0] / 2
meas tran fe_edge when v(fe)=$&half rise=5
meas tran fb_edge when v(fb)=$&half rise=5
let difference = fb_edge - fe_edge
set path_run_up = $&difference
alterparam path = $path_offset

* OFFSET
* Both ends first, then a bisection. The decision of the second clock edge is read after the
* falling edge that retimes it. Values carried between runs live in shell variables because
* every tran opens a new plot.
alterparam skew = -40e-12
alterparam lead = -40e-12
reset
tran 1.9p 10n
let supply = -i(vpd) * v(vdd_pd)
meas tran p_200 avg supply from=5n to=10n
let decision = v(late)[length(v(late))-1] gt v(vdd)[0] / 2
set late_early = $&decision
alterparam skew = 40e-12
alterparam lead = 40e-12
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
  alterparam lead = $&middle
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

* RUN-UP FROM EACH END
* Four edges at one end of the window leave the sampler holding that end's decision, and the fifth
* edge is bisected as above. The sampler's output stage keeps its charge from the cycle before, so
* the flip moves with the last decision (doc/notes/bbpd-hysteresis.md). These runs take a 5 ps
* maximum step, which moved the flips by less than 0.2 ps against 1.9 ps at half the CPU time.
* They end at 26 ns, just before the next reference edge, because the read 1.25 ns after the fifth
* retiming edge falls past 25 ns at slow behind the receiver.
alterparam path = $path_run_up
set off_rail = 0
foreach side -40e-12 40e-12
  set low = -40e-12
  set high = 40e-12
  repeat 10
    let middle = ($low + $high) / 2
    alterparam skew = $&middle
    alterparam lead = $side
    reset
    tran 1.9p 26n 0 5p
    let middle = ($low + $high) / 2
    let decision = v(late)[length(v(late))-1] gt v(vdd)[0] / 2
    if decision eq $late_early
      set low = $&middle
    else
      set high = $&middle
    end
  end
  let flip = ($low + $high) / 2
  if $late_early eq $late_late
    let flip = 42e-12
  end

  if $side lt 0
    set flip_below = $&flip
  else
    set flip_above = $&flip
  end

  * Across the flip in 0.05 ps steps, late is read where the earliest clk_div edge at 400 MHz can
  * take it, 1.25 ns after the retiming edge, and must have left mid-rail for a rail.
  set centre = $&flip
  set step_index = -5
  repeat 11
    let stepped = $centre + $step_index * 0.05e-12
    alterparam skew = $&stepped
    alterparam lead = $side
    reset
    tran 1.9p 26n 0 5p
    let half = v(vdd)[0] / 2
    meas tran retime_edge when v(pd_clk)=$&half fall=5
    let read_time = retime_edge + 1.25e-9
    meas tran late_read find v(late) at=$&read_time
    let from_rail = 100 * ((late_read lt half) * late_read + (late_read ge half) * (v(vdd)[0] - late_read)) / v(vdd)[0]
    if from_rail gt $off_rail
      set off_rail = $&from_rail
    end
    let next_index = $step_index + 1
    set step_index = $&next_index
  end
end

* Each flip is named by the decision that the four edges before it read, so a detector that reads
* the wrong way round keeps its names. flip_below follows four edges at -40 ps.
if $late_early eq 1
  let offset_after_late = $flip_below
  let offset_after_early = $flip_above
else
  let offset_after_late = $flip_above
  let offset_after_early = $flip_below
end
print offset_after_late
print offset_after_early
let late_off_rail_pct = $off_rail
print late_off_rail_pct
.endc
.end
