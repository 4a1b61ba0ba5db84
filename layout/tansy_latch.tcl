# ============================================================================
# tansy_latch.tcl   Devices of the latch, phases and CLK buffer
# ============================================================================

# SR latch
mos lat_Mq_pa          pmos 0.15  0.13  {d lat_q g lat_set_db s vdd b vdd}
mos lat_Mq_pb          pmos 0.15  0.13  {d lat_q g lat_q_n s vdd b vdd}
mos lat_Mq_na          nmos 0.15  0.13  {d lat_q g lat_set_db s lat_q_x b vss}
mos lat_Mq_nb          nmos 0.15  0.13  {d lat_q_x g lat_q_n s vss b vss}
mos lat_Mqn_pa         pmos 0.15  0.13  {d lat_q_n g lat_reset_db s vdd b vdd}
mos lat_Mqn_pb         pmos 0.15  0.13  {d lat_q_n g lat_q s vdd b vdd}
mos lat_Mqn_pc         pmos 0.15  0.13  {d lat_q_n g en s vdd b vdd}
mos lat_Mqn_na         nmos 0.15  0.13  {d lat_q_n g lat_reset_db s lat_qn_x b vss}
mos lat_Mqn_nb         nmos 0.15  0.13  {d lat_qn_x g lat_q s lat_qn_y b vss}
mos lat_Mqn_nc         nmos 0.15  0.13  {d lat_qn_y g en s vss b vss}

# phase and reset gates
mos lat_Minv1_p        pmos 0.15  0.13  {d lat_qb g lat_q s vdd b vdd}
mos lat_Minv1_n        nmos 0.15  0.13  {d lat_qb g lat_q s vss b vss}
mos lat_Minv2_p        pmos 0.15  0.13  {d lat_qd g lat_qb s vdd b vdd}
mos lat_Minv2_n        nmos 0.15  0.13  {d lat_qd g lat_qb s vss b vss}
mos lat_Minv3_p        pmos 0.15  0.13  {d lat_qdb g lat_qd s vdd b vdd}
mos lat_Minv3_n        nmos 0.15  0.13  {d lat_qdb g lat_qd s vss b vss}
mos lat_Mp1_pa         pmos 0.15  0.13  {d lat_p1 g lat_q s vdd b vdd}
mos lat_Mp1_pb         pmos 0.15  0.13  {d lat_p1 g lat_qd s vdd b vdd}
mos lat_Mp1_na         nmos 0.15  0.13  {d lat_p1 g lat_q s lat_p1_x b vss}
mos lat_Mp1_nb         nmos 0.15  0.13  {d lat_p1_x g lat_qd s vss b vss}
mos lat_Mphi1_p        pmos 0.15  0.13  {d phi1_n g lat_p1 s vdd b vdd}
mos lat_Mphi1_n        nmos 0.15  0.13  {d phi1_n g lat_p1 s vss b vss}
mos lat_Mp2_pa         pmos 0.15  0.13  {d lat_p2 g lat_qb s vdd b vdd}
mos lat_Mp2_pb         pmos 0.15  0.13  {d lat_p2 g lat_qdb s vdd b vdd}
mos lat_Mp2_na         nmos 0.15  0.13  {d lat_p2 g lat_qb s lat_p2_x b vss}
mos lat_Mp2_nb         nmos 0.15  0.13  {d lat_p2_x g lat_qdb s vss b vss}
mos lat_Mphi2_p        pmos 0.15  0.13  {d phi2_n g lat_p2 s vdd b vdd}
mos lat_Mphi2_n        nmos 0.15  0.13  {d phi2_n g lat_p2 s vss b vss}
mos lat_Mr1_pa         pmos 0.15  0.13  {d rst1 g lat_p1 s vdd b vdd}
mos lat_Mr1_pb         pmos 0.15  0.13  {d rst1 g en s vdd b vdd}
mos lat_Mr1_na         nmos 0.15  0.13  {d rst1 g lat_p1 s lat_r1_x b vss}
mos lat_Mr1_nb         nmos 0.15  0.13  {d lat_r1_x g en s vss b vss}
mos lat_Mr2_pa         pmos 0.15  0.13  {d rst2 g lat_p2 s vdd b vdd}
mos lat_Mr2_pb         pmos 0.15  0.13  {d rst2 g en s vdd b vdd}
mos lat_Mr2_na         nmos 0.15  0.13  {d rst2 g lat_p2 s lat_r2_x b vss}
mos lat_Mr2_nb         nmos 0.15  0.13  {d lat_r2_x g en s vss b vss}

# CLK buffer
mos lat_Mbuf1_p        pmos 0.3   0.13  {d lat_clk_n g lat_q s vdd b vdd}
mos lat_Mbuf1_n        nmos 0.15  0.13  {d lat_clk_n g lat_q s vss b vss}
mos lat_Mbuf2_p        pmos 0.6   0.13  {d clk g lat_clk_n s vdd b vdd}
mos lat_Mbuf2_n        nmos 0.3   0.13  {d clk g lat_clk_n s vss b vss}

# input delays
mos lat_Mset_src       pmos 2.6  4     {d lat_set_s g vbp s vdd b vdd}
mos lat_Mset_pu        pmos 0.15  0.13  {d lat_set_slow g set_n s lat_set_s b vdd}
mos lat_Mset_pd        nmos 0.15  0.13  {d lat_set_slow g set_n s vss b vss}
cap lat_Cset           2     {t lat_set_slow b vss}
mos lat_Mset_inv_p     pmos 0.15  1     {d lat_set_dn g lat_set_slow s vdd b vdd}
mos lat_Mset_inv_n     nmos 0.15  0.13  {d lat_set_dn g lat_set_slow s lat_set_inv_x b vss}
mos lat_Mreset_src     pmos 2.6  4     {d lat_reset_s g vbp s vdd b vdd}
mos lat_Mreset_pu      pmos 0.15  0.13  {d lat_reset_slow g reset_n s lat_reset_s b vdd}
mos lat_Mreset_pd      nmos 0.15  0.13  {d lat_reset_slow g reset_n s vss b vss}
cap lat_Creset         2     {t lat_reset_slow b vss}
mos lat_Mreset_inv_p   pmos 0.15  1     {d lat_reset_dn g lat_reset_slow s vdd b vdd}
mos lat_Mreset_inv_n   nmos 0.15  0.13  {d lat_reset_dn g lat_reset_slow s lat_reset_inv_x b vss}
mos lat_Mset_inv_m     nmos 0.15  0.13  {d lat_set_inv_x g lat_set_slow s vss b vss}
mos lat_Mreset_inv_m   nmos 0.15  0.13  {d lat_reset_inv_x g lat_reset_slow s vss b vss}
mos lat_Mset_buf1_p    pmos 0.15  0.13  {d lat_set_bi g lat_set_dn s vdd b vdd}
mos lat_Mset_buf1_n    nmos 0.15  0.13  {d lat_set_bi g lat_set_dn s vss b vss}
mos lat_Mset_buf2_p    pmos 0.15  0.13  {d lat_set_db g lat_set_bi s vdd b vdd}
mos lat_Mset_buf2_n    nmos 0.15  0.13  {d lat_set_db g lat_set_bi s vss b vss}
mos lat_Mreset_buf1_p  pmos 0.15  0.13  {d lat_reset_bi g lat_reset_dn s vdd b vdd}
mos lat_Mreset_buf1_n  nmos 0.15  0.13  {d lat_reset_bi g lat_reset_dn s vss b vss}
mos lat_Mreset_buf2_p  pmos 0.15  0.13  {d lat_reset_db g lat_reset_bi s vdd b vdd}
mos lat_Mreset_buf2_n  nmos 0.15  0.13  {d lat_reset_db g lat_reset_bi s vss b vss}
