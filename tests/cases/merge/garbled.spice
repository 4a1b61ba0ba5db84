* a width that is not a number
.subckt core vdd vss vbp out
X0 out vbp vdd vdd sg13_lv_pmos w=0.3q l=10u ng=1 ad=0.10p as=0.20p pd=1.0u ps=2.0u pre_layout=0
.ends
