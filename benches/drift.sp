* drift.sp   Frequency with the code frozen against 1.2 V and 27 C
.include $ROOT/spice/tansy.spice
.include $ROOT/benches/fixture.spice

* Codes 0, 16 and 31 follow each other in one run, each held about three
* periods of the slowest condition (ss, 1.1 V, -40 C), after a lead-in that
* holds the start-up. The last whole period of each hold is measured. The
* holds are scaled to the corner's process as in the range bench, which
* leaves at least 2.5 periods at the slowest condition of each process.
.param supply = {vdd} lead = 1.5u
.param hold0 = {2.7u*hold_scale} hold16 = {1.8u*hold_scale} hold31 = {1.5u*hold_scale}
.param up16 = {lead+hold0} up31 = {lead+hold0+hold16}
.csparam stop = {lead+hold0+hold16+hold31}

vdd   vdd 0 {supply}
vss   vss 0 0
ven   en_drive 0 pwl(0 0 0.2u 0 0.201u {supply})
vt4   t4 0 pwl(0 0 {up16} 0 {up16+1n} {supply})
vt3   t3 0 pwl(0 0 {up31} 0 {up31+1n} {supply})
vt2   t2 0 pwl(0 0 {up31} 0 {up31+1n} {supply})
vt1   t1 0 pwl(0 0 {up31} 0 {up31+1n} {supply})
vt0   t0 0 pwl(0 0 {up31} 0 {up31+1n} {supply})
xfix  vdd vss en_drive t4 t3 t2 t1 t0 clk tansy_fixture reference={iref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
reset
tran 2n $&stop 0 2n
rusage trantime
wrdata drift_here.txt v(clk) v(xfix.xdut.xcore.ramp1) v(xfix.xdut.xcore.xdac_steer1) v(xfix.xdut.xcore.xdac_sum)
+      i(v.xfix.xsink.vsink)

* Reference condition at the same corner. A reset reloads the deck's own
* temperature, so the option follows it.
alterparam supply=1.2
reset
option temp=27
tran 2n $&stop 0 2n
rusage trantime
wrdata drift_nominal.txt v(clk) i(v.xfix.xsink.vsink)
.endc
.end
