* ============================================================================
* tansy_core.spice   Estimated wire loads of the core, schematic only
* ============================================================================

* The build places the lines of each file here inside its cell for
* simulation of the schematic. The cells' own netlists stay free of them
* for LVS. Each value is the net's wiring in the extracted core (make
* layout), lumped to VSS and rounded to 0.5 fF.
cw_ramp1   ramp1   vss  16.5f
cw_ramp2   ramp2   vss  19f
cw_vref    vref    vss  17f
cw_vbp     vbp     vss  866.5f
cw_set     set_n   vss  13.5f
cw_reset   reset_n vss  16.5f
cw_phi1    phi1_n  vss  19.5f
cw_phi2    phi2_n  vss  35.5f
cw_rst1    rst1    vss  25.5f
cw_rst2    rst2    vss  40.5f
cw_clk     clk     vss  4.5f
