* demo_core.sp   Whole macro at one code, held from EN
.include $ROOT/spice/tansy.spice
.include $ROOT/benches/fixture.spice

* make demo appends the code that the search on the model found.
.param code = 0
.param b4 = {floor(code/16)}     b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}  b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}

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
tran 2n 4.4u 0 2n
rusage trantime
wrdata demo_core.txt v(clk)
.endc
.end
