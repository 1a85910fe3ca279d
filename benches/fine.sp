fine line range over the largest coarse step, drawn line between its settling delays, ahead of the coarse line
.include spice/fine_line.sp

* FIXTURES
.include spice/coarse_line.sp
.include spice/out_driver.sp
.include spice/tree_replica.sp
.include benches/loop/tree_root.sp
.include build/xschem/nx_coarse_cell.spice
.include build/xschem/nx_inv_1.spice
.include build/xschem/nx_inv_2.spice
.include build/xschem/nx_inv_4.spice
.include build/xschem/nx_inv_8.spice

vdd vdd 0 {vdd}

* SOURCE AND DRIVER
* in falls at 0.2 ns and rises half a 200 MHz period later, at 2.7 ns, as in benches/fine_line.sp.
* The rise is measured. A fall only 1 ns ahead is still inside the fully loaded line at slow.
vclock clock_source 0 pulse(0 {vdd} 0.2n 50p 50p 2.45n 5n)
xdriver clock_source in vdd 0 nx_inv_4

* FINE LINE, COARSE LINE, OUTPUT DRIVER
* The select bank's last settling stages and its coarse line input stand around the fine line.
xsettle_19 in settle_19 vdd 0 nx_inv_1
xsettle_20 settle_19 fine_in vdd 0 nx_inv_2
xline fine_in f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 fine_out vdd 0 fine_line
xcoarse_in_1 fine_out coarse_in_n vdd 0 nx_inv_2
xcoarse_in_2 coarse_in_n coarse_in vdd 0 nx_inv_4
xcoarse coarse_in s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20
+ s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 coarse_out vdd 0 coarse_line
xdrv coarse_out clk_out vdd 0 out_driver

* LOAD
* clk_out carries the first level of the receiver tree and the replica, as in the loop harness
xtree clk_out vdd 0 rx_tree_root
xrep clk_out fb vdd 0 tree_replica
xpd fb pd_d vdd 0 nx_inv_2          $ bbpd data input

* COARSE SELECTS
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
vs6 s6 0 0
vs7 s7 0 0
vs8 s8 0 0
vs9 s9 0 0
vs10 s10 0 0
vs11 s11 0 0
vs12 s12 0 0
vs13 s13 0 0
vs14 s14 0 0
vs15 s15 0 0
vs16 s16 0 0
vs17 s17 0 0
vs18 s18 0 0
vs19 s19 0 0
vs20 s20 0 0
vs21 s21 0 0
vs22 s22 0 0
vs23 s23 0 0
vs24 s24 0 0
vs25 s25 0 0
vs26 s26 0 0
vs27 s27 0 0
vs28 s28 0 0
vs29 s29 0 0
vs30 s30 0 0
vs31 s31 0 0

* FINE SELECTS
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0
vf6 f6 0 0
vf7 f7 0 0
vf8 f8 0 0
vf9 f9 0 0
vf10 f10 0 0
vf11 f11 0 0
vf12 f12 0 0
vf13 f13 0 0
vf14 f14 0 0
vf15 f15 0 0
vf16 f16 0 0
vf17 f17 0 0
vf18 f18 0 0
vf19 f19 0 0
vf20 f20 0 0
vf21 f21 0 0
vf22 f22 0 0
vf23 f23 0 0
vf24 f24 0 0
vf25 f25 0 0
vf26 f26 0 0
vf27 f27 0 0
vf28 f28 0 0
vf29 f29 0 0
vf30 f30 0 0

* The coarse line's 64 nand gates need source stepping for the operating point, as in its own bench.
.option method=trap noopiter gminsteps=0
.tran 2p 6.5n 0 10p

* The fine range is taken at coarse code 9, all fine selects low against all high. In
* benches/coarse_line.sp the largest rising step is 27 to 28 at typ (114.1 ps), 13 to 14 at slow
* (158.2 ps) and 9 to 10 at fast (83.0 ps). Every odd to even step lies within 2% of these, so the
* coarse step is measured at all three and the largest is the reference.
.control
set num_threads=1
let supply = @vdd[dc]
set high = "$&supply"
let middle = supply/2
set half = "$&middle"
set fine = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 )
set coarse = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )

* COARSE CODES, FINE SELECTS LOW
foreach code 9 10 13 14 27 28
  foreach k $coarse
    if $k < $code
      alter vs$k dc = $high
    else
      alter vs$k dc = 0
    end
  end
  let stop = 4.9n + $code*0.17n
  tran 2p $&stop 0 10p
  meas tran c_$code trig v(in) val=$half rise=1 targ v(coarse_out) val=$half rise=1
  let delay = c_$code
  set c$code = "$&delay"
  if $code = 9
    meas tran r_0 trig v(fine_in) val=$half rise=1 targ v(fine_out) val=$half rise=1
    set low = "$&r_0"
  end
  destroy all
end

* CODE 9, FINE SELECTS HIGH
foreach k $coarse
  if $k < 9
    alter vs$k dc = $high
  else
    alter vs$k dc = 0
  end
end
foreach k $fine
  alter vf$k dc = $high
end
tran 2p 6.5n 0 10p
meas tran r_31 trig v(fine_in) val=$half rise=1 targ v(fine_out) val=$half rise=1

* FIGURES
let fine_range = r_31 - $low
let step_typ = $c28 - $c27
let step_slow = $c14 - $c13
let step_fast = $c10 - $c9
let coarse_step = step_typ
if step_slow > coarse_step
  let coarse_step = step_slow
end
if step_fast > coarse_step
  let coarse_step = step_fast
end
let range_per_coarse_step = fine_range/coarse_step
print fine_range step_typ step_slow step_fast coarse_step range_per_coarse_step
.endc
.end
