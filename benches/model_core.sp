* model_core.sp   Whole macro at codes 0, 16 and 31, each code from EN
.include $ROOT/spice/tansy.spice
.include $ROOT/benches/fixture.spice

* Each code runs from its own EN step and is held, so no code change and
* its settling tail enters the frequency. The bias settles within the 2.5 us
* lead, as in the range bench, and at least two whole periods follow.
.param code  = 0
.param b4 = {floor(code/16)}     b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}  b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}
.csparam stop0  = {2.7u + 2.1u*hold_scale}
.csparam stop16 = {2.7u + 1.8u*hold_scale}
.csparam stop31 = {2.7u + 1.5u*hold_scale}

vdd   vdd 0 {vdd}
vss   vss 0 0
ven   en_drive 0 pwl(0 0 0.2u 0 0.201u {vdd})
vt4   t4 0 {vdd*b4}
vt3   t3 0 {vdd*b3}
vt2   t2 0 {vdd*b2}
vt1   t1 0 {vdd*b1}
vt0   t0 0 {vdd*b0}
xfix  vdd vss en_drive t4 t3 t2 t1 t0 clk tansy_fixture reference={iref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n $&stop0 0 2n
rusage trantime
wrdata core_code0.txt v(clk)
alterparam code = 16
reset
tran 2n $&stop16 0 2n
rusage trantime
wrdata core_code16.txt v(clk)
alterparam code = 31
reset
tran 2n $&stop31 0 2n
rusage trantime
wrdata core_code31.txt v(clk)
.endc
.end
