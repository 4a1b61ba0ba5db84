* ============================================================================
* tansy_latch.spice   Estimated wire loads inside tansy_latch, schematic only
* ============================================================================

* The values are written by layout/wires.py from the extracted core (make
* layout): each net's wiring lumped to VSS and rounded to 0.5 fF, with
* 0.5 fF at least. Bare stack nodes made ngspice stop with 'timestep too
* small' at switching events.
cw_q           q           vss  16.5f
cw_q_n         q_n         vss  10f
cw_clk_n       clk_n       vss  6f
cw_qb          qb          vss  12.5f
cw_qd          qd          vss  10f
cw_qdb         qdb         vss  9f
cw_p1          p1          vss  8.5f
cw_p2          p2          vss  7f
cw_q_x         q_x         vss  1.5f
cw_qn_x        qn_x        vss  2f
cw_qn_y        qn_y        vss  1.5f
cw_p1_x        p1_x        vss  1f
cw_p2_x        p2_x        vss  1.5f
cw_r1_x        r1_x        vss  2f
cw_r2_x        r2_x        vss  1.5f
cw_set_s       set_s       vss  3f
cw_reset_s     reset_s     vss  3f
cw_set_slow    set_slow    vss  9.5f
cw_reset_slow  reset_slow  vss  11f
cw_set_dn      set_dn      vss  7.5f
cw_reset_dn    reset_dn    vss  7.5f
cw_set_inv_x   set_inv_x   vss  3f
cw_reset_inv_x reset_inv_x vss  3f
cw_set_bi       set_bi      vss  9f
cw_set_db       set_db      vss  48f
cw_reset_bi     reset_bi    vss  9f
cw_reset_db     reset_db    vss  35f
