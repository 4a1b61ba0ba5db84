# ============================================================================
# tansy_dac.tcl   Devices of the trim DAC and bias
# ============================================================================

# enable and trim inverters
mos dac_Men_p          pmos 0.15  0.13  {d dac_en_n g en s vdd b vdd}
mos dac_Men_n          nmos 0.15  0.13  {d dac_en_n g en s vss b vss}
mos dac_Mtrim4_p       pmos 0.15  0.13  {d dac_trim4_n g trim4 s vdd b vdd}
mos dac_Mtrim4_n       nmos 0.15  0.13  {d dac_trim4_n g trim4 s vss b vss}
mos dac_Mtrim3_p       pmos 0.15  0.13  {d dac_trim3_n g trim3 s vdd b vdd}
mos dac_Mtrim3_n       nmos 0.15  0.13  {d dac_trim3_n g trim3 s vss b vss}
mos dac_Mtrim2_p       pmos 0.15  0.13  {d dac_trim2_n g trim2 s vdd b vdd}
mos dac_Mtrim2_n       nmos 0.15  0.13  {d dac_trim2_n g trim2 s vss b vss}
mos dac_Mtrim1_p       pmos 0.15  0.13  {d dac_trim1_n g trim1 s vdd b vdd}
mos dac_Mtrim1_n       nmos 0.15  0.13  {d dac_trim1_n g trim1 s vss b vss}
mos dac_Mtrim0_p       pmos 0.15  0.13  {d dac_trim0_n g trim0 s vdd b vdd}
mos dac_Mtrim0_n       nmos 0.15  0.13  {d dac_trim0_n g trim0 s vss b vss}

# input diode, VREF copy, base and bits
mos dac_Mdiode         pmos 8.4   10    {d dac_diode_d g vbp s vdd b vdd} 28
mos dac_Mcas_bias      pmos 0.9   10    {d dac_vbpc g vbp s vdd b vdd} 3
mos dac_Mref           pmos 8.4   10    {d dac_ref_d g vbp s vdd b vdd} 28
mos dac_Mbase          pmos 6     10    {d dac_sum g vbp s vdd b vdd} 20
mos dac_Mbit4          pmos 4.8   20    {d dac_bit4_d g vbp s vdd b vdd} 16
mos dac_Mbit3          pmos 2.4   20    {d dac_bit3_d g vbp s vdd b vdd} 8
mos dac_Mbit2          pmos 2.4   40    {d dac_bit2_d g vbp s vdd b vdd} 8
mos dac_Mbit1          pmos 1.2   40    {d dac_bit1_d g vbp s vdd b vdd} 4
mos dac_Mbit0          pmos 0.6   40    {d dac_bit0_d g vbp s vdd b vdd} 2

# cascodes and steering
mos dac_Mdiode_c       pmos 2     1     {d vbp g dac_vbpc s dac_diode_d b vdd}
mos dac_Mcas_diode     nmos 0.15  4     {d dac_vbpc g dac_vbpc s vss b vss}
mos dac_Mcas_clamp     nmos 0.15  0.13  {d dac_vbpc g dac_en_n s vss b vss}
mos dac_Mref_c         pmos 2     1     {d vref g dac_vbpc s dac_ref_d b vdd}
mos dac_Msteer1        pmos 1     0.13  {d dac_steer1 g phi1_n s dac_sum b vdd}
mos dac_Msteer2        pmos 1     0.13  {d dac_steer2 g phi2_n s dac_sum b vdd}
mos dac_Mcas1          pmos 2     1     {d ramp1 g dac_vbpc s dac_steer1 b vdd}
mos dac_Mcas2          pmos 2     1     {d ramp2 g dac_vbpc s dac_steer2 b vdd}

# IBIAS switch and hold
mos dac_Mpin_a         nmos 0.15  0.13  {d dac_pin_y g en s dac_pin_x b vss}
mos dac_Mpin_b         nmos 0.15  0.13  {d dac_pin_x g en s ibias b vss}
mos dac_Mhold          pmos 0.15  0.13  {d vbp g en s vdd b vdd}

# bit select and dump switches
mos dac_Msel4          pmos 0.3   0.13  {d dac_sum g dac_trim4_n s dac_bit4_d b vdd}
mos dac_Msel3          pmos 0.3   0.13  {d dac_sum g dac_trim3_n s dac_bit3_d b vdd}
mos dac_Msel2          pmos 0.3   0.13  {d dac_sum g dac_trim2_n s dac_bit2_d b vdd}
mos dac_Msel1          pmos 0.3   0.13  {d dac_sum g dac_trim1_n s dac_bit1_d b vdd}
mos dac_Msel0          pmos 0.3   0.13  {d dac_sum g dac_trim0_n s dac_bit0_d b vdd}
mos dac_Mdump4         pmos 0.3   0.13  {d vss g trim4 s dac_bit4_d b vdd}
mos dac_Mdump3         pmos 0.3   0.13  {d vss g trim3 s dac_bit3_d b vdd}
mos dac_Mdump2         pmos 0.3   0.13  {d vss g trim2 s dac_bit2_d b vdd}
mos dac_Mdump1         pmos 0.3   0.13  {d vss g trim1 s dac_bit1_d b vdd}
mos dac_Mdump0         pmos 0.3   0.13  {d vss g trim0 s dac_bit0_d b vdd}

# start diode, reference copy and ratioed boost
mos dac_Mpin_run       nmos 0.15  0.13  {d vbp g dac_boost_n s dac_pin_y b vss}
mos dac_Mpin_start     nmos 0.15  0.13  {d dac_vbs g dac_boost s dac_pin_y b vss}
mos dac_Mstart         pmos 2     2     {d dac_vbs g dac_vbs s vdd b vdd} 2
mos dac_Mstart_hold    pmos 0.15  0.13  {d dac_vbs g dac_boost s vdd b vdd}
mos dac_Mcopy          pmos 1     2     {d dac_copy g dac_vbs s vdd b vdd}
mos dac_Mcopy_diode    nmos 1.5   1     {d dac_copy g dac_copy s vss b vss} 3
mos dac_Mtrip          nmos 0.5   1     {d dac_det g dac_copy s vss b vss}
mos dac_Mboost         nmos 12    1     {d dac_boost_x g dac_copy s vss b vss} 12
mos dac_Mboost_on      nmos 0.3   0.13  {d vbp g dac_boost s dac_boost_x b vss}

# trip detector and one-shot latch
mos dac_Msense         pmos 4.2   10    {d dac_sense g vbp s vdd b vdd} 14
mos dac_Msense_cas     pmos 0.6   0.5   {d dac_sense_out g dac_copy s dac_sense b vdd}
mos dac_Msense_on      nmos 0.3   0.5   {d dac_det g dac_boost s dac_sense_out b vss}
mos dac_Msense_onp     pmos 0.3   0.5   {d dac_det g dac_boost_n s dac_sense_out b vdd}
mos dac_Mclear         nmos 0.15  0.13  {d dac_det g dac_en_n s vss b vss}
mos dac_Msense_clear   nmos 0.15  0.13  {d dac_sense g dac_en_n s vss b vss}
mos dac_Mdet_p         pmos 0.15  0.13  {d dac_det_n g dac_det s vdd b vdd}
mos dac_Mdet_n         nmos 0.3   0.13  {d dac_det_n g dac_det s vss b vss}
mos dac_Mkeep          pmos 0.15  1     {d dac_det g dac_det_n s vdd b vdd}
cap dac_Cpower         6.3   {t dac_det_n b vdd}
mos dac_Mnand_pa       pmos 0.15  0.13  {d dac_boost_n g dac_det_n s vdd b vdd}
mos dac_Mnand_pb       pmos 0.15  0.13  {d dac_boost_n g en s vdd b vdd}
mos dac_Mnand_na       nmos 0.15  0.13  {d dac_boost_n g dac_det_n s dac_nand_x b vss}
mos dac_Mnand_nb       nmos 0.15  0.13  {d dac_nand_x g en s vss b vss}
mos dac_Mboost_p       pmos 0.15  0.13  {d dac_boost g dac_boost_n s vdd b vdd}
mos dac_Mboost_n       nmos 0.15  0.13  {d dac_boost g dac_boost_n s vss b vss}
mos dac_Mbpc_clamp     nmos 0.15  0.13  {d dac_vbpc g dac_boost s vss b vss}

# guard against the second bias state
mos dac_Mguard_tail    pmos 0.3   10    {d dac_guard_s g vbp s vdd b vdd}
mos dac_Mguard_a       pmos 0.3   1     {d dac_guard_m g dac_vbpc s dac_guard_s b dac_guard_s}
mos dac_Mguard_b       pmos 0.3   1     {d dac_guard g vbp s dac_guard_s b dac_guard_s}
mos dac_Mguard_md      nmos 0.3   1     {d dac_guard_m g dac_guard_m s vss b vss}
mos dac_Mguard_m       nmos 0.3   1     {d dac_guard g dac_guard_m s vss b vss}
mos dac_Mguard_clamp   nmos 0.3   0.13  {d dac_vbpc g dac_guard s vss b vss}
mos dac_Mvref_clear    nmos 0.15  0.13  {d vref g dac_en_n s vss b vss}
