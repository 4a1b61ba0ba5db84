* devices only, no wire capacitor
.subckt tansy_core vdd vss ramp1 ramp2 vref
XM0 ramp1 vref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
