* ============================================================================
* tansy_core.spice   Estimated wire loads of the core, schematic only
* ============================================================================

* The build places the lines of each file here inside its cell for
* simulation of the schematic. The cells' own netlists stay free of them
* for LVS. The values are written by layout/wires.py from the extracted
* core (make layout): each net's wiring lumped to VSS and rounded to 0.5 fF.
cw_ramp1   ramp1   vss  16.5f
cw_ramp2   ramp2   vss  20f
cw_vref    vref    vss  18.5f
cw_vbp     vbp     vss  868.5f
cw_set     set_n   vss  13.5f
cw_reset   reset_n vss  16.5f
cw_phi1    phi1_n  vss  20f
cw_phi2    phi2_n  vss  38.5f
cw_rst1    rst1    vss  24.5f
cw_rst2    rst2    vss  38f
cw_clk     clk     vss  4.5f
