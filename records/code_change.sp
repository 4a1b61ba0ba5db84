* code_change.sp   TRIM moved from 15 to 16 while CLK runs
.include $ROOT/spice/tansy.spice
.include $ROOT/benches/fixture.spice

* Code 15 runs from EN for 3.1 us, past the bias's settling, and the code
* moves to 16 at 3.3 us, in the middle of a half period. Seven microseconds
* of code 16 follow, so the last periods give its steady state.
.param change = 3.3u

vdd   vdd 0 {vdd}
vss   vss 0 0
ven   en_drive 0 pwl(0 0 0.2u 0 0.201u {vdd})
vt4   t4 0 pwl(0 0 {change} 0 {change+1n} {vdd})
vt3   t3 0 pwl(0 {vdd} {change} {vdd} {change+1n} 0)
vt2   t2 0 pwl(0 {vdd} {change} {vdd} {change+1n} 0)
vt1   t1 0 pwl(0 {vdd} {change} {vdd} {change+1n} 0)
vt0   t0 0 pwl(0 {vdd} {change} {vdd} {change+1n} 0)
xfix  vdd vss en_drive t4 t3 t2 t1 t0 clk tansy_fixture reference={iref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 10.3u 0 2n
rusage trantime
wrdata code_change.txt v(clk) v(t4)
.endc
.end
