Narix core parked after running at 400, 200 and 50 MHz, with the forwarded clock running
.include spice/rx_front.sp
.include spice/rx_buffer.sp
.include spice/code_bank.sp
.include spice/ccdc.sp
.include spice/edge_combiner.sp
.include spice/coarse_line.sp
.include spice/fine_line.sp
.include spice/select_bank.sp
.include spice/out_driver.sp
.include spice/tree_replica.sp
.include spice/bbpd.sp
.include spice/div4.sp
.include spice/overrun_window.sp
.include spice/narix_core.sp
.include benches/loop/tree_root.sp

* CASE
* The control block sets each case in turn.
.param fclk=400e6 t_request=12n
.param count=0 invert_level=0 bypass_level=1 coarse=3 fine=0

* FORWARDED CLOCK
* Rising edges at the bump at 0.5 ns + k / fclk.
vclk src 0 pulse(0 {vdd} 0.5n 100p 100p {0.5/fclk - 100p} {1/fclk})
rsrc src pad 50
cpad pad 0 200f

* SUPPLIES
vcore vddc 0 {vdd}
vlane vddl 0 {vdd}

* RUN FROM THE LOGIC
* The core runs from power-up, and a kit flop on clk_div clears run at the first clk_div edge after
* t_request, as the controller's park flop does.
vrequest request 0 pwl(0 0 {t_request} 0 {t_request + 50p} {vdd})
vpark_rst park_rst_n 0 pwl(0 0 0.1n 0 0.15n {vdd})
xpark_flop parked run_flop logic_clk request park_rst_n vddl 0 sg13g2_dfrbp_1
xrun run run_flop vddl 0 sg13g2_buf_1

* CODES HELD BY THE LOGIC
vcount0 count0 0 {vdd*(floor(count/1) - 2*floor(count/2))}
vcount1 count1 0 {vdd*(floor(count/2) - 2*floor(count/4))}
vcount2 count2 0 {vdd*(floor(count/4) - 2*floor(count/8))}
vcount3 count3 0 {vdd*(floor(count/8) - 2*floor(count/16))}
vcount4 count4 0 {vdd*(floor(count/16) - 2*floor(count/32))}
vcount5 count5 0 {vdd*(floor(count/32) - 2*floor(count/64))}
vinvert invert 0 {vdd*invert_level}
vbypass bypass 0 {vdd*bypass_level}
vcs0 cs0 0 {vdd*max(min(coarse-0, 1), 0)}
vcs1 cs1 0 {vdd*max(min(coarse-1, 1), 0)}
vcs2 cs2 0 {vdd*max(min(coarse-2, 1), 0)}
vcs3 cs3 0 {vdd*max(min(coarse-3, 1), 0)}
vcs4 cs4 0 {vdd*max(min(coarse-4, 1), 0)}
vcs5 cs5 0 {vdd*max(min(coarse-5, 1), 0)}
vcs6 cs6 0 {vdd*max(min(coarse-6, 1), 0)}
vcs7 cs7 0 {vdd*max(min(coarse-7, 1), 0)}
vcs8 cs8 0 {vdd*max(min(coarse-8, 1), 0)}
vcs9 cs9 0 {vdd*max(min(coarse-9, 1), 0)}
vcs10 cs10 0 {vdd*max(min(coarse-10, 1), 0)}
vcs11 cs11 0 {vdd*max(min(coarse-11, 1), 0)}
vcs12 cs12 0 {vdd*max(min(coarse-12, 1), 0)}
vcs13 cs13 0 {vdd*max(min(coarse-13, 1), 0)}
vcs14 cs14 0 {vdd*max(min(coarse-14, 1), 0)}
vcs15 cs15 0 {vdd*max(min(coarse-15, 1), 0)}
vcs16 cs16 0 {vdd*max(min(coarse-16, 1), 0)}
vcs17 cs17 0 {vdd*max(min(coarse-17, 1), 0)}
vcs18 cs18 0 {vdd*max(min(coarse-18, 1), 0)}
vcs19 cs19 0 {vdd*max(min(coarse-19, 1), 0)}
vcs20 cs20 0 {vdd*max(min(coarse-20, 1), 0)}
vcs21 cs21 0 {vdd*max(min(coarse-21, 1), 0)}
vcs22 cs22 0 {vdd*max(min(coarse-22, 1), 0)}
vcs23 cs23 0 {vdd*max(min(coarse-23, 1), 0)}
vcs24 cs24 0 {vdd*max(min(coarse-24, 1), 0)}
vcs25 cs25 0 {vdd*max(min(coarse-25, 1), 0)}
vcs26 cs26 0 {vdd*max(min(coarse-26, 1), 0)}
vcs27 cs27 0 {vdd*max(min(coarse-27, 1), 0)}
vcs28 cs28 0 {vdd*max(min(coarse-28, 1), 0)}
vcs29 cs29 0 {vdd*max(min(coarse-29, 1), 0)}
vcs30 cs30 0 {vdd*max(min(coarse-30, 1), 0)}
vcs31 cs31 0 {vdd*max(min(coarse-31, 1), 0)}
vfs0 fs0 0 {vdd*max(min(fine-0, 1), 0)}
vfs1 fs1 0 {vdd*max(min(fine-1, 1), 0)}
vfs2 fs2 0 {vdd*max(min(fine-2, 1), 0)}
vfs3 fs3 0 {vdd*max(min(fine-3, 1), 0)}
vfs4 fs4 0 {vdd*max(min(fine-4, 1), 0)}
vfs5 fs5 0 {vdd*max(min(fine-5, 1), 0)}
vfs6 fs6 0 {vdd*max(min(fine-6, 1), 0)}
vfs7 fs7 0 {vdd*max(min(fine-7, 1), 0)}
vfs8 fs8 0 {vdd*max(min(fine-8, 1), 0)}
vfs9 fs9 0 {vdd*max(min(fine-9, 1), 0)}
vfs10 fs10 0 {vdd*max(min(fine-10, 1), 0)}
vfs11 fs11 0 {vdd*max(min(fine-11, 1), 0)}
vfs12 fs12 0 {vdd*max(min(fine-12, 1), 0)}
vfs13 fs13 0 {vdd*max(min(fine-13, 1), 0)}
vfs14 fs14 0 {vdd*max(min(fine-14, 1), 0)}
vfs15 fs15 0 {vdd*max(min(fine-15, 1), 0)}
vfs16 fs16 0 {vdd*max(min(fine-16, 1), 0)}
vfs17 fs17 0 {vdd*max(min(fine-17, 1), 0)}
vfs18 fs18 0 {vdd*max(min(fine-18, 1), 0)}
vfs19 fs19 0 {vdd*max(min(fine-19, 1), 0)}
vfs20 fs20 0 {vdd*max(min(fine-20, 1), 0)}
vfs21 fs21 0 {vdd*max(min(fine-21, 1), 0)}
vfs22 fs22 0 {vdd*max(min(fine-22, 1), 0)}
vfs23 fs23 0 {vdd*max(min(fine-23, 1), 0)}
vfs24 fs24 0 {vdd*max(min(fine-24, 1), 0)}
vfs25 fs25 0 {vdd*max(min(fine-25, 1), 0)}
vfs26 fs26 0 {vdd*max(min(fine-26, 1), 0)}
vfs27 fs27 0 {vdd*max(min(fine-27, 1), 0)}
vfs28 fs28 0 {vdd*max(min(fine-28, 1), 0)}
vfs29 fs29 0 {vdd*max(min(fine-29, 1), 0)}
vfs30 fs30 0 {vdd*max(min(fine-30, 1), 0)}

xcore pad clk_out pd_late clk_div overrun run
+ count0 count1 count2 count3 count4 count5 invert bypass sel_ready
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15
+ cs16 cs17 cs18 cs19 cs20 cs21 cs22 cs23 cs24 cs25 cs26 cs27 cs28 cs29 cs30 cs31
+ fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30
+ vddc 0 narix_core

* LOADS
xtree clk_out vddl 0 rx_tree_root
xlclk logic_clk clk_div vddl 0 sg13g2_buf_4
xlpd logic_pd pd_late vddl 0 sg13g2_buf_1
xlov logic_ov overrun vddl 0 sg13g2_buf_1

* SELECT WORD READY
* A kit flop toggles ready at every clk_div edge, as the logic does, so the bank loads the word once
* a clk_div period.
xready sel_ready logic_clk ready_next vddl vddl 0 sg13g2_dfrbpq_1
xready_next ready_next sel_ready vddl 0 sg13g2_inv_1

.option method=trap
.control
set num_threads=1

* PARKED AFTER RUNNING
* Each case runs from power-up with its codes and parks at the first clk_div edge after t_request. The
* power is averaged from 6 ns after sleep rises, over 10 ns (four and two input periods) at 400 and
* 200 MHz and over one 20 ns period at 50 MHz. A case whose select bank or code bank does not hold its
* codes when run falls leaves power_uw unprinted.
* The cases take a 100 ps largest step, where the core decks take 20 ps for the ring timing. They judge
* only the parked supply current and the held codes, and a 20 ps step moved the power by about 1% for
* twice the CPU.
set names = ( 400 200 50 )
set rates = ( 400e6 200e6 50e6 )
set requests = ( 12n 5n 20n )
set windows = ( 10n 10n 20n )
set stops = ( 40n 40n 100n )
set counts = ( 0 2 13 )
set inverts = ( 0 0 1 )
set bypasses = ( 1 0 0 )
set coarses = ( 3 10 8 )
set fines = ( 0 16 16 )
set worst = 0
set missed = 0
foreach case 1 2 3
  alterparam fclk = $rates[$case]
  alterparam t_request = $requests[$case]
  alterparam count = $counts[$case]
  alterparam invert_level = $inverts[$case]
  alterparam bypass_level = $bypasses[$case]
  alterparam coarse = $coarses[$case]
  alterparam fine = $fines[$case]
  reset
  tran 1p $stops[$case] 0 100p uic
  let half = v(vddc)[0] / 2
  meas tran t_park when v(run)=$&half fall=1 td=$requests[$case]
  meas tran t_sleep when v(xcore.sleep)=$&half rise=1 td=$&t_park

  * CODES AT THE PARK
  let held_missed = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    meas tran held_qc$k find v(xcore.qc$k) at=$&t_park
    let held_missed = held_missed + (abs(held_qc$k - v(cs$k)[0]) gt half)
  end
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
    meas tran held_qf$k find v(xcore.qf$k) at=$&t_park
    let held_missed = held_missed + (abs(held_qf$k - v(fs$k)[0]) gt half)
  end
  foreach k 0 1 2 3 4 5
    meas tran held_q$k find v(xcore.q$k) at=$&t_park
    let held_missed = held_missed + (abs(held_q$k - v(count$k)[0]) gt half)
  end
  meas tran held_qinv find v(xcore.qinv) at=$&t_park
  meas tran held_qbyp find v(xcore.qbyp) at=$&t_park
  let held_missed = held_missed + (abs(held_qinv - v(invert)[0]) gt half) + (abs(held_qbyp - v(bypass)[0]) gt half)
  echo "codes_missed_$names[$case] = $&held_missed"

  * PARKED POWER
  let t_from = t_sleep + 6n
  let t_to = t_from + $windows[$case]
  meas tran i_parked avg i(vcore) from=$&t_from to=$&t_to
  let power = -i_parked * v(vddc)[0] * 1e6
  echo "power_$names[$case]_uw = $&power"
  meas tran clk_swing pp v(xcore.clk) from=$&t_from to=$&t_to
  meas tran clk_div_swing pp v(clk_div) from=$&t_from to=$&t_to
  echo "parked_clk_swing_$names[$case] = $&clk_swing"
  echo "parked_clk_div_swing_$names[$case] = $&clk_div_swing"

  * Vectors belong to their run's plot, so the totals are carried as variables.
  let missed_so_far = $missed + held_missed
  set missed = "$&missed_so_far"
  let worst_so_far = $worst
  if power gt worst_so_far
    set worst = "$&power"
  end
end
let missed_total = $missed
let worst_power = $worst
if missed_total eq 0
  echo "power_uw = $&worst_power"
else
  echo "error: a park case did not hold its codes, so no standby power is given"
end
.endc
.end
