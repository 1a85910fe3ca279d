select_bank settling delays and code transfer, between the combiner and the lines
.include spice/select_bank.sp
.include spice/fine_line.sp
.include spice/coarse_line.sp
.include spice/out_driver.sp

vdd vdd 0 {vdd}
vsel_on sel_on 0 {vdd}

* SOURCE AND COMBINER STAND-IN
vclock clock_source 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
xsource clock_source source_n vdd 0 nx_inv_1
xcomb source_n comb_out vdd 0 nx_inv_4          $ the combiner's output stage

* BANK AND LINES
* The bank starts from coarse 10 and fine 14 and takes coarse 11 and fine 2 at 6 ns.
vcarry carry 0 pwl(0 0 6n 0 6.04n {vdd})
vcarry_n carry_n 0 pwl(0 {vdd} 6n {vdd} 6.04n 0)
xselect vdd 0 comb_out fine_in fine_out coarse_in
+ sel_on sel_on sel_on sel_on sel_on sel_on sel_on sel_on sel_on sel_on carry
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sel_on sel_on carry_n carry_n carry_n carry_n carry_n carry_n carry_n carry_n carry_n carry_n carry_n carry_n
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qc12 qc13 qc14 qc15
+ qc16 qc17 qc18 qc19 qc20 qc21 qc22 qc23 qc24 qc25 qc26 qc27 qc28 qc29 qc30 qc31
+ qf0 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qf8 qf9 qf10 qf11 qf12 qf13 qf14 qf15
+ qf16 qf17 qf18 qf19 qf20 qf21 qf22 qf23 qf24 qf25 qf26 qf27 qf28 qf29 qf30
+ select_bank
xfine fine_in
+ qf0 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qf8 qf9 qf10 qf11 qf12 qf13 qf14 qf15
+ qf16 qf17 qf18 qf19 qf20 qf21 qf22 qf23 qf24 qf25 qf26 qf27 qf28 qf29 qf30
+ fine_out vdd 0 fine_line
xcoarse coarse_in
+ qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qc12 qc13 qc14 qc15
+ qc16 qc17 qc18 qc19 qc20 qc21 qc22 qc23 qc24 qc25 qc26 qc27 qc28 qc29 qc30 qc31
+ coarse_out vdd 0 coarse_line
xdrv coarse_out clk_out vdd 0 out_driver
cload clk_out 0 90f

.option method=trap
.tran 2p 12n 0 10p

* The rise at 5.5 ns and the fall at 8 ns give the delays. The code moved at 6 ns, so the
* edge at 8 ns must meet coarse 11 and fine 2 in the latches, and the one at 5.5 ns the old code.
.control
set num_threads=1
run
let supply = @vdd[dc]
let midpoint = supply/2
set half = "$&midpoint"
meas tran t_fine_rise trig v(comb_out) val=$half rise=2 targ v(fine_in) val=$half rise=2
meas tran t_fine_fall trig v(comb_out) val=$half fall=2 targ v(fine_in) val=$half fall=2
meas tran t_coarse_rise trig v(fine_out) val=$half rise=2 targ v(coarse_in) val=$half rise=2
meas tran t_coarse_fall trig v(fine_out) val=$half fall=2 targ v(coarse_in) val=$half fall=2
meas tran old_coarse_10 find v(qc10) at=6n
meas tran old_fine_2 find v(qf2) at=6n
meas tran new_coarse_10 find v(qc10) at=11.5n
meas tran new_fine_2 find v(qf2) at=11.5n
let code_moved = (old_coarse_10 lt midpoint) * (old_fine_2 gt midpoint) * (new_coarse_10 gt midpoint) * (new_fine_2 lt midpoint)
print code_moved
.endc
.end
