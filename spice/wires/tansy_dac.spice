* ============================================================================
* tansy_dac.spice   Estimated wire loads inside tansy_dac, schematic only
* ============================================================================

* Every inner net gets at least 0.5 fF. Bare stack nodes made ngspice stop
* with 'timestep too small' at switching events.
cw_sum       sum      vss  5f
cw_vbpc      vbpc     vss  5f
cw_en_n      en_n     vss  2f
cw_bit4_d    bit4_d   vss  2f
cw_bit3_d    bit3_d   vss  2f
cw_bit2_d    bit2_d   vss  2f
cw_bit1_d    bit1_d   vss  2f
cw_bit0_d    bit0_d   vss  2f
cw_diode_d   diode_d  vss  1f
cw_ref_d     ref_d    vss  1f
cw_steer1    steer1   vss  1f
cw_steer2    steer2   vss  1f
cw_trim4_n   trim4_n  vss  1f
cw_trim3_n   trim3_n  vss  1f
cw_trim2_n   trim2_n  vss  1f
cw_trim1_n   trim1_n  vss  1f
cw_trim0_n   trim0_n  vss  1f
cw_boost     boost    vss  1f
cw_boost_n   boost_n  vss  0.5f
cw_det       det      vss  0.5f
cw_nand_x    nand_x   vss  0.5f
cw_pin_x     pin_x    vss  0.5f
