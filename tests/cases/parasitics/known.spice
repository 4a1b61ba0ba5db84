* known wire capacitors: ramp1 3.0 fF in all, 0.5 fF of it from phi1_n
.subckt tansy_core vdd vss ramp1 ramp2 vref phi1_n phi2_n
XM0 ramp1 phi1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Cw0 ramp1 vss 2f
Cw1 phi1_n ramp1 0.5f
Cw2 ramp1 phi2_n 300a
Cw3 ramp1 xcmp1_tail 0.2f
Cw4 ramp2 vss 1.5f
Cw5 ramp2 phi2_n 0.25f
Cw6 phi1_n ramp2 0.75f
Cw7 vref vss 4f
Cw8 vref vbp 1f
.ends
