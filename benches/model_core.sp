* model_core.sp   Whole macro at codes 0, 16 and 31 in turn
.include $ROOT/spice/tansy.spice
.include $ROOT/benches/fixture.spice

* Code 0 runs from EN, past the bias's settling, then codes 16 and 31 follow.
* A code change settles within about 0.5 us, so each later window starts
* 1 us after its change. model.py sets the change times to its windows.
.param change16 = 5.2u  change31 = 8.1u
.csparam stop = 10.7u

vdd   vdd 0 {vdd}
vss   vss 0 0
ven   en_drive 0 pwl(0 0 0.2u 0 0.201u {vdd})
vt4   t4 0 pwl(0 0 {change16} 0 {change16+1n} {vdd})
vt3   t3 0 pwl(0 0 {change31} 0 {change31+1n} {vdd})
vt2   t2 0 pwl(0 0 {change31} 0 {change31+1n} {vdd})
vt1   t1 0 pwl(0 0 {change31} 0 {change31+1n} {vdd})
vt0   t0 0 pwl(0 0 {change31} 0 {change31+1n} {vdd})
xfix  vdd vss en_drive t4 t3 t2 t1 t0 clk tansy_fixture reference={iref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n $&stop 0 2n
rusage trantime
wrdata core.txt v(clk)
.endc
.end
