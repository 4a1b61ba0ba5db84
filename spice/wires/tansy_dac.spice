* ============================================================================
* tansy_dac.spice   Estimated wire loads inside tansy_dac, schematic only
* ============================================================================

* The values are written by layout/wires.py from the extracted core (make
* layout): each net's wiring lumped to VSS and rounded to 0.5 fF, with
* 0.5 fF at least. Bare stack nodes made ngspice stop with 'timestep too
* small' at switching events.
cw_sum       sum      vss  155.5f
cw_vbpc      vbpc     vss  56.5f
cw_en_n      en_n     vss  41.5f
cw_bit4_d    bit4_d   vss  133f
cw_bit3_d    bit3_d   vss  71.5f
cw_bit2_d    bit2_d   vss  75.5f
cw_bit1_d    bit1_d   vss  36f
cw_bit0_d    bit0_d   vss  21f
cw_diode_d   diode_d  vss  146.5f
cw_ref_d     ref_d    vss  202.5f
cw_steer1    steer1   vss  1.5f
cw_steer2    steer2   vss  2.5f
cw_trim4_n   trim4_n  vss  14f
cw_trim3_n   trim3_n  vss  17.5f
cw_trim2_n   trim2_n  vss  17.5f
cw_trim1_n   trim1_n  vss  17f
cw_trim0_n   trim0_n  vss  16.5f
cw_boost     boost    vss  12.5f
cw_boost_n   boost_n  vss  10.5f
cw_det       det      vss  18.5f
cw_nand_x    nand_x   vss  3f
cw_pin_x     pin_x    vss  2f
