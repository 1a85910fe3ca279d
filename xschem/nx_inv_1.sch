v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wp 2x Wn evens rise and fall for a fanout of 4} 60 -60 0 0 0.2 0.2 {}
T {minimum length, 0.5 um keeps the input load near 2 fF} 60 40 0 0 0.2 0.2 {}
C {ipin.sym} -150 0 0 0 {name=p1 lab=a}
C {opin.sym} 150 0 0 0 {name=p2 lab=y}
C {iopin.sym} -150 -150 0 1 {name=p3 lab=vdd}
C {iopin.sym} -150 150 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -50 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -20 0 1 {name=l3 lab=y}
C {lab_pin.sym} 20 -50 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l5 lab=y}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=vss}
