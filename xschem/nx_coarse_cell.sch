v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -300 0 0 {name=p1 lab=forward_in}
C {ipin.sym} -1000 -240 0 0 {name=p2 lab=select}
C {ipin.sym} -1000 -180 0 0 {name=p3 lab=return_in}
C {opin.sym} 900 -120 0 0 {name=p4 lab=forward_out}
C {opin.sym} 900 -60 0 0 {name=p5 lab=return_out}
C {iopin.sym} -1000 0 0 1 {name=p6 lab=vdd}
C {iopin.sym} -1000 60 0 1 {name=p7 lab=vss}
T {strong p: deselect rises at once when the cell starts to turn} -760 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -250 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -280 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -720 -250 0 0 {name=l2 lab=select}
C {lab_pin.sym} -680 -220 0 1 {name=l3 lab=deselect}
C {lab_pin.sym} -680 -250 0 1 {name=l4 lab=vdd}
T {weak long n: deselect falls late, after the return input has settled} -760 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 100 0 0 {name=M2 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 70 0 1 {name=l5 lab=deselect}
C {lab_pin.sym} -720 100 0 0 {name=l6 lab=select}
C {lab_pin.sym} -680 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -680 100 0 1 {name=l8 lab=vss}
T {forward nand, widths set the 110 ps step} -410 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -250 0 0 {name=M3 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -280 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -370 -250 0 0 {name=l10 lab=forward_in}
C {lab_pin.sym} -330 -220 0 1 {name=l11 lab=forward_out}
C {lab_pin.sym} -330 -250 0 1 {name=l12 lab=vdd}
T {same as M3, equal load on both edges} -280 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -250 0 0 {name=M4 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 -280 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -240 -250 0 0 {name=l14 lab=select}
C {lab_pin.sym} -200 -220 0 1 {name=l15 lab=forward_out}
C {lab_pin.sym} -200 -250 0 1 {name=l16 lab=vdd}
T {moving input on top of the stack} -410 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 50 0 0 {name=M5 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -330 20 0 1 {name=l17 lab=forward_out}
C {lab_pin.sym} -370 50 0 0 {name=l18 lab=forward_in}
C {lab_pin.sym} -330 80 0 1 {name=l19 lab=forward_mid}
C {lab_pin.sym} -330 50 0 1 {name=l20 lab=vss}
T {static select at the bottom} -410 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 160 0 0 {name=M6 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -330 130 0 1 {name=l21 lab=forward_mid}
C {lab_pin.sym} -370 160 0 0 {name=l22 lab=select}
C {lab_pin.sym} -330 190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -330 160 0 1 {name=l24 lab=vss}
T {turn nand, same sizes as the forward nand} -10 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 -250 0 0 {name=M7 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 70 -280 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 30 -250 0 0 {name=l26 lab=forward_in}
C {lab_pin.sym} 70 -220 0 1 {name=l27 lab=turn}
C {lab_pin.sym} 70 -250 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -250 0 0 {name=M8 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -280 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 160 -250 0 0 {name=l30 lab=deselect}
C {lab_pin.sym} 200 -220 0 1 {name=l31 lab=turn}
C {lab_pin.sym} 200 -250 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 50 0 0 {name=M9 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 20 0 1 {name=l33 lab=turn}
C {lab_pin.sym} 30 50 0 0 {name=l34 lab=forward_in}
C {lab_pin.sym} 70 80 0 1 {name=l35 lab=turn_mid}
C {lab_pin.sym} 70 50 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 160 0 0 {name=M10 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 130 0 1 {name=l37 lab=turn_mid}
C {lab_pin.sym} 30 160 0 0 {name=l38 lab=deselect}
C {lab_pin.sym} 70 190 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 70 160 0 1 {name=l40 lab=vss}
T {return nand, same sizes as the forward nand} 390 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -250 0 0 {name=M11 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -280 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 430 -250 0 0 {name=l42 lab=return_in}
C {lab_pin.sym} 470 -220 0 1 {name=l43 lab=return_out}
C {lab_pin.sym} 470 -250 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -250 0 0 {name=M12 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -280 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 560 -250 0 0 {name=l46 lab=turn}
C {lab_pin.sym} 600 -220 0 1 {name=l47 lab=return_out}
C {lab_pin.sym} 600 -250 0 1 {name=l48 lab=vdd}
T {return input on top, it carries the edge in a passing cell} 390 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 50 0 0 {name=M13 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 20 0 1 {name=l49 lab=return_out}
C {lab_pin.sym} 430 50 0 0 {name=l50 lab=return_in}
C {lab_pin.sym} 470 80 0 1 {name=l51 lab=return_mid}
C {lab_pin.sym} 470 50 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 160 0 0 {name=M14 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 130 0 1 {name=l53 lab=return_mid}
C {lab_pin.sym} 430 160 0 0 {name=l54 lab=turn}
C {lab_pin.sym} 470 190 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 470 160 0 1 {name=l56 lab=vss}
