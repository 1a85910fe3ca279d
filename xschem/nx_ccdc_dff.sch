v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=d}
C {ipin.sym} -400 80 0 0 {name=p3 lab=rst}
C {ipin.sym} -400 120 0 0 {name=p4 lab=rstb}
C {opin.sym} 400 160 0 0 {name=p5 lab=q}
C {opin.sym} 400 200 0 0 {name=p6 lab=qb}
C {iopin.sym} -400 -540 0 1 {name=p7 lab=vdd}
C {iopin.sym} -400 -580 0 1 {name=p8 lab=vss}
T {M1: p latch, three in series, 1 um each, a has half a ring period to rise} -240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 400 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 370 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -320 400 0 0 {name=l2 lab=d}
C {lab_pin.sym} -280 430 0 1 {name=l3 lab=n1}
C {lab_pin.sym} -280 400 0 1 {name=l4 lab=vdd}
T {M2: p latch clock, as M1, the largest clock load} 10 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 400 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 370 0 1 {name=l5 lab=n1}
C {lab_pin.sym} -70 400 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -30 430 0 1 {name=l7 lab=n2}
C {lab_pin.sym} -30 400 0 1 {name=l8 lab=vdd}
T {M3: cuts the latch pull-up in reset, as M1} 260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l9 lab=n2}
C {lab_pin.sym} 180 400 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 220 430 0 1 {name=l11 lab=a}
C {lab_pin.sym} 220 400 0 1 {name=l12 lab=vdd}
T {M4: latch pull-down, single device} 510 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 400 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 370 0 1 {name=l13 lab=a}
C {lab_pin.sym} 430 400 0 0 {name=l14 lab=d}
C {lab_pin.sym} 470 430 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 470 400 0 1 {name=l16 lab=vss}
T {M5: reset holds a low, static, near minimum} -240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 600 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 1 {name=l17 lab=a}
C {lab_pin.sym} -320 600 0 0 {name=l18 lab=rst}
C {lab_pin.sym} -280 630 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -280 600 0 1 {name=l20 lab=vss}
T {M6: precharge of b} 10 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 600 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 570 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -70 600 0 0 {name=l22 lab=clk}
C {lab_pin.sym} -30 630 0 1 {name=l23 lab=b}
C {lab_pin.sym} -30 600 0 1 {name=l24 lab=vdd}
T {M7: reset holds b high, static, near minimum} 260 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l26 lab=rstb}
C {lab_pin.sym} 220 630 0 1 {name=l27 lab=b}
C {lab_pin.sym} 220 600 0 1 {name=l28 lab=vdd}
T {M8: evaluate pair, done rises through it} 510 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 600 0 0 {name=M8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 570 0 1 {name=l29 lab=b}
C {lab_pin.sym} 430 600 0 0 {name=l30 lab=a}
C {lab_pin.sym} 470 630 0 1 {name=l31 lab=n3}
C {lab_pin.sym} 470 600 0 1 {name=l32 lab=vss}
T {M9: evaluate pair clock, as M8} -240 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 800 0 0 {name=M9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 770 0 1 {name=l33 lab=n3}
C {lab_pin.sym} -320 800 0 0 {name=l34 lab=clk}
C {lab_pin.sym} -280 830 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -280 800 0 1 {name=l36 lab=vss}
T {M10: o rises at the match edge, one inverter of load} 10 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 800 0 0 {name=M10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 770 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -70 800 0 0 {name=l38 lab=b}
C {lab_pin.sym} -30 830 0 1 {name=l39 lab=o}
C {lab_pin.sym} -30 800 0 1 {name=l40 lab=vdd}
T {M11: o pull-down pair, o stays low through a no-match edge} 260 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l41 lab=o}
C {lab_pin.sym} 180 800 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 220 830 0 1 {name=l43 lab=n4}
C {lab_pin.sym} 220 800 0 1 {name=l44 lab=vss}
T {M12: o pull-down pair, as M11} 510 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 800 0 0 {name=M12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 770 0 1 {name=l45 lab=n4}
C {lab_pin.sym} 430 800 0 0 {name=l46 lab=b}
C {lab_pin.sym} 470 830 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 470 800 0 1 {name=l48 lab=vss}
T {M13: reset ends the done pulse, 1 um for a short fall} -240 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1000 0 0 {name=M13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 970 0 1 {name=l49 lab=o}
C {lab_pin.sym} -320 1000 0 0 {name=l50 lab=rst}
C {lab_pin.sym} -280 1030 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -280 1000 0 1 {name=l52 lab=vss}
T {M14: buffer, o is dynamic while the clock is low} 10 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 1000 0 0 {name=M14 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 970 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -70 1000 0 0 {name=l54 lab=o}
C {lab_pin.sym} -30 1030 0 1 {name=l55 lab=qb}
C {lab_pin.sym} -30 1000 0 1 {name=l56 lab=vdd}
T {M15: buffer pull-down, half the p width} 260 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l57 lab=qb}
C {lab_pin.sym} 180 1000 0 0 {name=l58 lab=o}
C {lab_pin.sym} 220 1030 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 220 1000 0 1 {name=l60 lab=vss}
T {M16: q drives the flop input of a toggling bit and two pass-gate muxes} 510 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1000 0 0 {name=M16 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 970 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 430 1000 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 470 1030 0 1 {name=l63 lab=q}
C {lab_pin.sym} 470 1000 0 1 {name=l64 lab=vdd}
T {M17: q pull-down, half the p width} -240 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1200 0 0 {name=M17 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1170 0 1 {name=l65 lab=q}
C {lab_pin.sym} -320 1200 0 0 {name=l66 lab=qb}
C {lab_pin.sym} -280 1230 0 1 {name=l67 lab=vss}
C {lab_pin.sym} -280 1200 0 1 {name=l68 lab=vss}
