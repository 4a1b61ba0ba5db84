* ============================================================================
* tansy_comp.spice   Estimated wire loads inside tansy_comp, schematic only
* ============================================================================

* The values are written by layout/wires.py from the extracted core (make
* layout): each net's wiring lumped to VSS and rounded to 0.5 fF, with
* 0.5 fF at least. Bare stack nodes made ngspice stop with 'timestep too
* small' at switching events.
cw_tail      tail     vss  3.5f
cw_first     first    vss  4.5f
cw_first_d   first_d  vss  5f
cw_second_s  second_s vss  1f
