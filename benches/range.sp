* range.sp   Every trim code, in four runs of eight, each code held two slow periods
.include $ROOT/spice/tansy.spice
.include $ROOT/benches/fixture.spice

* Run seg counts codes 8*seg to 8*seg+7: bits 4 and 3 stay at seg, bits 2
* to 0 count up from 0 at lead, one code every hold. The hold is 2.2
* periods of the run's first code at the slow corner, so the last whole
* period of each hold starts after the code has changed.
* The lead of 2.3 us after EN lets the bias settle after the boost. With
* 1.3 us the first code of a run read 0.9% fast at slow on the drawn core.
.param seg = 0 lead = 2.5u
.param hold = {seg == 0 ? 1.8u : seg == 1 ? 1.5u : seg == 2 ? 1.3u : 1.15u}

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
  if $seg = 0
    tran 2n 17u 0 2n
  end
  if $seg = 1
    tran 2n 14.6u 0 2n
  end
  if $seg = 2
    tran 2n 13u 0 2n
  end
  if $seg = 3
    tran 2n 11.8u 0 2n
  end
  rusage trantime
  wrdata range_seg{$seg}.txt v(clk) i(v.xfix.xsink.vsink)
end
.endc
.end
