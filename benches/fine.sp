fine line range over the largest coarse step, drawn line between its settling delays, ahead of the coarse line
.include spice/fine_line.sp

* FIXTURES
.include spice/coarse_line.sp
.include spice/out_driver.sp
.include spice/tree_replica.sp
.include benches/loop/tree_root.sp
.include spice/bbpd.sp
.include build/xschem/nx_coarse_cell.spice
.include build/xschem/nx_ccdc_latch.spice
.include build/xschem/nx_inv_1.spice
.include build/xschem/nx_inv_2.spice
.include build/xschem/nx_inv_4.spice
.include build/xschem/nx_inv_8.spice
.include build/xschem/nx_nand2_1.spice
.include build/xschem/nx_nor2_1.spice
.include build/xschem/nx_gated_inv_1.spice
.include build/xschem/nx_gated_inv_4.spice
.include build/xschem/nx_rx_latch.spice
.include build/xschem/nx_pd_sample.spice
.include build/xschem/nx_tspc_dffk.spice

vdd vdd 0 {vdd}

* SOURCE AND DRIVER
* in falls at 0.2 ns and rises half a 200 MHz period later, at 2.7 ns, as in benches/fine_line.sp.
* The rise is measured. A fall only 1 ns ahead is still inside the fully loaded line at slow.
vclock clock_source 0 pulse(0 {vdd} 0.2n 50p 50p 2.45n 5n)
xdriver clock_source in vdd 0 nx_inv_4

* FINE LINE, COARSE LINE, OUTPUT DRIVER
* The select bank's last settling stages and its coarse line input stand around the fine line, with the
* routes of the core between them.
xsettle_19 in settle_19 vdd 0 nx_inv_1
xsettle_20 settle_19 fine_in vdd 0 nx_inv_2
cw_settle_19 settle_19 0 0.6f
cw_fine_in fine_in 0 1.0f
xline fine_in f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 fine_out vdd 0 fine_line
cw_fine_out fine_out 0 3.8f
xcoarse_in_1 fine_out coarse_in_n vdd 0 nx_inv_2
cw_coarse_in_n coarse_in_n 0 0.6f
xcoarse_in_2 coarse_in_n coarse_in vdd 0 nx_inv_4
cw_coarse_in coarse_in 0 5.6f
xcoarse coarse_in s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20
+ s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 coarse_out vdd 0 coarse_line
xdrv coarse_out clk_out vdd 0 out_driver

* LOAD
* clk_out carries the first level of the receiver tree and the replica, as in the loop harness, and fb
* ends in the detector buffer and the detector, as in the core.
cw_clk_out clk_out 0 5.4f
xtree clk_out vdd 0 rx_tree_root
xrep clk_out fb vdd 0 tree_replica
xpd_buffer fe fb fe_n pd_clk pd_fb settle_ref 0 vdd 0 pd_buffer
cw_pd_clk pd_clk 0 5f
cw_pd_fb pd_fb 0 5f
xpd pd_clk pd_fb pd_late vdd 0 bbpd
cw_pd_late pd_late 0 17.8f
xlogic logic_late pd_late vdd 0 sg13g2_buf_1

* REFERENCE SIDE OF THE DETECTOR
* fe comes from the front end's output stage at 200 MHz. Its timing against fb does not enter the figures.
vfe fe_source 0 pulse({vdd} 0 0.2n 50p 50p 2.45n 5n)
xfe fe_source fe vdd 0 nx_inv_2
cw_fe fe 0 5f
xref fe_n ref vdd 0 nx_inv_1            $ receiver's standby stage
xhold vdd ref enable vdd 0 nx_rx_latch
xgate ref enable gate_n vdd 0 nx_nand2_1
xsettle_clk settle_ref 0 settle_clk vdd 0 nx_nor2_1   $ sleep low
cw_settle_ref settle_ref 0 4f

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
* Each select comes from its latch in the bank, closed before the first edge, with its 8 um route.
ven en 0 pwl(0 {vdd} 50p {vdd} 70p 0)
venb enb 0 pwl(0 0 50p 0 70p {vdd})
xlatch0 d0 en enb f0 f0_n vdd 0 nx_ccdc_latch
cw_f0 f0 0 1.6f
vf0 d0 0 0
xlatch1 d1 en enb f1 f1_n vdd 0 nx_ccdc_latch
cw_f1 f1 0 1.6f
vf1 d1 0 0
xlatch2 d2 en enb f2 f2_n vdd 0 nx_ccdc_latch
cw_f2 f2 0 1.6f
vf2 d2 0 0
xlatch3 d3 en enb f3 f3_n vdd 0 nx_ccdc_latch
cw_f3 f3 0 1.6f
vf3 d3 0 0
xlatch4 d4 en enb f4 f4_n vdd 0 nx_ccdc_latch
cw_f4 f4 0 1.6f
vf4 d4 0 0
xlatch5 d5 en enb f5 f5_n vdd 0 nx_ccdc_latch
cw_f5 f5 0 1.6f
vf5 d5 0 0
xlatch6 d6 en enb f6 f6_n vdd 0 nx_ccdc_latch
cw_f6 f6 0 1.6f
vf6 d6 0 0
xlatch7 d7 en enb f7 f7_n vdd 0 nx_ccdc_latch
cw_f7 f7 0 1.6f
vf7 d7 0 0
xlatch8 d8 en enb f8 f8_n vdd 0 nx_ccdc_latch
cw_f8 f8 0 1.6f
vf8 d8 0 0
xlatch9 d9 en enb f9 f9_n vdd 0 nx_ccdc_latch
cw_f9 f9 0 1.6f
vf9 d9 0 0
xlatch10 d10 en enb f10 f10_n vdd 0 nx_ccdc_latch
cw_f10 f10 0 1.6f
vf10 d10 0 0
xlatch11 d11 en enb f11 f11_n vdd 0 nx_ccdc_latch
cw_f11 f11 0 1.6f
vf11 d11 0 0
xlatch12 d12 en enb f12 f12_n vdd 0 nx_ccdc_latch
cw_f12 f12 0 1.6f
vf12 d12 0 0
xlatch13 d13 en enb f13 f13_n vdd 0 nx_ccdc_latch
cw_f13 f13 0 1.6f
vf13 d13 0 0
xlatch14 d14 en enb f14 f14_n vdd 0 nx_ccdc_latch
cw_f14 f14 0 1.6f
vf14 d14 0 0
xlatch15 d15 en enb f15 f15_n vdd 0 nx_ccdc_latch
cw_f15 f15 0 1.6f
vf15 d15 0 0
xlatch16 d16 en enb f16 f16_n vdd 0 nx_ccdc_latch
cw_f16 f16 0 1.6f
vf16 d16 0 0
xlatch17 d17 en enb f17 f17_n vdd 0 nx_ccdc_latch
cw_f17 f17 0 1.6f
vf17 d17 0 0
xlatch18 d18 en enb f18 f18_n vdd 0 nx_ccdc_latch
cw_f18 f18 0 1.6f
vf18 d18 0 0
xlatch19 d19 en enb f19 f19_n vdd 0 nx_ccdc_latch
cw_f19 f19 0 1.6f
vf19 d19 0 0
xlatch20 d20 en enb f20 f20_n vdd 0 nx_ccdc_latch
cw_f20 f20 0 1.6f
vf20 d20 0 0
xlatch21 d21 en enb f21 f21_n vdd 0 nx_ccdc_latch
cw_f21 f21 0 1.6f
vf21 d21 0 0
xlatch22 d22 en enb f22 f22_n vdd 0 nx_ccdc_latch
cw_f22 f22 0 1.6f
vf22 d22 0 0
xlatch23 d23 en enb f23 f23_n vdd 0 nx_ccdc_latch
cw_f23 f23 0 1.6f
vf23 d23 0 0
xlatch24 d24 en enb f24 f24_n vdd 0 nx_ccdc_latch
cw_f24 f24 0 1.6f
vf24 d24 0 0
xlatch25 d25 en enb f25 f25_n vdd 0 nx_ccdc_latch
cw_f25 f25 0 1.6f
vf25 d25 0 0
xlatch26 d26 en enb f26 f26_n vdd 0 nx_ccdc_latch
cw_f26 f26 0 1.6f
vf26 d26 0 0
xlatch27 d27 en enb f27 f27_n vdd 0 nx_ccdc_latch
cw_f27 f27 0 1.6f
vf27 d27 0 0
xlatch28 d28 en enb f28 f28_n vdd 0 nx_ccdc_latch
cw_f28 f28 0 1.6f
vf28 d28 0 0
xlatch29 d29 en enb f29 f29_n vdd 0 nx_ccdc_latch
cw_f29 f29 0 1.6f
vf29 d29 0 0
xlatch30 d30 en enb f30 f30_n vdd 0 nx_ccdc_latch
cw_f30 f30 0 1.6f
vf30 d30 0 0

* The coarse line's 64 nand gates need source stepping for the operating point, as in its own bench.
.option method=trap noopiter gminsteps=0
.tran 2p 6.5n 0 10p

* The fine range is taken at coarse code 9, all fine selects low against all high. In
* benches/coarse_line.sp the largest rising step is 23 to 24 at typ (114.6 ps), 3 to 4 at slow
* (158.0 ps) and 9 to 10 at fast (82.9 ps). Every odd to even step lies within 2% of these. The
* coarse step is measured at 27 to 28, 13 to 14 and 9 to 10 at every corner, and the largest of the
* three is the reference.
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
