* dac.sp   Trim DAC unit currents into a held ramp node
.include $ROOT/benches/fixture.spice

vdd    vdd 0 {vdd}
vss    vss 0 0
xsink  ibias vss tansy_sink reference={iref}
xref   vref vss tansy_rref

* ----------------------------------------------------------------------------
* Controls through 2 kohm
* ----------------------------------------------------------------------------
* Code 0 for 4 us, then codes 1, 2, 4, 8 and 16 for 1.5 us each.
ven    en_drive 0 pwl(0 0 10n 0 11n {vdd})
vphi1  phi1_n 0 0
vphi2  phi2_n 0 {vdd}
vt0    t0 0 pwl(0 0 4u 0 4.001u {vdd} 5.5u {vdd} 5.501u 0)
vt1    t1 0 pwl(0 0 5.5u 0 5.501u {vdd} 7u {vdd} 7.001u 0)
vt2    t2 0 pwl(0 0 7u 0 7.001u {vdd} 8.5u {vdd} 8.501u 0)
vt3    t3 0 pwl(0 0 8.5u 0 8.501u {vdd} 10u {vdd} 10.001u 0)
vt4    t4 0 pwl(0 0 10u 0 10.001u {vdd} 11.5u {vdd} 11.501u 0)
ren    en_drive en 2k
rt0    t0 trim0 2k
rt1    t1 trim1 2k
rt2    t2 trim2 2k
rt3    t3 trim3 2k
rt4    t4 trim4 2k

* ----------------------------------------------------------------------------
* DAC with both ramps held at mid-ramp
* ----------------------------------------------------------------------------
xdac   vdd vss ibias en trim4 trim3 trim2 trim1 trim0 phi1_n phi2_n vref vbp ramp1 ramp2 tansy_dac
vramp1 ramp1 0 0.2
vramp2 ramp2 0 0.2

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Each code is read from a transient, because a failed operating point in
* this kit turns silently into a transient one. The base current is read
* twice so that dac_stats.py can show that the start-up had settled.
.meas tran early    avg i(vramp1) from=2.5u to=3u
.meas tran code0    avg i(vramp1) from=3.5u to=4u
.meas tran code1    avg i(vramp1) from=5u   to=5.5u
.meas tran code2    avg i(vramp1) from=6.5u to=7u
.meas tran code4    avg i(vramp1) from=8u   to=8.5u
.meas tran code8    avg i(vramp1) from=9.5u to=10u
.meas tran code16   avg i(vramp1) from=11u  to=11.5u
.meas tran vref_avg avg v(vref)   from=3.5u to=4u
.meas tran idle     avg i(vramp2) from=3.5u to=4u

.meas tran i_base_na   param='code0 * 1e9'
.meas tran i_bit0_na   param='(code1 - code0) * 1e9'
.meas tran i_bit1_na   param='(code2 - code0) * 1e9'
.meas tran i_bit2_na   param='(code4 - code0) * 1e9'
.meas tran i_bit3_na   param='(code8 - code0) * 1e9'
.meas tran i_bit4_na   param='(code16 - code0) * 1e9'
.meas tran vref_mv     param='vref_avg * 1e3'
.meas tran settle_pct  param='(early / code0 - 1) * 100'
.meas tran ramp2_na    param='idle * 1e9'

.control
set num_threads=1
.endc

.tran 20n 11.5u 0 20n
.end
