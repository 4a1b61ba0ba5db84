* drift.sp   Frequency with the code frozen against 1.2 V and 27 C
.include $ROOT/spice/tansy.spice
.include $ROOT/benches/fixture.spice

.param code = 0 supply = {vdd}

vdd   vdd 0 {supply}
vss   vss 0 0
ven   en_drive 0 pwl(0 0 0.2u 0 0.201u {supply})
vt4   t4 0 {supply*floor(code/16)}
vt3   t3 0 {supply*(floor(code/8)-2*floor(code/16))}
vt2   t2 0 {supply*(floor(code/4)-2*floor(code/8))}
vt1   t1 0 {supply*(floor(code/2)-2*floor(code/4))}
vt0   t0 0 {supply*(code-2*floor(code/2))}
xfix  vdd vss en_drive t4 t3 t2 t1 t0 clk tansy_fixture reference={iref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 16 31
  alterparam code=$code
  reset
  tran 1n 7u
  wrdata drift_here_code{$code}.txt v(clk) v(xfix.xdut.xcore.ramp1) v(xfix.xdut.xcore.xdac.steer1)
+        v(xfix.xdut.xcore.xdac.sum)
end

* Reference condition at the same corner. A reset reloads the deck's own
* temperature, so the option follows it.
alterparam supply=1.2
foreach code 0 16 31
  alterparam code=$code
  reset
  option temp=27
  tran 1n 7u
  wrdata drift_nominal_code{$code}.txt v(clk)
end
.endc
.end
