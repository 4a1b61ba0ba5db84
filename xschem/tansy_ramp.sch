v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tansy_ramp.sch   Timing capacitors and reset switches
============================================================} -300 -320 0 0 0.3 0.3 {}
C {iopin.sym} -260 -200 0 0 {name=p1 lab=vss}
C {iopin.sym} -260 -170 0 0 {name=p2 lab=ramp1}
C {iopin.sym} -260 -140 0 0 {name=p3 lab=ramp2}
C {ipin.sym} -260 -110 0 0 {name=p4 lab=rst1}
C {ipin.sym} -260 -80 0 0 {name=p5 lab=rst2}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=17.6u l=17.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vss}
T {0.47 pF MIM, range centred at 1.2 V on the extracted core} 70 30 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 170 0 0 {name=C2 model=cap_cmim w=17.6u l=17.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 140 0 1 {name=l3 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 0 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {0.47 pF MIM, range centred at 1.2 V on the extracted core} 70 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=Mreset1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l5 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} -20 340 0 0 {name=l6 sig_type=std_logic lab=rst1}
C {lab_pin.sym} 20 370 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l8 sig_type=std_logic lab=vss}
T {empties 0.5 V in under 20 ns} 70 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=Mreset2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l9 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} -20 510 0 0 {name=l10 sig_type=std_logic lab=rst2}
C {lab_pin.sym} 20 540 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 510 0 1 {name=l12 sig_type=std_logic lab=vss}
T {empties 0.5 V in under 20 ns} 70 540 0 0 0.18 0.18 {}
