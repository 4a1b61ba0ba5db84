* ============================================================================
* tansy_core.spice   Estimated wire loads of the core, schematic only
* ============================================================================

* The build places the lines of each file here inside its cell for
* simulation of the schematic. The cells' own netlists stay free of them
* for LVS.
cw_ramp1   ramp1   vss  6f
cw_ramp2   ramp2   vss  6f
cw_vref    vref    vss  12f
cw_vbp     vbp     vss  20f
cw_set     set_n   vss  3f
cw_reset   reset_n vss  3f
cw_phi1    phi1_n  vss  4f
cw_phi2    phi2_n  vss  4f
cw_rst1    rst1    vss  3f
cw_rst2    rst2    vss  3f
cw_clk     clk     vss  5f
