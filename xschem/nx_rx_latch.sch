v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transparent while clk is low, so q moves only while the receiver output is low} -300 -420 0 0 0.2 0.2 {}
T {M3-M6 input stage, M9-M12 keeper, both near minimum to keep the clk load small} -300 -390 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=clk}
C {opin.sym} 400 80 0 0 {name=p3 lab=q}
C {iopin.sym} -400 120 0 1 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -320 -300 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -280 -270 0 1 {name=l3 lab=clk_b}
C {lab_pin.sym} -280 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -300 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -330 0 1 {name=l5 lab=clk_b}
C {lab_pin.sym} -200 -300 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -160 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -160 -300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -300 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -80 -300 0 0 {name=l10 lab=d}
C {lab_pin.sym} -40 -270 0 1 {name=l11 lab=pi}
C {lab_pin.sym} -40 -300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -300 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -330 0 1 {name=l13 lab=pi}
C {lab_pin.sym} 40 -300 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 80 -270 0 1 {name=l15 lab=x}
C {lab_pin.sym} 80 -300 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -300 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -330 0 1 {name=l17 lab=x}
C {lab_pin.sym} 160 -300 0 0 {name=l18 lab=clk_b}
C {lab_pin.sym} 200 -270 0 1 {name=l19 lab=ni}
C {lab_pin.sym} 200 -300 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l21 lab=ni}
C {lab_pin.sym} 280 -300 0 0 {name=l22 lab=d}
C {lab_pin.sym} 320 -270 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 -300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -320 -100 0 0 {name=l26 lab=x}
C {lab_pin.sym} -280 -70 0 1 {name=l27 lab=q}
C {lab_pin.sym} -280 -100 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -100 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -130 0 1 {name=l29 lab=q}
C {lab_pin.sym} -200 -100 0 0 {name=l30 lab=x}
C {lab_pin.sym} -160 -70 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -160 -100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -100 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -130 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -80 -100 0 0 {name=l34 lab=q}
C {lab_pin.sym} -40 -70 0 1 {name=l35 lab=pf}
C {lab_pin.sym} -40 -100 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -100 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -130 0 1 {name=l37 lab=pf}
C {lab_pin.sym} 40 -100 0 0 {name=l38 lab=clk_b}
C {lab_pin.sym} 80 -70 0 1 {name=l39 lab=x}
C {lab_pin.sym} 80 -100 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -100 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -130 0 1 {name=l41 lab=x}
C {lab_pin.sym} 160 -100 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 200 -70 0 1 {name=l43 lab=nf}
C {lab_pin.sym} 200 -100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l45 lab=nf}
C {lab_pin.sym} 280 -100 0 0 {name=l46 lab=q}
C {lab_pin.sym} 320 -70 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 -100 0 1 {name=l48 lab=vss}
