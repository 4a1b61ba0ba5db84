v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tansy_comp.sch   Two-stage comparator with PMOS input pair
============================================================} -300 -320 0 0 0.3 0.3 {}
C {iopin.sym} -260 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -260 -140 0 0 {name=p3 lab=inp}
C {ipin.sym} -260 -110 0 0 {name=p4 lab=inn}
C {ipin.sym} -260 -80 0 0 {name=p5 lab=vbp}
C {ipin.sym} -260 -50 0 0 {name=p6 lab=en}
C {opin.sym} -260 -20 0 0 {name=p7 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mtail l=2u w=0.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {about 0.4 uA, for the extracted output load} 70 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=Minp l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l5 sig_type=std_logic lab=first_d}
C {lab_pin.sym} -20 170 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 140 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 170 0 1 {name=l8 sig_type=std_logic lab=tail}
T {well on the source for input range} 70 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=Minn l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=first}
C {lab_pin.sym} -20 340 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 310 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 340 0 1 {name=l12 sig_type=std_logic lab=tail}
T {well on the source for input range} 70 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=Mload_d l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l13 sig_type=std_logic lab=first_d}
C {lab_pin.sym} -20 510 0 0 {name=l14 sig_type=std_logic lab=first_d}
C {lab_pin.sym} 20 540 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 510 0 1 {name=l16 sig_type=std_logic lab=vss}
T {mirror load} 70 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=Mload l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l17 sig_type=std_logic lab=first}
C {lab_pin.sym} -20 680 0 0 {name=l18 sig_type=std_logic lab=first_d}
C {lab_pin.sym} 20 710 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 680 0 1 {name=l20 sig_type=std_logic lab=vss}
T {mirror load} 70 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=Msecond_p l=2u w=0.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 880 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 850 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 820 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 850 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {about 0.4 uA, for the extracted output load} 70 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=Msecond l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1020 0 0 {name=l26 sig_type=std_logic lab=first}
C {lab_pin.sym} 20 1050 0 1 {name=l27 sig_type=std_logic lab=second_s}
C {lab_pin.sym} 20 1020 0 1 {name=l28 sig_type=std_logic lab=vss}
T {common source} 70 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1190 0 0 {name=Msecond_en l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1160 0 1 {name=l29 sig_type=std_logic lab=second_s}
C {lab_pin.sym} -20 1190 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1220 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1190 0 1 {name=l32 sig_type=std_logic lab=vss}
T {stack, cuts leakage at EN low} 70 1220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=Midle l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 0 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {output high when disabled} 490 30 0 0 0.18 0.18 {}
