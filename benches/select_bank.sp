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
* The ready flops are cleared until 0.1 ns and ready toggles at 0.2 ns, so the bank loads coarse 10
* and fine 14 at the third combiner edge (5.5 ns). The word moves to coarse 11 and fine 2 at 7 ns with
* the next toggle, so the edge at 8 ns must still meet the old word and the edge at 13 ns, the third
* after the toggle, the new one.
vcarry carry 0 pwl(0 0 7n 0 7.04n {vdd})
vcarry_n carry_n 0 pwl(0 {vdd} 7n {vdd} 7.04n 0)
vready ready 0 pwl(0 0 0.2n 0 0.24n {vdd} 7n {vdd} 7.04n 0)
vready_rst ready_rst_n 0 pwl(0 0 0.1n 0 0.14n {vdd})   $ sleep_n, clear until 0.1 ns
xselect vdd 0 comb_out fine_in fine_out coarse_in ready ready_rst_n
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

* CORE ROUTES
* The bank carries its outputs' wire. Its inputs from the combiner and the fine line get the
* routes of narix_core.
cw_ccdu_out comb_out 0 13.0f   $ 65 um
cw_fine_out fine_out 0 3.8f    $ 19 um
cw_ready ready 0 22.0f   $ 110 um

* At ss, 1.14 V and -40 C the operating point finds no solution (gmin and source stepping fail, NaN on
* the first node) without a path to ground on every node. A 1 TOhm shunt gives one; it moves no figure of
* the three corners (doc/notes/select-bank-operating-point.md).
.option method=trap rshunt=1e12
.tran 2p 17n 0 10p

* The rise at 5.5 ns and the fall at 8 ns give the delays.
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
meas tran old_coarse_10 find v(qc10) at=7n
meas tran old_fine_2 find v(qf2) at=7n
meas tran held_coarse_10 find v(qc10) at=12.5n
meas tran held_fine_2 find v(qf2) at=12.5n
meas tran new_coarse_10 find v(qc10) at=16.5n
meas tran new_fine_2 find v(qf2) at=16.5n

* SETTLING MARGIN
* Fine 14 to 2 moves qf2 to qf13 low at the falling edge of 13 ns. The margin is the time from the
* last of them crossing mid-rail to that edge entering the fine line. The selects are looked for from
* the move at 7 ns, so a bank that loads early still gives its figures.
meas tran fine_entry when v(fine_in)=$half fall=1 td=12.5n
meas tran select_2 when v(qf2)=$half fall=1 td=7n
meas tran select_3 when v(qf3)=$half fall=1 td=7n
meas tran select_4 when v(qf4)=$half fall=1 td=7n
meas tran select_5 when v(qf5)=$half fall=1 td=7n
meas tran select_6 when v(qf6)=$half fall=1 td=7n
meas tran select_7 when v(qf7)=$half fall=1 td=7n
meas tran select_8 when v(qf8)=$half fall=1 td=7n
meas tran select_9 when v(qf9)=$half fall=1 td=7n
meas tran select_10 when v(qf10)=$half fall=1 td=7n
meas tran select_11 when v(qf11)=$half fall=1 td=7n
meas tran select_12 when v(qf12)=$half fall=1 td=7n
meas tran select_13 when v(qf13)=$half fall=1 td=7n
let selects = vector(12)
let selects[0] = select_2
let selects[1] = select_3
let selects[2] = select_4
let selects[3] = select_5
let selects[4] = select_6
let selects[5] = select_7
let selects[6] = select_8
let selects[7] = select_9
let selects[8] = select_10
let selects[9] = select_11
let selects[10] = select_12
let selects[11] = select_13
let last_select = vecmax(selects)
let settle_margin_ps = (fine_entry - last_select)*1e12
print settle_margin_ps
let code_moved = (old_coarse_10 lt midpoint) * (old_fine_2 gt midpoint) * (held_coarse_10 lt midpoint) * (held_fine_2 gt midpoint) * (new_coarse_10 gt midpoint) * (new_fine_2 lt midpoint)
print code_moved
.endc
.end
