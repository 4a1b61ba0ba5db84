* ============================================================================
* tansy_comp.spice   Estimated wire loads inside tansy_comp, schematic only
* ============================================================================

* Every inner net gets at least 0.5 fF. Bare stack nodes made ngspice stop
* with 'timestep too small' at switching events.
cw_tail      tail     vss  1f
cw_first     first    vss  1f
cw_first_d   first_d  vss  1f
cw_second_s  second_s vss  0.5f
