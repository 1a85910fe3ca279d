v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {ipin.sym} -400 80 0 0 {name=p3 lab=s}
C {opin.sym} -400 120 0 0 {name=p4 lab=y}
C {iopin.sym} -400 160 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 1 {name=p6 lab=vss}
T {select is static, smallest inverter} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=s}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sn}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {select is static, smallest inverter} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=sn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=s}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {gate pair sized so both edges see the same resistance} 860 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=a}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=sn}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=y}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {2x M3} 1260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=a}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=s}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=y}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {same as M3, both inputs match} 1660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=b}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=s}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=y}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {same as M4} 2060 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=b}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=sn}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=y}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
