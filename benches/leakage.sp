* leakage.sp   Disabled supply current, whole macro and each block
.include $ROOT/spice/tansy.spice
.include $ROOT/benches/fixture.spice

vdd   vdd 0 {vdd}
vss   vss 0 0
ven   en_drive 0 0
vt4   t4 0 {vdd}
vt3   t3 0 {vdd}
vt2   t2 0 {vdd}
vt1   t1 0 {vdd}
vt0   t0 0 {vdd}
xfix  vdd vss en_drive t4 t3 t2 t1 t0 clk tansy_fixture reference={iref}

* ----------------------------------------------------------------------------
* Blocks on their own supplies
* ----------------------------------------------------------------------------
* The same cells wired as in the core, with one supply each, so that the
* total splits by block. The core's wire loads draw no static current.
vdd_dac    s_dac   0 {vdd}
vdd_cmp1   s_cmp1  0 {vdd}
vdd_cmp2   s_cmp2  0 {vdd}
vdd_latch  s_latch 0 {vdd}
xb_sink    b_ibias vss tansy_sink reference={iref}
xb_dac     s_dac vss b_ibias vss t4 t3 t2 t1 t0 b_phi1 b_phi2 b_vref b_vbp b_ramp1 b_ramp2 tansy_dac
xb_cmp1    s_cmp1 vss b_ramp1 b_vref b_vbp vss b_set tansy_comp
xb_cmp2    s_cmp2 vss b_ramp2 b_vref b_vbp vss b_reset tansy_comp
xb_ramp    vss b_ramp1 b_ramp2 b_rst1 b_rst2 tansy_ramp
xb_latch   s_latch vss vss b_vbp b_set b_reset b_clk b_phi1 b_phi2 b_rst1 b_rst2 tansy_latch
xb_rref    b_vref vss tansy_rref
vload_b    b_load_vdd 0 {vdd}
xb_load    b_load b_clk b_load_vdd vss sg13g2_buf_1
cb_load    b_clk vss 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 3u 0 2n
rusage trantime
wrdata leakage.txt v(clk) i(vdd) i(vdd_dac) i(vdd_cmp1) i(vdd_cmp2) i(vdd_latch) i(v.xfix.xsink.vsink)
.endc
.end
