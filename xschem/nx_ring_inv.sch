v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {opin.sym} 400 40 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -380 0 1 {name=p3 lab=vdd}
C {iopin.sym} -400 -420 0 1 {name=p4 lab=vss}
T {M1: minimum length, at 0.26 um the ring runs 740 ps typical and 1.06 ns slow} -240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 400 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 370 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -320 400 0 0 {name=l2 lab=a}
C {lab_pin.sym} -280 430 0 1 {name=l3 lab=y}
C {lab_pin.sym} -280 400 0 1 {name=l4 lab=vdd}
T {M2: twice minimum length for flicker, 0.5 um sets Tr near 500 ps} 10 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 400 0 0 {name=M2 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 370 0 1 {name=l5 lab=y}
C {lab_pin.sym} -70 400 0 0 {name=l6 lab=a}
C {lab_pin.sym} -30 430 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -30 400 0 1 {name=l8 lab=vss}
