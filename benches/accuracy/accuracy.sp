* accuracy.sp   Macro frequency at one code under one integration setting
.include header.spice
.include @ROOT@/build/sim/tansy_dac.spice
.include @ROOT@/build/sim/tansy_comp.spice
.include @ROOT@/build/xschem/tansy_ramp.spice
.include @ROOT@/build/sim/tansy_latch.spice
.include @ROOT@/build/sim/tansy_core.spice
.include @ROOT@/build/xschem/tansy_rref.spice
.include @KIT@/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include @ROOT@/spice/tansy.spice
.include @ROOT@/benches/fixture.spice

.option @OPTIONS@
.param code = @CODE@

vdd   vdd 0 {vdd}
vss   vss 0 0
ven   en_drive 0 pwl(0 0 0.2u 0 0.201u {vdd})
vt4   t4 0 {vdd*floor(code/16)}
vt3   t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2   t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1   t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0   t0 0 {vdd*(code-2*floor(code/2))}
xfix  vdd vss en_drive t4 t3 t2 t1 t0 clk tansy_fixture reference={iref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @MAX@
rusage all
wrdata code@CODE@.txt v(clk)
.endc
.end
