* range.sp   Every trim code in one run, each held three slow periods
.include $ROOT/spice/tansy.spice
.include $ROOT/benches/fixture.spice

* Codes count up from 0 at lead, one every hold. The hold is three periods
* of code 0 at the slow corner, so each code leaves a clean last period.
.param lead = 3u hold = 2.4u

vdd   vdd 0 {vdd}
vss   vss 0 0
ven   en_drive 0 pwl(0 0 0.2u 0 0.201u {vdd})
vt0   t0 0 pulse(0 {vdd} {lead+hold}    1n 1n {hold-1n}    {2*hold})
vt1   t1 0 pulse(0 {vdd} {lead+2*hold}  1n 1n {2*hold-1n}  {4*hold})
vt2   t2 0 pulse(0 {vdd} {lead+4*hold}  1n 1n {4*hold-1n}  {8*hold})
vt3   t3 0 pulse(0 {vdd} {lead+8*hold}  1n 1n {8*hold-1n}  {16*hold})
vt4   t4 0 pulse(0 {vdd} {lead+16*hold} 1n 1n {16*hold-1n} {32*hold})
xfix  vdd vss en_drive t4 t3 t2 t1 t0 clk tansy_fixture reference={iref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 79.8u
wrdata range.txt v(clk)
.endc
.end
