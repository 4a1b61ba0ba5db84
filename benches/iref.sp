* iref.sp   Frequency shift with the bench reference current
.include $ROOT/spice/tansy.spice
.include $ROOT/benches/fixture.spice

.param scale = 1 code = 16 iref_nominal = {iref}

vdd   vdd 0 {vdd}
vss   vss 0 0
ven   en_drive 0 pwl(0 0 0.2u 0 0.201u {vdd})
vt4   t4 0 {vdd*floor(code/16)}
vt3   t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2   t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1   t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0   t0 0 {vdd*(code-2*floor(code/2))}
xfix  vdd vss en_drive t4 t3 t2 t1 t0 clk tansy_fixture reference={iref_nominal*scale}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach scale 0.7 1 1.3
  alterparam scale=$scale
  reset
  tran 2n 5.5u 0 2n
  rusage trantime
  wrdata iref_scale{$scale}.txt v(clk) v(xfix.xdut.vref) i(v.xfix.xsink.vsink)
end
.endc
.end
