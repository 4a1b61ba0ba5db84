# ============================================================================
# tansy_ramp.tcl   Timing capacitors and reset switches
# ============================================================================

cap ramp_C1             17.6  {t ramp1 b vss}
cap ramp_C2             17.6  {t ramp2 b vss}
mos ramp_Mreset1        nmos 0.3   0.13  {d ramp1 g rst1 s vss b vss}
mos ramp_Mreset2        nmos 0.3   0.13  {d ramp2 g rst2 s vss b vss}
