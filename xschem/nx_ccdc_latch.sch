v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {ipin.sym} -400 80 0 0 {name=p3 lab=enb}
C {opin.sym} 400 120 0 0 {name=p4 lab=k}
C {opin.sym} 400 160 0 0 {name=p5 lab=kb}
C {iopin.sym} -400 -500 0 1 {name=p6 lab=vdd}
C {iopin.sym} -400 -540 0 1 {name=p7 lab=vss}
T {M1: input pass gate, the code settles in idle, near minimum} -240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 400 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 370 0 1 {name=l1 lab=x}
C {lab_pin.sym} -320 400 0 0 {name=l2 lab=en}
C {lab_pin.sym} -280 430 0 1 {name=l3 lab=d}
C {lab_pin.sym} -280 400 0 1 {name=l4 lab=vss}
T {M2: input pass gate, as M1} 10 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 400 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 370 0 1 {name=l5 lab=d}
C {lab_pin.sym} -70 400 0 0 {name=l6 lab=enb}
C {lab_pin.sym} -30 430 0 1 {name=l7 lab=x}
C {lab_pin.sym} -30 400 0 1 {name=l8 lab=vdd}
T {M3: kb drives the gates of one or two pass-gate muxes, small} 260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l10 lab=x}
C {lab_pin.sym} 220 430 0 1 {name=l11 lab=kb}
C {lab_pin.sym} 220 400 0 1 {name=l12 lab=vdd}
T {M4: kb pull-down, half the p width} 510 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 400 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 370 0 1 {name=l13 lab=kb}
C {lab_pin.sym} 430 400 0 0 {name=l14 lab=x}
C {lab_pin.sym} 470 430 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 470 400 0 1 {name=l16 lab=vss}
T {M5: k drives the gates of one or two pass-gate muxes, small} -240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 600 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -320 600 0 0 {name=l18 lab=kb}
C {lab_pin.sym} -280 630 0 1 {name=l19 lab=k}
C {lab_pin.sym} -280 600 0 1 {name=l20 lab=vdd}
T {M6: k pull-down, half the p width} 10 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 600 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 570 0 1 {name=l21 lab=k}
C {lab_pin.sym} -70 600 0 0 {name=l22 lab=kb}
C {lab_pin.sym} -30 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -30 600 0 1 {name=l24 lab=vss}
T {M7: hold pass gate closes the loop while counting, minimum} 260 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l25 lab=x}
C {lab_pin.sym} 180 600 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 220 630 0 1 {name=l27 lab=k}
C {lab_pin.sym} 220 600 0 1 {name=l28 lab=vss}
T {M8: hold pass gate, as M7} 510 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 600 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 570 0 1 {name=l29 lab=k}
C {lab_pin.sym} 430 600 0 0 {name=l30 lab=en}
C {lab_pin.sym} 470 630 0 1 {name=l31 lab=x}
C {lab_pin.sym} 470 600 0 1 {name=l32 lab=vdd}
