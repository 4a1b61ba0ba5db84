* supply.sp   Enabled supply current over whole periods
.include $ROOT/spice/tansy.spice
.include $ROOT/benches/fixture.spice

.param code = 16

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
foreach code 16 31
  alterparam code=$code
  reset
  tran 2n 6u 0 2n
  rusage trantime
  wrdata supply_code{$code}.txt v(clk) i(vdd) v(xfix.xdut.xcore.ramp1) i(v.xfix.xsink.vsink)
end
.endc
.end
