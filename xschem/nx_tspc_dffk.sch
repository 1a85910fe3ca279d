v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=clk}
C {opin.sym} -400 80 0 0 {name=p3 lab=q}
C {iopin.sym} -400 120 0 1 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 1 {name=p5 lab=vss}
T {2x M3 for equal x edges} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {same as M1} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=x}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {minimum useful size, inputs settle 2 periods early} 860 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=x}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {precharge within the strobe low time} 1260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=y}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {2x the stage 3 stack, y falls before qn can dip} 1660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=y}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=x}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=n2}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {same as M5} 2060 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=n2}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {weak keeper, holds y high while the strobe stays high} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=qn}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=y}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {weak keeper through M6, holds y low only while clk is high} 460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M8 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=y}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=qn}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=n2}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=vss}
T {pulls qn up as soon as y falls} 860 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=y}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=qn}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vdd}
T {weak stack against M5 and M6} 1260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=qn}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=y}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=n3}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vss}
T {clock device at the rail} 1660 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=n3}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=vss}
T {inv_1 size for two ccdc gates or one combiner select} 2060 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=qn}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=q}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=vdd}
T {inv_1 size} 60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=q}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=qn}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {weak keeper, holds qn while the strobe is low} 460 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M14 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=q}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=qn}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=vdd}
T {weak keeper, loses to the stage 3 stacks} 860 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M15 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=qn}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=q}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=vss}
