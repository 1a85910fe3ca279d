code_bank clock to output and capture of all bits
.include spice/code_bank.sp
.include spice/edge_combiner.sp

vdd vdd 0 {vdd}

* STROBE DRIVER
vstrobe src_strobe 0 pulse({vdd} 0 5n 50p 50p 9.95n 20n)
xdrv_strobe src_strobe strobe vdd 0 nx_inv_4
cw_strobe strobe 0 10f

* CODE INPUTS
* The inputs change 10 ns after each strobe and settle long before the next one.
vsrc_c0 src_c0 0 pwl(0 {vdd} 15n {vdd} 15.05n 0 35n 0 35.05n {vdd} 55n {vdd} 55.05n 0 75n 0 75.05n {vdd})
xdrv_c0 src_c0 c0 vdd 0 nx_inv_1
vsrc_c1 src_c1 0 pwl(0 {vdd} 15n {vdd} 15.05n {vdd} 35n {vdd} 35.05n 0 55n 0 55.05n 0 75n 0 75.05n {vdd})
xdrv_c1 src_c1 c1 vdd 0 nx_inv_1
vsrc_c2 src_c2 0 pwl(0 {vdd} 15n {vdd} 15.05n 0 35n 0 35.05n {vdd} 55n {vdd} 55.05n 0 75n 0 75.05n {vdd})
xdrv_c2 src_c2 c2 vdd 0 nx_inv_1
vsrc_c3 src_c3 0 pwl(0 {vdd} 15n {vdd} 15.05n {vdd} 35n {vdd} 35.05n 0 55n 0 55.05n 0 75n 0 75.05n {vdd})
xdrv_c3 src_c3 c3 vdd 0 nx_inv_1
vsrc_c4 src_c4 0 pwl(0 {vdd} 15n {vdd} 15.05n 0 35n 0 35.05n {vdd} 55n {vdd} 55.05n 0 75n 0 75.05n {vdd})
xdrv_c4 src_c4 c4 vdd 0 nx_inv_1
vsrc_c5 src_c5 0 pwl(0 {vdd} 15n {vdd} 15.05n {vdd} 35n {vdd} 35.05n 0 55n 0 55.05n 0 75n 0 75.05n {vdd})
xdrv_c5 src_c5 c5 vdd 0 nx_inv_1
vsrc_inv src_inv 0 pwl(0 {vdd} 15n {vdd} 15.05n 0 35n 0 35.05n {vdd} 55n {vdd} 55.05n 0 75n 0 75.05n {vdd})
xdrv_inv src_inv inv vdd 0 nx_inv_1
vsrc_byp src_byp 0 pwl(0 {vdd} 15n {vdd} 15.05n {vdd} 35n {vdd} 35.05n 0 55n 0 55.05n 0 75n 0 75.05n {vdd})
xdrv_byp src_byp byp vdd 0 nx_inv_1

* DEVICE UNDER TEST
xdut strobe c0 c1 c2 c3 c4 c5 inv byp q0 q1 q2 q3 q4 q5 qinv qbyp vdd 0 code_bank

* CCDC CODE GATES
xload0a q0 l0a vdd 0 nx_inv_1
xload0b q0 l0b vdd 0 nx_inv_1
xload1a q1 l1a vdd 0 nx_inv_1
xload1b q1 l1b vdd 0 nx_inv_1
xload2a q2 l2a vdd 0 nx_inv_1
xload2b q2 l2b vdd 0 nx_inv_1
xload3a q3 l3a vdd 0 nx_inv_1
xload3b q3 l3b vdd 0 nx_inv_1
xload4a q4 l4a vdd 0 nx_inv_1
xload4b q4 l4b vdd 0 nx_inv_1
xload5a q5 l5a vdd 0 nx_inv_1
xload5b q5 l5b vdd 0 nx_inv_1

* EDGE COMBINER SELECTS
xcomb 0 0 0 qinv qbyp comb_out vdd 0 edge_combiner

.option method=trap
.tran 1n 100n 0 9.7p

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran t_cq trig v(strobe) val=$&half rise=2 targ v(q0) val=$&half rise=1

* Outputs are read 5 ns after each strobe and again 2 ns before the next one. Only
* passing reads are counted, so a read that cannot be evaluated fails the check.
linearize vdd q0 q1 q2 q3 q4 q5 qinv qbyp
let full = v(vdd)[0]
compose times values 10 22 30 42 50 62 70 82 90
compose even values 0 0 1 1 0 0 1 1 0
compose odd values 0 0 0 0 1 1 1 1 0
let passes = 0
let k = 0
repeat 9
  let i = times[k]
  foreach node q0 q2 q4 qinv
    let deviation = abs(v($node)[i] / full - even[k])
    if deviation < 0.1
      let passes = passes + 1
    end
  end
  foreach node q1 q3 q5 qbyp
    let deviation = abs(v($node)[i] / full - odd[k])
    if deviation < 0.1
      let passes = passes + 1
    end
  end
  let k = k + 1
end
let q_ok = 0
if passes = 72
  let q_ok = 1
end
print q_ok
.endc
.end
