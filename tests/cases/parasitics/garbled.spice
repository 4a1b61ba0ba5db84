* a capacitor line with no value
.subckt tansy_core vdd vss ramp1 ramp2 vref
Cw0 ramp1 vss
Cw1 ramp2 vss 2f
Cw2 vref vss 2f
.ends
