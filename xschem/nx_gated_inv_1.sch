v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a sees the gates of an inv_1, so the stage ahead keeps its load} 60 -170 0 0 0.2 0.2 {}
T {p on a as inv_1 behind a 2x header: a slow rise, only the fall clocks} 60 -150 0 0 0.2 0.2 {}
T {header next to vdd, so the node between stays charged while off is low} 60 -130 0 0 0.2 0.2 {}
T {n on a as inv_1, y falls as from an inv_1} 60 60 0 0 0.2 0.2 {}
T {minimum n on off, only holds y low in standby} 60 80 0 0 0.2 0.2 {}
C {ipin.sym} -250 0 0 0 {name=p1 lab=a}
C {ipin.sym} -250 40 0 0 {name=p2 lab=off}
C {opin.sym} 250 0 0 0 {name=p3 lab=y}
C {iopin.sym} -250 -150 0 1 {name=p4 lab=vdd}
C {iopin.sym} -250 150 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -130 0 0 {name=M1 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -130 0 0 {name=l2 lab=off}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 -130 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 -40 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 -10 0 1 {name=l7 lab=y}
C {lab_pin.sym} 20 -40 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 30 0 1 {name=l9 lab=y}
C {lab_pin.sym} -120 60 0 0 {name=l10 lab=a}
C {lab_pin.sym} -80 90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -80 60 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 60 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 30 0 1 {name=l13 lab=y}
C {lab_pin.sym} 30 60 0 0 {name=l14 lab=off}
C {lab_pin.sym} 70 90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 70 60 0 1 {name=l16 lab=vss}
