* core wiring for the model bench's tests, written for them
.subckt tansy_dac vdd vss ramp1
cw_sum sum vss 5f
.ends
.subckt tansy_core vdd vss ibias en trim4 trim3 trim2 trim1 trim0 clk vref
Cw1 ramp1 vss 10f
Cw2 ramp1 ramp2 2f
Cw3 ramp2 vss 15f
Cw4 vref vss 18f
Cw5 vbp vss 800f
Cw6 set_n vss 13f
Cw7 reset_n vss 16f
Cw8 phi1_n vss 20f
Cw9 phi2_n vss 38f
Cw10 rst1 vss 24f
Cw11 rst2 vss 37f
Cw12 clk vss 4f
Cw13 xlat_set_slow rst1 1.5f
Cw14 xlat_set_slow vss 5f
Cw15 xcmp1_tail ramp1 0.1f
.ends
