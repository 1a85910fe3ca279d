v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {select inverter, static, minimum useful width} -340 -60 0 0 0.2 0.2 {}
T {p varactor: gate on the line, channel on select, so a high select inverts it below vdd - |vtp|} 60 -60 0 0 0.2 0.2 {}
T {n varactor on the complement covers the upper half of the swing, so rise and fall see one curve} 60 80 0 0 0.2 0.2 {}
T {0.62 x 0.37 um sets about 9 ps a unit at typical behind nx_fine_inv} 60 120 0 0 0.2 0.2 {}
C {iopin.sym} -500 -200 0 1 {name=p1 lab=line}
C {ipin.sym} -500 0 0 0 {name=p2 lab=sel}
C {iopin.sym} -500 -150 0 1 {name=p3 lab=vdd}
C {iopin.sym} -500 150 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -50 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -420 -50 0 0 {name=l2 lab=sel}
C {lab_pin.sym} -380 -20 0 1 {name=l3 lab=sel_b}
C {lab_pin.sym} -380 -50 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 50 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 20 0 1 {name=l5 lab=sel_b}
C {lab_pin.sym} -420 50 0 0 {name=l6 lab=sel}
C {lab_pin.sym} -380 80 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -380 50 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=M3 l=0.37u w=0.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l9 lab=sel}
C {lab_pin.sym} -20 -50 0 0 {name=l10 lab=line}
C {lab_pin.sym} 20 -20 0 1 {name=l11 lab=sel}
C {lab_pin.sym} 20 -50 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M4 l=0.37u w=0.62u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l13 lab=sel_b}
C {lab_pin.sym} -20 50 0 0 {name=l14 lab=line}
C {lab_pin.sym} 20 80 0 1 {name=l15 lab=sel_b}
C {lab_pin.sym} 20 50 0 1 {name=l16 lab=vss}
