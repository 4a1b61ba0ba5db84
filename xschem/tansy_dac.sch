v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tansy_dac.sch   Bias, trim DAC, steering and start-up boost
============================================================} -300 -320 0 0 0.3 0.3 {}
C {iopin.sym} -260 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -260 -140 0 0 {name=p3 lab=ibias}
C {ipin.sym} -260 -110 0 0 {name=p4 lab=en}
C {ipin.sym} -260 -80 0 0 {name=p5 lab=trim4}
C {ipin.sym} -260 -50 0 0 {name=p6 lab=trim3}
C {ipin.sym} -260 -20 0 0 {name=p7 lab=trim2}
C {ipin.sym} -260 10 0 0 {name=p8 lab=trim1}
C {ipin.sym} -260 40 0 0 {name=p9 lab=trim0}
C {ipin.sym} -260 70 0 0 {name=p10 lab=phi1_n}
C {ipin.sym} -260 100 0 0 {name=p11 lab=phi2_n}
C {opin.sym} -260 130 0 0 {name=p12 lab=vref}
C {opin.sym} -260 160 0 0 {name=p13 lab=vbp}
C {opin.sym} -260 190 0 0 {name=p14 lab=ramp1}
C {opin.sym} -260 220 0 0 {name=p15 lab=ramp2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Men_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=en_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum, leakage} 70 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=Men_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l5 sig_type=std_logic lab=en_n}
C {lab_pin.sym} -20 170 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 200 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum, leakage} 70 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=Mtrim4_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=trim4_n}
C {lab_pin.sym} -20 340 0 0 {name=l10 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 20 310 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {minimum, leakage} 70 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=Mtrim4_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l13 sig_type=std_logic lab=trim4_n}
C {lab_pin.sym} -20 510 0 0 {name=l14 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 20 540 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 510 0 1 {name=l16 sig_type=std_logic lab=vss}
T {minimum, leakage} 70 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=Mtrim3_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l17 sig_type=std_logic lab=trim3_n}
C {lab_pin.sym} -20 680 0 0 {name=l18 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 20 650 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 680 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {minimum, leakage} 70 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=Mtrim3_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l21 sig_type=std_logic lab=trim3_n}
C {lab_pin.sym} -20 850 0 0 {name=l22 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 20 880 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 850 0 1 {name=l24 sig_type=std_logic lab=vss}
T {minimum, leakage} 70 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=Mtrim2_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l25 sig_type=std_logic lab=trim2_n}
C {lab_pin.sym} -20 1020 0 0 {name=l26 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 20 990 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1020 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {minimum, leakage} 70 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1190 0 0 {name=Mtrim2_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1160 0 1 {name=l29 sig_type=std_logic lab=trim2_n}
C {lab_pin.sym} -20 1190 0 0 {name=l30 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 20 1220 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1190 0 1 {name=l32 sig_type=std_logic lab=vss}
T {minimum, leakage} 70 1220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=Mtrim1_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l33 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 400 0 0 0 {name=l34 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 440 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {minimum, leakage} 490 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=Mtrim1_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l37 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 400 170 0 0 {name=l38 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 440 200 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 170 0 1 {name=l40 sig_type=std_logic lab=vss}
T {minimum, leakage} 490 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 340 0 0 {name=Mtrim0_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l41 sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} 400 340 0 0 {name=l42 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 440 310 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 340 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {minimum, leakage} 490 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 510 0 0 {name=Mtrim0_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 480 0 1 {name=l45 sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} 400 510 0 0 {name=l46 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 440 540 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 510 0 1 {name=l48 sig_type=std_logic lab=vss}
T {minimum, leakage} 490 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 680 0 0 {name=Mdiode l=10u w=8.4u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 710 0 1 {name=l49 sig_type=std_logic lab=diode_d}
C {lab_pin.sym} 400 680 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 650 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 680 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {1 uA, L=10u tracks the L=20u units within 0.3%} 490 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 850 0 0 {name=Mdiode_c l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 880 0 1 {name=l53 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 400 850 0 0 {name=l54 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 440 820 0 1 {name=l55 sig_type=std_logic lab=diode_d}
C {lab_pin.sym} 440 850 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {low-voltage cascode, keeps Vds equal to the units} 490 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1020 0 0 {name=Mpin_a l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 990 0 1 {name=l57 sig_type=std_logic lab=pin_y}
C {lab_pin.sym} 400 1020 0 0 {name=l58 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 1050 0 1 {name=l59 sig_type=std_logic lab=pin_x}
C {lab_pin.sym} 440 1020 0 1 {name=l60 sig_type=std_logic lab=vss}
T {cuts IBIAS at EN low, stack of two} 490 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1190 0 0 {name=Mpin_b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1160 0 1 {name=l61 sig_type=std_logic lab=pin_x}
C {lab_pin.sym} 400 1190 0 0 {name=l62 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 1220 0 1 {name=l63 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 1190 0 1 {name=l64 sig_type=std_logic lab=vss}
T {stack, full supply across when off} 490 1220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=Mhold l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l65 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 0 0 0 {name=l66 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 -30 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {holds VBP at VDD when disabled} 910 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 170 0 0 {name=Mcas_bias l=10u w=0.9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 200 0 1 {name=l69 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 820 170 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 140 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 170 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {3/28 of the diode, 108 nA, off with VBP at VDD} 910 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 340 0 0 {name=Mcas_diode l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 310 0 1 {name=l73 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 820 340 0 0 {name=l74 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 860 370 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 340 0 1 {name=l76 sig_type=std_logic lab=vss}
T {VBPC near 0.32 V, cascodes on at start} 910 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 510 0 0 {name=Mcas_clamp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 480 0 1 {name=l77 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 820 510 0 0 {name=l78 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 860 540 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 510 0 1 {name=l80 sig_type=std_logic lab=vss}
T {VBPC at VSS when disabled} 910 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 680 0 0 {name=Mref l=10u w=8.4u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 710 0 1 {name=l81 sig_type=std_logic lab=ref_d}
C {lab_pin.sym} 820 680 0 0 {name=l82 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 650 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 680 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {1:1 copy into the resistor} 910 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 850 0 0 {name=Mref_c l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 880 0 1 {name=l85 sig_type=std_logic lab=vref}
C {lab_pin.sym} 820 850 0 0 {name=l86 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 860 820 0 1 {name=l87 sig_type=std_logic lab=ref_d}
C {lab_pin.sym} 860 850 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {cascode, same Vds as the DAC} 910 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1020 0 0 {name=Mbase l=10u w=6u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1050 0 1 {name=l89 sig_type=std_logic lab=sum}
C {lab_pin.sym} 820 1020 0 0 {name=l90 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 990 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1020 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {40 units, mismatch only scales the period} 910 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1190 0 0 {name=Mbit4 l=20u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1220 0 1 {name=l93 sig_type=std_logic lab=bit4_d}
C {lab_pin.sym} 820 1190 0 0 {name=l94 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 1160 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1190 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {16 units of 0.3/20 as fingers, one evaluation} 910 1220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1190 0 0 {name=Mbit3 l=20u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1220 0 1 {name=l157 sig_type=std_logic lab=bit3_d}
C {lab_pin.sym} 1660 1190 0 0 {name=l158 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1700 1160 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1190 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {8 units of 0.3/20 as fingers} 1750 1220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1190 0 0 {name=Mbit2 l=40u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1220 0 1 {name=l189 sig_type=std_logic lab=bit2_d}
C {lab_pin.sym} 2080 1190 0 0 {name=l190 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 1160 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1190 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {4 units of two 0.3/40, 0.5% sigma for the low steps} 2170 1220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1190 0 0 {name=Mbit1 l=40u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1220 0 1 {name=l221 sig_type=std_logic lab=bit1_d}
C {lab_pin.sym} 2500 1190 0 0 {name=l222 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2540 1160 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 1190 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {2 units of two 0.3/40} 2590 1220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 510 0 0 {name=Mbit0 l=40u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 540 0 1 {name=l237 sig_type=std_logic lab=bit0_d}
C {lab_pin.sym} 2920 510 0 0 {name=l238 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2960 480 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2960 510 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {unit of two 0.3/40, 18 nA} 3010 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 850 0 0 {name=Msel4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 880 0 1 {name=l245 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2920 850 0 0 {name=l246 sig_type=std_logic lab=trim4_n}
C {lab_pin.sym} 2960 820 0 1 {name=l247 sig_type=std_logic lab=bit4_d}
C {lab_pin.sym} 2960 850 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {bit switch, static} 3010 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1020 0 0 {name=Msel3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1050 0 1 {name=l249 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2920 1020 0 0 {name=l250 sig_type=std_logic lab=trim3_n}
C {lab_pin.sym} 2960 990 0 1 {name=l251 sig_type=std_logic lab=bit3_d}
C {lab_pin.sym} 2960 1020 0 1 {name=l252 sig_type=std_logic lab=vdd}
T {bit switch, static} 3010 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1190 0 0 {name=Msel2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1220 0 1 {name=l253 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2920 1190 0 0 {name=l254 sig_type=std_logic lab=trim2_n}
C {lab_pin.sym} 2960 1160 0 1 {name=l255 sig_type=std_logic lab=bit2_d}
C {lab_pin.sym} 2960 1190 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {bit switch, static} 3010 1220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 0 0 0 {name=Msel1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 30 0 1 {name=l257 sig_type=std_logic lab=sum}
C {lab_pin.sym} 3340 0 0 0 {name=l258 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 3380 -30 0 1 {name=l259 sig_type=std_logic lab=bit1_d}
C {lab_pin.sym} 3380 0 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {bit switch, static} 3430 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 170 0 0 {name=Msel0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 200 0 1 {name=l261 sig_type=std_logic lab=sum}
C {lab_pin.sym} 3340 170 0 0 {name=l262 sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} 3380 140 0 1 {name=l263 sig_type=std_logic lab=bit0_d}
C {lab_pin.sym} 3380 170 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {bit switch, static} 3430 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 340 0 0 {name=Msteer1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 370 0 1 {name=l265 sig_type=std_logic lab=steer1}
C {lab_pin.sym} 3340 340 0 0 {name=l266 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 3380 310 0 1 {name=l267 sig_type=std_logic lab=sum}
C {lab_pin.sym} 3380 340 0 1 {name=l268 sig_type=std_logic lab=vdd}
T {steering above the cascode, 10 mV at 1.3 uA} 3430 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 510 0 0 {name=Msteer2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 540 0 1 {name=l269 sig_type=std_logic lab=steer2}
C {lab_pin.sym} 3340 510 0 0 {name=l270 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 3380 480 0 1 {name=l271 sig_type=std_logic lab=sum}
C {lab_pin.sym} 3380 510 0 1 {name=l272 sig_type=std_logic lab=vdd}
T {steering above the cascode, 10 mV at 1.3 uA} 3430 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 680 0 0 {name=Mcas1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 710 0 1 {name=l273 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 3340 680 0 0 {name=l274 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3380 650 0 1 {name=l275 sig_type=std_logic lab=steer1}
C {lab_pin.sym} 3380 680 0 1 {name=l276 sig_type=std_logic lab=vdd}
T {ramp sees this drain directly} 3430 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 850 0 0 {name=Mcas2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 880 0 1 {name=l277 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 3340 850 0 0 {name=l278 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3380 820 0 1 {name=l279 sig_type=std_logic lab=steer2}
C {lab_pin.sym} 3380 850 0 1 {name=l280 sig_type=std_logic lab=vdd}
T {ramp sees this drain directly} 3430 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 170 0 0 {name=Mnand_pa l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 200 0 1 {name=l293 sig_type=std_logic lab=boost_n}
C {lab_pin.sym} 3760 170 0 0 {name=l294 sig_type=std_logic lab=det_n}
C {lab_pin.sym} 3800 140 0 1 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3800 170 0 1 {name=l296 sig_type=std_logic lab=vdd}
T {minimum, leakage} 3850 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 340 0 0 {name=Mnand_pb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 370 0 1 {name=l297 sig_type=std_logic lab=boost_n}
C {lab_pin.sym} 3760 340 0 0 {name=l298 sig_type=std_logic lab=en}
C {lab_pin.sym} 3800 310 0 1 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3800 340 0 1 {name=l300 sig_type=std_logic lab=vdd}
T {minimum, leakage} 3850 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 510 0 0 {name=Mnand_na l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 480 0 1 {name=l301 sig_type=std_logic lab=boost_n}
C {lab_pin.sym} 3760 510 0 0 {name=l302 sig_type=std_logic lab=det_n}
C {lab_pin.sym} 3800 540 0 1 {name=l303 sig_type=std_logic lab=nand_x}
C {lab_pin.sym} 3800 510 0 1 {name=l304 sig_type=std_logic lab=vss}
T {stack, off at EN low} 3850 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 680 0 0 {name=Mnand_nb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 650 0 1 {name=l305 sig_type=std_logic lab=nand_x}
C {lab_pin.sym} 3760 680 0 0 {name=l306 sig_type=std_logic lab=en}
C {lab_pin.sym} 3800 710 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 680 0 1 {name=l308 sig_type=std_logic lab=vss}
T {stack, off at EN low} 3850 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 850 0 0 {name=Mboost_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 880 0 1 {name=l309 sig_type=std_logic lab=boost}
C {lab_pin.sym} 3760 850 0 0 {name=l310 sig_type=std_logic lab=boost_n}
C {lab_pin.sym} 3800 820 0 1 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3800 850 0 1 {name=l312 sig_type=std_logic lab=vdd}
T {minimum, leakage} 3850 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 1020 0 0 {name=Mboost_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 990 0 1 {name=l313 sig_type=std_logic lab=boost}
C {lab_pin.sym} 3760 1020 0 0 {name=l314 sig_type=std_logic lab=boost_n}
C {lab_pin.sym} 3800 1050 0 1 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 1020 0 1 {name=l316 sig_type=std_logic lab=vss}
T {minimum, leakage} 3850 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=Mdump4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 30 0 1 {name=l400 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 0 0 0 {name=l401 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 4220 -30 0 1 {name=l402 sig_type=std_logic lab=bit4_d}
C {lab_pin.sym} 4220 0 0 1 {name=l403 sig_type=std_logic lab=vdd}
T {dumps the bit to VSS when off, so its units stay saturated} 4270 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 170 0 0 {name=Mdump3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 200 0 1 {name=l404 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 170 0 0 {name=l405 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 4220 140 0 1 {name=l406 sig_type=std_logic lab=bit3_d}
C {lab_pin.sym} 4220 170 0 1 {name=l407 sig_type=std_logic lab=vdd}
T {dump, static} 4270 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 340 0 0 {name=Mdump2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 370 0 1 {name=l408 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 340 0 0 {name=l409 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 4220 310 0 1 {name=l410 sig_type=std_logic lab=bit2_d}
C {lab_pin.sym} 4220 340 0 1 {name=l411 sig_type=std_logic lab=vdd}
T {dump, static} 4270 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 510 0 0 {name=Mdump1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 540 0 1 {name=l412 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 510 0 0 {name=l413 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 4220 480 0 1 {name=l414 sig_type=std_logic lab=bit1_d}
C {lab_pin.sym} 4220 510 0 1 {name=l415 sig_type=std_logic lab=vdd}
T {dump, static} 4270 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 680 0 0 {name=Mdump0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 710 0 1 {name=l416 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 680 0 0 {name=l417 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 4220 650 0 1 {name=l418 sig_type=std_logic lab=bit0_d}
C {lab_pin.sym} 4220 680 0 1 {name=l419 sig_type=std_logic lab=vdd}
T {dump, static} 4270 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 1360 0 0 {name=Mbpc_clamp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 1330 0 1 {name=l321 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3760 1360 0 0 {name=l322 sig_type=std_logic lab=boost}
C {lab_pin.sym} 3800 1390 0 1 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 1360 0 1 {name=l324 sig_type=std_logic lab=vss}
T {VBPC to VSS while boosting, cascodes stay on} 3850 1390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 1700 0 0 {name=Mvref_clear l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 1670 0 1 {name=l420 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3760 1700 0 0 {name=l421 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 3800 1730 0 1 {name=l422 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 1700 0 1 {name=l423 sig_type=std_logic lab=vss}
T {VREF to VSS while EN is low, so det arms again after a short drop} 3850 1730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 0 0 0 {name=Mpin_run l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 -30 0 1 {name=l601 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4680 0 0 0 {name=l602 sig_type=std_logic lab=boost_n}
C {lab_pin.sym} 4720 30 0 1 {name=l603 sig_type=std_logic lab=pin_y}
C {lab_pin.sym} 4720 0 0 1 {name=l604 sig_type=std_logic lab=vss}
T {IBIAS to VBP once the boost ends} 4770 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 170 0 0 {name=Mpin_start l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 140 0 1 {name=l605 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 4680 170 0 0 {name=l606 sig_type=std_logic lab=boost}
C {lab_pin.sym} 4720 200 0 1 {name=l607 sig_type=std_logic lab=pin_y}
C {lab_pin.sym} 4720 170 0 1 {name=l608 sig_type=std_logic lab=vss}
T {IBIAS to the start diode while boosting} 4770 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 340 0 0 {name=Mstart l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 370 0 1 {name=l609 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 4680 340 0 0 {name=l610 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 4720 310 0 1 {name=l611 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4720 340 0 1 {name=l612 sig_type=std_logic lab=vdd}
T {start diode, input diode's density, small gate} 4770 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 510 0 0 {name=Mstart_hold l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 540 0 1 {name=l613 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 4680 510 0 0 {name=l614 sig_type=std_logic lab=boost}
C {lab_pin.sym} 4720 480 0 1 {name=l615 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4720 510 0 1 {name=l616 sig_type=std_logic lab=vdd}
T {start diode off outside the boost} 4770 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 680 0 0 {name=Mcopy l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 710 0 1 {name=l617 sig_type=std_logic lab=copy}
C {lab_pin.sym} 4680 680 0 0 {name=l618 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 4720 650 0 1 {name=l619 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4720 680 0 1 {name=l620 sig_type=std_logic lab=vdd}
T {IBIAS/2, only while boosting} 4770 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 850 0 0 {name=Mcopy_diode l=1u w=1.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 820 0 1 {name=l621 sig_type=std_logic lab=copy}
C {lab_pin.sym} 4680 850 0 0 {name=l622 sig_type=std_logic lab=copy}
C {lab_pin.sym} 4720 880 0 1 {name=l623 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 850 0 1 {name=l624 sig_type=std_logic lab=vss}
T {three units of 0.5/1 for trip and boost} 4770 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 1020 0 0 {name=Mtrip l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 990 0 1 {name=l625 sig_type=std_logic lab=det}
C {lab_pin.sym} 4680 1020 0 0 {name=l626 sig_type=std_logic lab=copy}
C {lab_pin.sym} 4720 1050 0 1 {name=l627 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 1020 0 1 {name=l628 sig_type=std_logic lab=vss}
T {one unit against the copy diode's three} 4770 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 1190 0 0 {name=Mboost l=1u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 1160 0 1 {name=l629 sig_type=std_logic lab=boost_x}
C {lab_pin.sym} 4680 1190 0 0 {name=l630 sig_type=std_logic lab=copy}
C {lab_pin.sym} 4720 1220 0 1 {name=l631 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 1190 0 1 {name=l632 sig_type=std_logic lab=vss}
T {4 IBIAS, bounds the overshoot, zero without IBIAS} 4770 1220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 1360 0 0 {name=Mboost_on l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 1330 0 1 {name=l633 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4680 1360 0 0 {name=l634 sig_type=std_logic lab=boost}
C {lab_pin.sym} 4720 1390 0 1 {name=l635 sig_type=std_logic lab=boost_x}
C {lab_pin.sym} 4720 1360 0 1 {name=l636 sig_type=std_logic lab=vss}
T {boost switch} 4770 1390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 1530 0 0 {name=Msense l=10u w=4.2u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 1560 0 1 {name=l637 sig_type=std_logic lab=sense}
C {lab_pin.sym} 4680 1530 0 0 {name=l638 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4720 1500 0 1 {name=l639 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4720 1530 0 1 {name=l640 sig_type=std_logic lab=vdd}
T {half the mirror, units of the DAC} 4770 1560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 1700 0 0 {name=Msense_cas l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 1730 0 1 {name=l641 sig_type=std_logic lab=sense_out}
C {lab_pin.sym} 4680 1700 0 0 {name=l642 sig_type=std_logic lab=copy}
C {lab_pin.sym} 4720 1670 0 1 {name=l643 sig_type=std_logic lab=sense}
C {lab_pin.sym} 4720 1700 0 1 {name=l644 sig_type=std_logic lab=vdd}
T {holds the sense drain still, det swings alone} 4770 1730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 0 0 0 {name=Msense_on l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5140 -30 0 1 {name=l645 sig_type=std_logic lab=det}
C {lab_pin.sym} 5100 0 0 0 {name=l646 sig_type=std_logic lab=boost}
C {lab_pin.sym} 5140 30 0 1 {name=l647 sig_type=std_logic lab=sense_out}
C {lab_pin.sym} 5140 0 0 1 {name=l648 sig_type=std_logic lab=vss}
T {no trip unless the boost runs} 5190 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5120 170 0 0 {name=Msense_onp l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5140 200 0 1 {name=l649 sig_type=std_logic lab=det}
C {lab_pin.sym} 5100 170 0 0 {name=l650 sig_type=std_logic lab=boost_n}
C {lab_pin.sym} 5140 140 0 1 {name=l651 sig_type=std_logic lab=sense_out}
C {lab_pin.sym} 5140 170 0 1 {name=l652 sig_type=std_logic lab=vdd}
T {passes det high at 1.1 V} 5190 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 340 0 0 {name=Mclear l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5140 310 0 1 {name=l653 sig_type=std_logic lab=det}
C {lab_pin.sym} 5100 340 0 0 {name=l654 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 5140 370 0 1 {name=l655 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5140 340 0 1 {name=l656 sig_type=std_logic lab=vss}
T {arms the boost while EN is low} 5190 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 510 0 0 {name=Msense_clear l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5140 480 0 1 {name=l657 sig_type=std_logic lab=sense}
C {lab_pin.sym} 5100 510 0 0 {name=l658 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 5140 540 0 1 {name=l659 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5140 510 0 1 {name=l660 sig_type=std_logic lab=vss}
T {empties the sense drain, no charge onto det at EN} 5190 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5120 680 0 0 {name=Mdet_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5140 710 0 1 {name=l661 sig_type=std_logic lab=det_n}
C {lab_pin.sym} 5100 680 0 0 {name=l662 sig_type=std_logic lab=det}
C {lab_pin.sym} 5140 650 0 1 {name=l663 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5140 680 0 1 {name=l664 sig_type=std_logic lab=vdd}
T {minimum, leakage} 5190 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 850 0 0 {name=Mdet_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5140 820 0 1 {name=l665 sig_type=std_logic lab=det_n}
C {lab_pin.sym} 5100 850 0 0 {name=l666 sig_type=std_logic lab=det}
C {lab_pin.sym} 5140 880 0 1 {name=l667 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5140 850 0 1 {name=l668 sig_type=std_logic lab=vss}
T {pulls det_n and its capacitor down fast} 5190 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5120 1020 0 0 {name=Mkeep l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5140 1050 0 1 {name=l669 sig_type=std_logic lab=det}
C {lab_pin.sym} 5100 1020 0 0 {name=l670 sig_type=std_logic lab=det_n}
C {lab_pin.sym} 5140 990 0 1 {name=l671 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5140 1020 0 1 {name=l672 sig_type=std_logic lab=vdd}
T {holds the trip until EN falls} 5190 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5120 1190 0 0 {name=Mguard_tail l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5140 1220 0 1 {name=l673 sig_type=std_logic lab=guard_s}
C {lab_pin.sym} 5100 1190 0 0 {name=l674 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 5140 1160 0 1 {name=l675 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5140 1190 0 1 {name=l676 sig_type=std_logic lab=vdd}
T {one unit, 36 nA} 5190 1220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5120 1360 0 0 {name=Mguard_a l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5140 1390 0 1 {name=l677 sig_type=std_logic lab=guard_m}
C {lab_pin.sym} 5100 1360 0 0 {name=l678 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 5140 1330 0 1 {name=l679 sig_type=std_logic lab=guard_s}
C {lab_pin.sym} 5140 1360 0 1 {name=l680 sig_type=std_logic lab=guard_s}
T {wins in normal operation} 5190 1390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5120 1530 0 0 {name=Mguard_b l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5140 1560 0 1 {name=l681 sig_type=std_logic lab=guard}
C {lab_pin.sym} 5100 1530 0 0 {name=l682 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 5140 1500 0 1 {name=l683 sig_type=std_logic lab=guard_s}
C {lab_pin.sym} 5140 1530 0 1 {name=l684 sig_type=std_logic lab=guard_s}
T {wins once VBP falls below VBPC} 5190 1560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 1700 0 0 {name=Mguard_md l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5140 1670 0 1 {name=l685 sig_type=std_logic lab=guard_m}
C {lab_pin.sym} 5100 1700 0 0 {name=l686 sig_type=std_logic lab=guard_m}
C {lab_pin.sym} 5140 1730 0 1 {name=l687 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5140 1700 0 1 {name=l688 sig_type=std_logic lab=vss}
T {guard load} 5190 1730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5540 0 0 0 {name=Mguard_m l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5560 -30 0 1 {name=l689 sig_type=std_logic lab=guard}
C {lab_pin.sym} 5520 0 0 0 {name=l690 sig_type=std_logic lab=guard_m}
C {lab_pin.sym} 5560 30 0 1 {name=l691 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5560 0 0 1 {name=l692 sig_type=std_logic lab=vss}
T {guard load} 5610 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5540 170 0 0 {name=Mguard_clamp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5560 140 0 1 {name=l693 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 5520 170 0 0 {name=l694 sig_type=std_logic lab=guard}
C {lab_pin.sym} 5560 200 0 1 {name=l695 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5560 170 0 1 {name=l696 sig_type=std_logic lab=vss}
T {VBPC below VBP, no second state} 5610 200 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 5540 1870 0 0 {name=Cpower model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 5540 1840 0 1 {name=l697 sig_type=std_logic lab=det_n}
C {lab_pin.sym} 5540 1900 0 1 {name=l698 sig_type=std_logic lab=vdd}
T {60 fF, powers up armed with det_n high} 5610 1900 0 0 0.18 0.18 {}
