* startup.sp   First edge and settling after EN
.include $ROOT/spice/tansy.spice
.include $ROOT/benches/fixture.spice

.param code = 0

vdd   vdd 0 {vdd}
vss   vss 0 0
ven   en_drive 0 pwl(0 0 1u 0 1.001u {vdd})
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
foreach code 0 31
  alterparam code=$code
  reset
  tran 4n 10u 0 4n
  wrdata startup_code{$code}.txt v(clk) v(xfix.xdut.vref) v(xfix.xdut.xcore.vbp) v(xfix.xdut.xcore.xdac.vbpc)
end
.endc
.end
