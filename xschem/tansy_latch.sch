v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tansy_latch.sch   SR latch, input delay, phase generation and CLK buffer
============================================================} -300 -320 0 0 0.3 0.3 {}
C {iopin.sym} -260 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -260 -140 0 0 {name=p3 lab=en}
C {ipin.sym} -260 -125 0 0 {name=p11 lab=vbp}
C {ipin.sym} -260 -110 0 0 {name=p4 lab=set_n}
C {ipin.sym} -260 -80 0 0 {name=p5 lab=reset_n}
C {opin.sym} -260 -50 0 0 {name=p6 lab=clk}
C {opin.sym} -260 -20 0 0 {name=p7 lab=phi1_n}
C {opin.sym} -260 10 0 0 {name=p8 lab=phi2_n}
C {opin.sym} -260 40 0 0 {name=p9 lab=rst1}
C {opin.sym} -260 70 0 0 {name=p10 lab=rst2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mq_pa l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=set_db}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum, leakage} 70 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=Mq_pb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l5 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 170 0 0 {name=l6 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 20 140 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 170 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {minimum, leakage} 70 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=Mq_na l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l9 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 340 0 0 {name=l10 sig_type=std_logic lab=set_db}
C {lab_pin.sym} 20 370 0 1 {name=l11 sig_type=std_logic lab=q_x}
C {lab_pin.sym} 20 340 0 1 {name=l12 sig_type=std_logic lab=vss}
T {stack} 70 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=Mq_nb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l13 sig_type=std_logic lab=q_x}
C {lab_pin.sym} -20 510 0 0 {name=l14 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 20 540 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 510 0 1 {name=l16 sig_type=std_logic lab=vss}
T {stack} 70 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=Mqn_pa l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l17 sig_type=std_logic lab=q_n}
C {lab_pin.sym} -20 680 0 0 {name=l18 sig_type=std_logic lab=reset_db}
C {lab_pin.sym} 20 650 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 680 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {minimum, leakage} 70 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=Mqn_pb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 880 0 1 {name=l21 sig_type=std_logic lab=q_n}
C {lab_pin.sym} -20 850 0 0 {name=l22 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 820 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 850 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {minimum, leakage} 70 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=Mqn_pc l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l25 sig_type=std_logic lab=q_n}
C {lab_pin.sym} -20 1020 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 990 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1020 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {forces q low at EN low} 70 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1190 0 0 {name=Mqn_na l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1160 0 1 {name=l29 sig_type=std_logic lab=q_n}
C {lab_pin.sym} -20 1190 0 0 {name=l30 sig_type=std_logic lab=reset_db}
C {lab_pin.sym} 20 1220 0 1 {name=l31 sig_type=std_logic lab=qn_x}
C {lab_pin.sym} 20 1190 0 1 {name=l32 sig_type=std_logic lab=vss}
T {stack of three} 70 1220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Mqn_nb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l33 sig_type=std_logic lab=qn_x}
C {lab_pin.sym} 400 0 0 0 {name=l34 sig_type=std_logic lab=q}
C {lab_pin.sym} 440 30 0 1 {name=l35 sig_type=std_logic lab=qn_y}
C {lab_pin.sym} 440 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {stack of three} 490 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=Mqn_nc l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l37 sig_type=std_logic lab=qn_y}
C {lab_pin.sym} 400 170 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 200 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 170 0 1 {name=l40 sig_type=std_logic lab=vss}
T {stack of three} 490 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 340 0 0 {name=Minv1_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l41 sig_type=std_logic lab=qb}
C {lab_pin.sym} 400 340 0 0 {name=l42 sig_type=std_logic lab=q}
C {lab_pin.sym} 440 310 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 340 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {minimum, leakage} 490 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 510 0 0 {name=Minv1_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 480 0 1 {name=l45 sig_type=std_logic lab=qb}
C {lab_pin.sym} 400 510 0 0 {name=l46 sig_type=std_logic lab=q}
C {lab_pin.sym} 440 540 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 510 0 1 {name=l48 sig_type=std_logic lab=vss}
T {minimum, leakage} 490 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 680 0 0 {name=Minv2_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 710 0 1 {name=l49 sig_type=std_logic lab=qd}
C {lab_pin.sym} 400 680 0 0 {name=l50 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 650 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 680 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {minimum, leakage} 490 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 850 0 0 {name=Minv2_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 820 0 1 {name=l53 sig_type=std_logic lab=qd}
C {lab_pin.sym} 400 850 0 0 {name=l54 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 880 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 850 0 1 {name=l56 sig_type=std_logic lab=vss}
T {minimum, leakage} 490 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1020 0 0 {name=Minv3_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1050 0 1 {name=l57 sig_type=std_logic lab=qdb}
C {lab_pin.sym} 400 1020 0 0 {name=l58 sig_type=std_logic lab=qd}
C {lab_pin.sym} 440 990 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1020 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {minimum, leakage} 490 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1190 0 0 {name=Minv3_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1160 0 1 {name=l61 sig_type=std_logic lab=qdb}
C {lab_pin.sym} 400 1190 0 0 {name=l62 sig_type=std_logic lab=qd}
C {lab_pin.sym} 440 1220 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1190 0 1 {name=l64 sig_type=std_logic lab=vss}
T {minimum, leakage} 490 1220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=Mp1_pa l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l65 sig_type=std_logic lab=p1}
C {lab_pin.sym} 820 0 0 0 {name=l66 sig_type=std_logic lab=q}
C {lab_pin.sym} 860 -30 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {nand(q, qd), make before break} 910 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 170 0 0 {name=Mp1_pb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 200 0 1 {name=l69 sig_type=std_logic lab=p1}
C {lab_pin.sym} 820 170 0 0 {name=l70 sig_type=std_logic lab=qd}
C {lab_pin.sym} 860 140 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 170 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {minimum, leakage} 910 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 340 0 0 {name=Mp1_na l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 310 0 1 {name=l73 sig_type=std_logic lab=p1}
C {lab_pin.sym} 820 340 0 0 {name=l74 sig_type=std_logic lab=q}
C {lab_pin.sym} 860 370 0 1 {name=l75 sig_type=std_logic lab=p1_x}
C {lab_pin.sym} 860 340 0 1 {name=l76 sig_type=std_logic lab=vss}
T {stack} 910 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 510 0 0 {name=Mp1_nb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 480 0 1 {name=l77 sig_type=std_logic lab=p1_x}
C {lab_pin.sym} 820 510 0 0 {name=l78 sig_type=std_logic lab=qd}
C {lab_pin.sym} 860 540 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 510 0 1 {name=l80 sig_type=std_logic lab=vss}
T {stack} 910 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 680 0 0 {name=Mphi1_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 710 0 1 {name=l81 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 820 680 0 0 {name=l82 sig_type=std_logic lab=p1}
C {lab_pin.sym} 860 650 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 680 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {minimum, leakage} 910 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 850 0 0 {name=Mphi1_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 820 0 1 {name=l85 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 820 850 0 0 {name=l86 sig_type=std_logic lab=p1}
C {lab_pin.sym} 860 880 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 850 0 1 {name=l88 sig_type=std_logic lab=vss}
T {minimum, leakage} 910 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1020 0 0 {name=Mp2_pa l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1050 0 1 {name=l89 sig_type=std_logic lab=p2}
C {lab_pin.sym} 820 1020 0 0 {name=l90 sig_type=std_logic lab=qb}
C {lab_pin.sym} 860 990 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1020 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {nand(qb, qdb), make before break} 910 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1190 0 0 {name=Mp2_pb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1220 0 1 {name=l93 sig_type=std_logic lab=p2}
C {lab_pin.sym} 820 1190 0 0 {name=l94 sig_type=std_logic lab=qdb}
C {lab_pin.sym} 860 1160 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1190 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {minimum, leakage} 910 1220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=Mp2_na l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l97 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1240 0 0 0 {name=l98 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 30 0 1 {name=l99 sig_type=std_logic lab=p2_x}
C {lab_pin.sym} 1280 0 0 1 {name=l100 sig_type=std_logic lab=vss}
T {stack} 1330 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 170 0 0 {name=Mp2_nb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 140 0 1 {name=l101 sig_type=std_logic lab=p2_x}
C {lab_pin.sym} 1240 170 0 0 {name=l102 sig_type=std_logic lab=qdb}
C {lab_pin.sym} 1280 200 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 170 0 1 {name=l104 sig_type=std_logic lab=vss}
T {stack} 1330 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 340 0 0 {name=Mphi2_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=l105 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 1240 340 0 0 {name=l106 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1280 310 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 340 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {minimum, leakage} 1330 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 510 0 0 {name=Mphi2_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 480 0 1 {name=l109 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 1240 510 0 0 {name=l110 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1280 540 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 510 0 1 {name=l112 sig_type=std_logic lab=vss}
T {minimum, leakage} 1330 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 680 0 0 {name=Mr1_pa l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 710 0 1 {name=l113 sig_type=std_logic lab=rst1}
C {lab_pin.sym} 1240 680 0 0 {name=l114 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1280 650 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 680 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {nand(p1, en), reset when steered away} 1330 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 850 0 0 {name=Mr1_pb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 880 0 1 {name=l117 sig_type=std_logic lab=rst1}
C {lab_pin.sym} 1240 850 0 0 {name=l118 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 820 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 850 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {reset held at EN low} 1330 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1020 0 0 {name=Mr1_na l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 990 0 1 {name=l121 sig_type=std_logic lab=rst1}
C {lab_pin.sym} 1240 1020 0 0 {name=l122 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1280 1050 0 1 {name=l123 sig_type=std_logic lab=r1_x}
C {lab_pin.sym} 1280 1020 0 1 {name=l124 sig_type=std_logic lab=vss}
T {stack} 1330 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1190 0 0 {name=Mr1_nb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1160 0 1 {name=l125 sig_type=std_logic lab=r1_x}
C {lab_pin.sym} 1240 1190 0 0 {name=l126 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 1220 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1190 0 1 {name=l128 sig_type=std_logic lab=vss}
T {stack} 1330 1220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=Mr2_pa l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l129 sig_type=std_logic lab=rst2}
C {lab_pin.sym} 1660 0 0 0 {name=l130 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1700 -30 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {nand(p2, en), reset when steered away} 1750 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 170 0 0 {name=Mr2_pb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 200 0 1 {name=l133 sig_type=std_logic lab=rst2}
C {lab_pin.sym} 1660 170 0 0 {name=l134 sig_type=std_logic lab=en}
C {lab_pin.sym} 1700 140 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 170 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {reset held at EN low} 1750 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 340 0 0 {name=Mr2_na l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 310 0 1 {name=l137 sig_type=std_logic lab=rst2}
C {lab_pin.sym} 1660 340 0 0 {name=l138 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1700 370 0 1 {name=l139 sig_type=std_logic lab=r2_x}
C {lab_pin.sym} 1700 340 0 1 {name=l140 sig_type=std_logic lab=vss}
T {stack} 1750 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 510 0 0 {name=Mr2_nb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 480 0 1 {name=l141 sig_type=std_logic lab=r2_x}
C {lab_pin.sym} 1660 510 0 0 {name=l142 sig_type=std_logic lab=en}
C {lab_pin.sym} 1700 540 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 510 0 1 {name=l144 sig_type=std_logic lab=vss}
T {stack} 1750 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 680 0 0 {name=Mbuf1_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 710 0 1 {name=l145 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1660 680 0 0 {name=l146 sig_type=std_logic lab=q}
C {lab_pin.sym} 1700 650 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 680 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {CLK buffer first stage} 1750 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 850 0 0 {name=Mbuf1_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 820 0 1 {name=l149 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1660 850 0 0 {name=l150 sig_type=std_logic lab=q}
C {lab_pin.sym} 1700 880 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 850 0 1 {name=l152 sig_type=std_logic lab=vss}
T {CLK buffer first stage} 1750 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1020 0 0 {name=Mbuf2_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1050 0 1 {name=l153 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1660 1020 0 0 {name=l154 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1700 990 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1020 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {drives 20 fF plus a buffer in 1 ns} 1750 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1190 0 0 {name=Mbuf2_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1160 0 1 {name=l157 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1660 1190 0 0 {name=l158 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1700 1220 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1190 0 1 {name=l160 sig_type=std_logic lab=vss}
T {drives 20 fF plus a buffer in 1 ns} 1750 1220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mset_src l=4u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l162 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 30 0 1 {name=l163 sig_type=std_logic lab=set_s}
C {lab_pin.sym} 2120 0 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {about 0.75 uA from VBP, slews the delay node and its wiring} 2170 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 170 0 0 {name=Mset_pu l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 140 0 1 {name=l165 sig_type=std_logic lab=set_s}
C {lab_pin.sym} 2080 170 0 0 {name=l166 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 2120 200 0 1 {name=l167 sig_type=std_logic lab=set_slow}
C {lab_pin.sym} 2120 170 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 340 0 0 {name=Mset_pd l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 310 0 1 {name=l169 sig_type=std_logic lab=set_slow}
C {lab_pin.sym} 2080 340 0 0 {name=l170 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 2120 370 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 340 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 510 0 0 {name=Cset model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 480 0 1 {name=l173 sig_type=std_logic lab=set_slow}
C {lab_pin.sym} 2100 540 0 1 {name=l174 sig_type=std_logic lab=vss}
T {about 6 fF, 15 ns that does not follow the ramp slope} 2170 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 680 0 0 {name=Mset_inv_p l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 650 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 680 0 0 {name=l176 sig_type=std_logic lab=set_slow}
C {lab_pin.sym} 2120 710 0 1 {name=l177 sig_type=std_logic lab=set_dn}
C {lab_pin.sym} 2120 680 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {long, limits the crowbar on the slow edge} 2170 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 850 0 0 {name=Mset_inv_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 820 0 1 {name=l179 sig_type=std_logic lab=set_dn}
C {lab_pin.sym} 2080 850 0 0 {name=l180 sig_type=std_logic lab=set_slow}
C {lab_pin.sym} 2120 880 0 1 {name=l181 sig_type=std_logic lab=set_inv_x}
C {lab_pin.sym} 2120 850 0 1 {name=l182 sig_type=std_logic lab=vss}
T {stack} 2170 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=Mreset_src l=4u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 0 0 0 {name=l184 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2540 30 0 1 {name=l185 sig_type=std_logic lab=reset_s}
C {lab_pin.sym} 2540 0 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {about 0.75 uA from VBP, slews the delay node and its wiring} 2590 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 170 0 0 {name=Mreset_pu l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 140 0 1 {name=l187 sig_type=std_logic lab=reset_s}
C {lab_pin.sym} 2500 170 0 0 {name=l188 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2540 200 0 1 {name=l189 sig_type=std_logic lab=reset_slow}
C {lab_pin.sym} 2540 170 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 340 0 0 {name=Mreset_pd l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 310 0 1 {name=l191 sig_type=std_logic lab=reset_slow}
C {lab_pin.sym} 2500 340 0 0 {name=l192 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2540 370 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 340 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 510 0 0 {name=Creset model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 2520 480 0 1 {name=l195 sig_type=std_logic lab=reset_slow}
C {lab_pin.sym} 2520 540 0 1 {name=l196 sig_type=std_logic lab=vss}
T {about 6 fF, 15 ns that does not follow the ramp slope} 2590 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 680 0 0 {name=Mreset_inv_p l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 650 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 680 0 0 {name=l198 sig_type=std_logic lab=reset_slow}
C {lab_pin.sym} 2540 710 0 1 {name=l199 sig_type=std_logic lab=reset_dn}
C {lab_pin.sym} 2540 680 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {long, limits the crowbar on the slow edge} 2590 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 850 0 0 {name=Mreset_inv_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 820 0 1 {name=l201 sig_type=std_logic lab=reset_dn}
C {lab_pin.sym} 2500 850 0 0 {name=l202 sig_type=std_logic lab=reset_slow}
C {lab_pin.sym} 2540 880 0 1 {name=l203 sig_type=std_logic lab=reset_inv_x}
C {lab_pin.sym} 2540 850 0 1 {name=l204 sig_type=std_logic lab=vss}
T {stack} 2590 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1020 0 0 {name=Mset_inv_m l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 990 0 1 {name=l205 sig_type=std_logic lab=set_inv_x}
C {lab_pin.sym} 2080 1020 0 0 {name=l206 sig_type=std_logic lab=set_slow}
C {lab_pin.sym} 2120 1050 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1020 0 1 {name=l208 sig_type=std_logic lab=vss}
T {stack, leakage at EN low} 2170 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1020 0 0 {name=Mreset_inv_m l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 990 0 1 {name=l213 sig_type=std_logic lab=reset_inv_x}
C {lab_pin.sym} 2500 1020 0 0 {name=l214 sig_type=std_logic lab=reset_slow}
C {lab_pin.sym} 2540 1050 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 1020 0 1 {name=l216 sig_type=std_logic lab=vss}
T {stack, leakage at EN low} 2590 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 0 0 0 {name=Mset_buf1_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 30 0 1 {name=l300 sig_type=std_logic lab=set_bi}
C {lab_pin.sym} 2920 0 0 0 {name=l301 sig_type=std_logic lab=set_dn}
C {lab_pin.sym} 2960 -30 0 1 {name=l302 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2960 0 0 1 {name=l303 sig_type=std_logic lab=vdd}
T {sharp edge into the latch, a slow one stalled ngspice} 3010 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 170 0 0 {name=Mset_buf1_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 140 0 1 {name=l304 sig_type=std_logic lab=set_bi}
C {lab_pin.sym} 2920 170 0 0 {name=l305 sig_type=std_logic lab=set_dn}
C {lab_pin.sym} 2960 200 0 1 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 170 0 1 {name=l307 sig_type=std_logic lab=vss}
T {minimum} 3010 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 340 0 0 {name=Mset_buf2_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 370 0 1 {name=l308 sig_type=std_logic lab=set_db}
C {lab_pin.sym} 2920 340 0 0 {name=l309 sig_type=std_logic lab=set_bi}
C {lab_pin.sym} 2960 310 0 1 {name=l310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2960 340 0 1 {name=l311 sig_type=std_logic lab=vdd}
T {minimum} 3010 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 510 0 0 {name=Mset_buf2_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 480 0 1 {name=l312 sig_type=std_logic lab=set_db}
C {lab_pin.sym} 2920 510 0 0 {name=l313 sig_type=std_logic lab=set_bi}
C {lab_pin.sym} 2960 540 0 1 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 510 0 1 {name=l315 sig_type=std_logic lab=vss}
T {minimum} 3010 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 680 0 0 {name=Mreset_buf1_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 710 0 1 {name=l316 sig_type=std_logic lab=reset_bi}
C {lab_pin.sym} 2920 680 0 0 {name=l317 sig_type=std_logic lab=reset_dn}
C {lab_pin.sym} 2960 650 0 1 {name=l318 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2960 680 0 1 {name=l319 sig_type=std_logic lab=vdd}
T {minimum} 3010 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 850 0 0 {name=Mreset_buf1_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 820 0 1 {name=l320 sig_type=std_logic lab=reset_bi}
C {lab_pin.sym} 2920 850 0 0 {name=l321 sig_type=std_logic lab=reset_dn}
C {lab_pin.sym} 2960 880 0 1 {name=l322 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 850 0 1 {name=l323 sig_type=std_logic lab=vss}
T {minimum} 3010 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1020 0 0 {name=Mreset_buf2_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1050 0 1 {name=l324 sig_type=std_logic lab=reset_db}
C {lab_pin.sym} 2920 1020 0 0 {name=l325 sig_type=std_logic lab=reset_bi}
C {lab_pin.sym} 2960 990 0 1 {name=l326 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2960 1020 0 1 {name=l327 sig_type=std_logic lab=vdd}
T {minimum} 3010 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1190 0 0 {name=Mreset_buf2_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1160 0 1 {name=l328 sig_type=std_logic lab=reset_db}
C {lab_pin.sym} 2920 1190 0 0 {name=l329 sig_type=std_logic lab=reset_bi}
C {lab_pin.sym} 2960 1220 0 1 {name=l330 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 1190 0 1 {name=l331 sig_type=std_logic lab=vss}
T {minimum} 3010 1220 0 0 0.18 0.18 {}
