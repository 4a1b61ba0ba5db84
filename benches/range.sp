* range.sp   Every trim code in one run, each code held two slow periods
.include $ROOT/spice/tansy.spice
.include $ROOT/benches/fixture.spice

* The codes count up from 0 at lead, one every hold. Codes 8*seg to
* 8*seg+7 share the hold of their group, 2.2 periods of the group's first
* code, so the last whole period of each hold starts after the code has
* changed. The holds are the slow corner's, scaled by hold_scale for the
* faster corners (benches/bench_io.py).
* The lead of 2.3 us after EN lets the bias settle after the boost. With
* 1.3 us the first code read 0.9% fast at slow on the drawn core.
.param lead = 2.5u
.param h0 = {1.8u*hold_scale}  h1 = {1.5u*hold_scale}  h2 = {1.3u*hold_scale}  h3 = {1.15u*hold_scale}
.param s0 = {lead}  s1 = {s0 + 8*h0}  s2 = {s1 + 8*h1}  s3 = {s2 + 8*h2}
.csparam stop = {s3 + 8*h3 + 0.1u}

vdd   vdd 0 {vdd}
vss   vss 0 0
ven   en_drive 0 pwl(0 0 0.2u 0 0.201u {vdd})

* bits 2 to 0 count within each group, one pulse train a group in series
vt0a  t0 t0b  pulse(0 {vdd} {s0+h0}   1n 1n {h0-1n}   {2*h0} 4)
vt0b  t0b t0c pulse(0 {vdd} {s1+h1}   1n 1n {h1-1n}   {2*h1} 4)
vt0c  t0c t0d pulse(0 {vdd} {s2+h2}   1n 1n {h2-1n}   {2*h2} 4)
vt0d  t0d 0   pulse(0 {vdd} {s3+h3}   1n 1n {h3-1n}   {2*h3} 4)
vt1a  t1 t1b  pulse(0 {vdd} {s0+2*h0} 1n 1n {2*h0-1n} {4*h0} 2)
vt1b  t1b t1c pulse(0 {vdd} {s1+2*h1} 1n 1n {2*h1-1n} {4*h1} 2)
vt1c  t1c t1d pulse(0 {vdd} {s2+2*h2} 1n 1n {2*h2-1n} {4*h2} 2)
vt1d  t1d 0   pulse(0 {vdd} {s3+2*h3} 1n 1n {2*h3-1n} {4*h3} 2)
vt2a  t2 t2b  pulse(0 {vdd} {s0+4*h0} 1n 1n {4*h0-1n} {8*h0} 1)
vt2b  t2b t2c pulse(0 {vdd} {s1+4*h1} 1n 1n {4*h1-1n} {8*h1} 1)
vt2c  t2c t2d pulse(0 {vdd} {s2+4*h2} 1n 1n {4*h2-1n} {8*h2} 1)
vt2d  t2d 0   pulse(0 {vdd} {s3+4*h3} 1n 1n {4*h3-1n} {8*h3} 1)

* bits 3 and 4 give the group
vt3   t3 0 pwl(0 0 {s1} 0 {s1+1n} {vdd} {s2} {vdd} {s2+1n} 0 {s3} 0 {s3+1n} {vdd})
vt4   t4 0 pwl(0 0 {s2} 0 {s2+1n} {vdd})
xfix  vdd vss en_drive t4 t3 t2 t1 t0 clk tansy_fixture reference={iref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n $&stop 0 2n
rusage trantime
wrdata range.txt v(clk) i(v.xfix.xsink.vsink) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
