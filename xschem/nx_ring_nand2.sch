v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {opin.sym} 400 80 0 0 {name=p3 lab=y}
C {iopin.sym} -400 -420 0 1 {name=p4 lab=vdd}
C {iopin.sym} -400 -460 0 1 {name=p5 lab=vss}
T {M1: enable side, same as the ring inverter p} -240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 400 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 370 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -320 400 0 0 {name=l2 lab=a}
C {lab_pin.sym} -280 430 0 1 {name=l3 lab=y}
C {lab_pin.sym} -280 400 0 1 {name=l4 lab=vdd}
T {M2: ring side, same as the ring inverter p} 10 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 400 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 370 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -70 400 0 0 {name=l6 lab=b}
C {lab_pin.sym} -30 430 0 1 {name=l7 lab=y}
C {lab_pin.sym} -30 400 0 1 {name=l8 lab=vdd}
T {M3: ring input on top, twice the inverter n for the series pair} 260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M3 l=0.26u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l9 lab=y}
C {lab_pin.sym} 180 400 0 0 {name=l10 lab=b}
C {lab_pin.sym} 220 430 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 220 400 0 1 {name=l12 lab=vss}
T {M4: enable at the bottom, twice the inverter n for the series pair} 510 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 400 0 0 {name=M4 l=0.26u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 370 0 1 {name=l13 lab=mid}
C {lab_pin.sym} 430 400 0 0 {name=l14 lab=a}
C {lab_pin.sym} 470 430 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 470 400 0 1 {name=l16 lab=vss}
