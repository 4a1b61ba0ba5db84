* range.sp   Every trim code, in four runs of eight, each code held three slow periods
.include $ROOT/spice/tansy.spice
.include $ROOT/benches/fixture.spice

* Run seg counts codes 8*seg to 8*seg+7: bits 4 and 3 stay at seg, bits 2
* to 0 count up from 0 at lead, one code every hold. The hold is three
* periods of code 0 at the slow corner, so each code leaves a clean last
* period; the lead-in also holds the start-up. Four short runs, not one
* long one, so that a rerun after a solver stall repeats eight codes only.
.param lead = 3u hold = 2.4u seg = 0

vdd   vdd 0 {vdd}
vss   vss 0 0
ven   en_drive 0 pwl(0 0 0.2u 0 0.201u {vdd})
vt0   t0 0 pulse(0 {vdd} {lead+hold}    1n 1n {hold-1n}    {2*hold})
vt1   t1 0 pulse(0 {vdd} {lead+2*hold}  1n 1n {2*hold-1n}  {4*hold})
vt2   t2 0 pulse(0 {vdd} {lead+4*hold}  1n 1n {4*hold-1n}  {8*hold})
vt3   t3 0 {vdd*(seg-2*floor(seg/2))}
vt4   t4 0 {vdd*floor(seg/2)}
xfix  vdd vss en_drive t4 t3 t2 t1 t0 clk tansy_fixture reference={iref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach seg 0 1 2 3
  alterparam seg=$seg
  reset
  tran 1n 22.2u
  wrdata range_seg{$seg}.txt v(clk)
end
.endc
.end
