v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tansy_rref.sch   Threshold resistor in rppd segments
============================================================} -300 -320 0 0 0.3 0.3 {}
C {iopin.sym} -260 -200 0 0 {name=p1 lab=vref}
C {iopin.sym} -260 -170 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=98.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=seg1}
T {0.5 um wide keeps the VREF constant near 20 ns} 70 30 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 170 0 0 {name=R2 w=0.5u l=98.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 140 0 1 {name=l3 sig_type=std_logic lab=seg1}
C {lab_pin.sym} 0 200 0 1 {name=l4 sig_type=std_logic lab=seg2}
T {50 kohm segment} 70 200 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 340 0 0 {name=R3 w=0.5u l=98.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 310 0 1 {name=l5 sig_type=std_logic lab=seg2}
C {lab_pin.sym} 0 370 0 1 {name=l6 sig_type=std_logic lab=seg3}
T {50 kohm segment} 70 370 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 510 0 0 {name=R4 w=0.5u l=98.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 480 0 1 {name=l7 sig_type=std_logic lab=seg3}
C {lab_pin.sym} 0 540 0 1 {name=l8 sig_type=std_logic lab=seg4}
T {50 kohm segment} 70 540 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 680 0 0 {name=R5 w=0.5u l=98.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 650 0 1 {name=l9 sig_type=std_logic lab=seg4}
C {lab_pin.sym} 0 710 0 1 {name=l10 sig_type=std_logic lab=seg5}
T {50 kohm segment} 70 710 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 850 0 0 {name=R6 w=0.5u l=98.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 820 0 1 {name=l11 sig_type=std_logic lab=seg5}
C {lab_pin.sym} 0 880 0 1 {name=l12 sig_type=std_logic lab=seg6}
T {50 kohm segment} 70 880 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 1020 0 0 {name=R7 w=0.5u l=98.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 990 0 1 {name=l13 sig_type=std_logic lab=seg6}
C {lab_pin.sym} 0 1050 0 1 {name=l14 sig_type=std_logic lab=seg7}
T {50 kohm segment} 70 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 1190 0 0 {name=R8 w=0.5u l=98.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1160 0 1 {name=l15 sig_type=std_logic lab=seg7}
C {lab_pin.sym} 0 1220 0 1 {name=l16 sig_type=std_logic lab=vss}
T {50 kohm segment} 70 1220 0 0 0.18 0.18 {}
