* startup.sp   Start-up after EN steps, supply ramps, EN drops, a low IBIAS
*              and a late IBIAS

.include $ROOT/spice/tansy.spice
.include $ROOT/benches/fixture.spice

* ----------------------------------------------------------------------------
* Case parameters
* ----------------------------------------------------------------------------
* A step case holds the supply at {vdd} and pulls EN low until en_at. A ramp
* case sets supply_start to 0, and with en_low at 0 EN stays tied to the
* supply through the fixture's 2 kohm while both ramp over supply_rise.
* ibias_scale sets the sink's reference against the corner's iref, and
* ibias_at the moment at which it starts. ramps=0 leaves out the supply
* ramps, and ibias_cases=0 the low and late IBIAS cases.

.param code         = 0
.param ramps        = 1
.csparam ramps      = {ramps}
.param ibias_cases  = 1
.csparam ibias_cases = {ibias_cases}
.param ibias_scale  = 1
.param ibias_at     = 0
.param supply_start = {vdd}
.param supply_rise  = 1n
.param en_low       = {vdd}
.param en_at        = 0.2u
.param drop1        = 8.2u
.param width1       = 50n
.param drop2        = 12.25u
.param width2       = 200n
.param drop3        = 16.45u
.param width3       = 1u

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vdd  vdd 0 pwl(0 {supply_start} {supply_rise} {vdd})
vss  vss 0 0

* EN is written against the supply, so that 0 V here ties it to VDD.
ven  en_drive vdd pwl(0 {-en_low} {en_at} {-en_low} {en_at+1n} 0
+                     {drop1} 0 {drop1+1n} {-en_low} {drop1+width1} {-en_low} {drop1+width1+1n} 0
+                     {drop2} 0 {drop2+1n} {-en_low} {drop2+width2} {-en_low} {drop2+width2+1n} 0
+                     {drop3} 0 {drop3+1n} {-en_low} {drop3+width3} {-en_low} {drop3+width3+1n} 0)

* TRIM pins follow the supply as well.
et4  t4 0 vdd 0 {floor(code/16)}
et3  t3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
et2  t2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
et1  t1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et0  t0 0 vdd 0 {code-2*floor(code/2)}

xfix vdd vss en_drive t4 t3 t2 t1 t0 clk tansy_fixture reference={iref*ibias_scale} rise={supply_rise}
+    delay={ibias_at}

* resistor probe, same corner, ideal 1 uA
iprobe vss rprobe 1u
xprobe rprobe vss tansy_rref

.save v(vdd) v(clk) v(xfix.en) v(xfix.xdut.vref) v(xfix.xdut.xcore.vbp)
+     v(xfix.xdut.xcore.xdac_vbpc) v(xfix.xdut.xcore.xdac_boost) i(v.xfix.xsink.vsink) v(rprobe)
+     @i.xfix.xsink.iref_source[current]

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Every transient follows a reset, so each 'rusage trantime' line in the
* log holds the CPU time of one transient.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* EN step, code 31
alterparam code=31
reset
tran 2n 6u 0 2n
rusage trantime
wrdata startup_code31.txt v(vdd) v(clk) v(xfix.en) v(xfix.xdut.vref) v(xfix.xdut.xcore.vbp) v(xfix.xdut.xcore.xdac_vbpc) v(xfix.xdut.xcore.xdac_boost) i(v.xfix.xsink.vsink) v(rprobe)

* EN step, code 0, then three EN drops
alterparam code=0
reset
tran 2n 21.45u 0 2n
rusage trantime
wrdata startup_code0.txt v(vdd) v(clk) v(xfix.en) v(xfix.xdut.vref) v(xfix.xdut.xcore.vbp) v(xfix.xdut.xcore.xdac_vbpc) v(xfix.xdut.xcore.xdac_boost) i(v.xfix.xsink.vsink) v(rprobe)

* EN step, code 0, IBIAS at 0.7 times iref from the start. Both IBIAS
* cases end at 8 us, before the first drop of EN at drop1.
if ibias_cases > 0
alterparam ibias_scale=0.7
reset
tran 2n 8u 0 2n
rusage trantime
wrdata low.txt v(vdd) v(clk) v(xfix.en) v(xfix.xdut.vref) v(xfix.xdut.xcore.vbp) v(xfix.xdut.xcore.xdac_vbpc) v(xfix.xdut.xcore.xdac_boost) i(v.xfix.xsink.vsink) v(rprobe)

* EN step, code 0, nominal IBIAS from 2 us after the EN step at en_at
alterparam ibias_scale=1
alterparam ibias_at=2.2u
reset
tran 2n 8u 0 2n
rusage trantime
wrdata late.txt v(vdd) v(clk) v(xfix.en) v(xfix.xdut.vref) v(xfix.xdut.xcore.vbp) v(xfix.xdut.xcore.xdac_vbpc) v(xfix.xdut.xcore.xdac_boost) i(v.xfix.xsink.vsink) v(rprobe) @i.xfix.xsink.iref_source[current]
alterparam ibias_at=0
end

* supply ramps, code 0
if ramps > 0
alterparam supply_start=0
alterparam en_low=0
alterparam supply_rise=1u
reset
tran 2n 5.5u 0 2n
rusage trantime
wrdata ramp1.txt v(vdd) v(clk) v(xfix.en) v(xfix.xdut.vref) v(xfix.xdut.xcore.vbp) v(xfix.xdut.xcore.xdac_vbpc) v(xfix.xdut.xcore.xdac_boost) i(v.xfix.xsink.vsink) v(rprobe)

alterparam supply_rise=20u
reset
tran 2n 24.5u 0 2n
rusage trantime
wrdata ramp20.txt v(vdd) v(clk) v(xfix.en) v(xfix.xdut.vref) v(xfix.xdut.xcore.vbp) v(xfix.xdut.xcore.xdac_vbpc) v(xfix.xdut.xcore.xdac_boost) i(v.xfix.xsink.vsink) v(rprobe)
end
.endc
.end
