* model_blocks.sp   Leaf blocks with both ramps forced, for the model's parameters
.include $ROOT/benches/fixture.spice

* The ramps are held by sources, so the loop is open and the DAC's current,
* the threshold and each comparator and latch delay can be read apart.
* model.py writes the leaf blocks, wired as in the core by port name, the
* trim and ramp sources and the core's wire loads into model_stimulus.spice,
* which the run's own copy of this deck includes.

vdd    vdd 0 {vdd}
vss    vss 0 0
xsink  ibias vss tansy_sink reference={iref}
ven    en_drive 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren    en_drive en 2k

* clock load, as in the fixture
vload_supply load_vdd vss {vdd}
xload  clk_load clk load_vdd vss sg13g2_buf_1
cload  clk vss 20f

.include model_stimulus.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&stop 0 1n
rusage trantime
wrdata blocks.txt v(en) v(vref) v(ramp1) v(ramp2) v(phi1_n) v(phi2_n) i(vramp1) i(vramp2)
+      v(trim4) v(trim0)
.endc
.end
