v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=q}
C {ipin.sym} -400 40 0 0 {name=p2 lab=qb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=k}
C {ipin.sym} -400 120 0 0 {name=p4 lab=kb}
C {opin.sym} 400 160 0 0 {name=p5 lab=e}
C {iopin.sym} -400 -500 0 1 {name=p6 lab=vdd}
C {iopin.sym} -400 -540 0 1 {name=p7 lab=vss}
T {M1: passes k while q is high, drives up to four gate inputs} -240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 400 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 370 0 1 {name=l1 lab=e}
C {lab_pin.sym} -320 400 0 0 {name=l2 lab=q}
C {lab_pin.sym} -280 430 0 1 {name=l3 lab=k}
C {lab_pin.sym} -280 400 0 1 {name=l4 lab=vss}
T {M2: passes k while q is high, as M1} 10 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 400 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 370 0 1 {name=l5 lab=k}
C {lab_pin.sym} -70 400 0 0 {name=l6 lab=qb}
C {lab_pin.sym} -30 430 0 1 {name=l7 lab=e}
C {lab_pin.sym} -30 400 0 1 {name=l8 lab=vdd}
T {M3: passes kb while q is low, as M1} 260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l9 lab=e}
C {lab_pin.sym} 180 400 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 220 430 0 1 {name=l11 lab=kb}
C {lab_pin.sym} 220 400 0 1 {name=l12 lab=vss}
T {M4: passes kb while q is low, as M1} 510 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 400 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 370 0 1 {name=l13 lab=kb}
C {lab_pin.sym} 430 400 0 0 {name=l14 lab=q}
C {lab_pin.sym} 470 430 0 1 {name=l15 lab=e}
C {lab_pin.sym} 470 400 0 1 {name=l16 lab=vdd}
