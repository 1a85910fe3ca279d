code_bank clock to output and capture of all bits
.include spice/code_bank.sp
.include spice/edge_combiner.sp
.include spice/overrun_window.sp

vdd vdd 0 {vdd}

* STROBE DRIVER
* The strobe is clk_div_b, so it comes through div4's own output pair and carries the overrun
* window's strobe input and the wire of that net, as in the core.
vstrobe src_strobe 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
xdrv_strobe_1 src_strobe strobe_n vdd 0 nx_inv_2
xdrv_strobe_2 strobe_n strobe vdd 0 nx_inv_8
xwindow 0 0 strobe 0 overrun vdd 0 overrun_window
cw_clk_div_b strobe 0 14.4f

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

* CCDC CODE LATCHES
* Each count bit enters one code latch in each cell. The cells are idle, so the latches are open and
* drive their compare muxes, and the counters are clear (s low). Bit 1 also feeds the copy behind v1_b.
xlatch0a q0 vdd 0 k0a kb0a vdd 0 nx_ccdc_latch
xv0a k0a kb0a 0 vdd v0a vdd 0 nx_ccdc_xnor
xlatch0b q0 vdd 0 k0b kb0b vdd 0 nx_ccdc_latch
xv0b k0b kb0b 0 vdd v0b vdd 0 nx_ccdc_xnor
cw_q0 q0 0 12f
xlatch1a q1 vdd 0 k1a kb1a vdd 0 nx_ccdc_latch
xv1a k1a kb1a 0 vdd v1a vdd 0 nx_ccdc_xnor
xv1copya k1a kb1a vdd 0 v1copya vdd 0 nx_ccdc_xnor
xlatch1b q1 vdd 0 k1b kb1b vdd 0 nx_ccdc_latch
xv1b k1b kb1b 0 vdd v1b vdd 0 nx_ccdc_xnor
xv1copyb k1b kb1b vdd 0 v1copyb vdd 0 nx_ccdc_xnor
cw_q1 q1 0 12f
xlatch2a q2 vdd 0 k2a kb2a vdd 0 nx_ccdc_latch
xv2a k2a kb2a 0 vdd v2a vdd 0 nx_ccdc_xnor
xlatch2b q2 vdd 0 k2b kb2b vdd 0 nx_ccdc_latch
xv2b k2b kb2b 0 vdd v2b vdd 0 nx_ccdc_xnor
cw_q2 q2 0 12f
xlatch3a q3 vdd 0 k3a kb3a vdd 0 nx_ccdc_latch
xv3a k3a kb3a 0 vdd v3a vdd 0 nx_ccdc_xnor
xlatch3b q3 vdd 0 k3b kb3b vdd 0 nx_ccdc_latch
xv3b k3b kb3b 0 vdd v3b vdd 0 nx_ccdc_xnor
cw_q3 q3 0 12f
xlatch4a q4 vdd 0 k4a kb4a vdd 0 nx_ccdc_latch
xv4a k4a kb4a 0 vdd v4a vdd 0 nx_ccdc_xnor
xlatch4b q4 vdd 0 k4b kb4b vdd 0 nx_ccdc_latch
xv4b k4b kb4b 0 vdd v4b vdd 0 nx_ccdc_xnor
cw_q4 q4 0 12f
xlatch5a q5 vdd 0 k5a kb5a vdd 0 nx_ccdc_latch
xv5a k5a kb5a 0 vdd v5a vdd 0 nx_ccdc_xnor
xlatch5b q5 vdd 0 k5b kb5b vdd 0 nx_ccdc_latch
xv5b k5b kb5b 0 vdd v5b vdd 0 nx_ccdc_xnor
cw_q5 q5 0 12f

* EDGE COMBINER SELECTS
xcomb 0 0 0 qinv qbyp comb_out vdd 0 edge_combiner
cw_qinv qinv 0 10.2f
cw_qbyp qbyp 0 10.2f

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
