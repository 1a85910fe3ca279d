v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sized between nx_inv_1 and nx_inv_2 so that the clk rise matches the two-stage clk_b rise} -300 -390 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {opin.sym} 400 40 0 0 {name=p2 lab=y}
C {iopin.sym} -400 80 0 1 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=M1 l=0.13u w=1.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -320 -300 0 0 {name=l2 lab=a}
C {lab_pin.sym} -280 -270 0 1 {name=l3 lab=y}
C {lab_pin.sym} -280 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -300 0 0 {name=M2 l=0.13u w=0.58u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -330 0 1 {name=l5 lab=y}
C {lab_pin.sym} -200 -300 0 0 {name=l6 lab=a}
C {lab_pin.sym} -160 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -160 -300 0 1 {name=l8 lab=vss}
