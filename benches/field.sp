* field.sp   Frequency through a field gap and under supply ripple
.include $ROOT/spice/tansy.spice
.include $ROOT/benches/fixture.spice

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* benches/field.py repeats these times and checks the saved supply against
* them.

.param code        = 16
.param vdd_low     = 1.1
.param vdd_high    = 1.32
.param gap_scale   = 0.7
.param over_scale  = 1.1
.param ramp        = 1u
.param gap_at      = 6u
.param gap_hold    = 13.1u
.param over_hold   = 3u
.param settle      = 1u
.param ripple      = 25m
.param fast_rate   = 13.56e6
.param fast_cycles = 41
.param slow_rate   = 320e3
.param tail        = 0.2u

.param over_at   = {gap_at + ramp + gap_hold}
.param back_at   = {over_at + ramp + over_hold}
.param ripple_at = {back_at + ramp + settle}
.param slow_at   = {ripple_at + fast_cycles/fast_rate}
.csparam stop    = {slow_at + 1/slow_rate + tail}

* The ripple is centred 25 mV inside the supply range, so that it never
* leaves 1.1 to 1.32 V at the slow (1.1 V) and fast (1.32 V) corners. The
* supply moves to that centre over the settling time before the ripple.
.param centre = {min(max(vdd, vdd_low + ripple), vdd_high - ripple)}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vsupply  supply 0 pwl(0 {vdd}
+                     {gap_at} {vdd}        {gap_at+ramp} {vdd_low}
+                     {over_at} {vdd_low}   {over_at+ramp} {vdd_high}
+                     {back_at} {vdd_high}  {back_at+ramp} {vdd}
+                     {ripple_at} {centre})

* The fast rate runs whole cycles and hands over to the slow one at a zero
* of both sines, which keeps the supply continuous.
bripple  vdd supply v = {ripple} * (u(time - {ripple_at}) - u(time - {slow_at}))
+                       * sin({2*pi*fast_rate} * (time - {ripple_at}))
+                     + {ripple} * u(time - {slow_at}) * sin({2*pi*slow_rate} * (time - {slow_at}))
vss      vss 0 0

* EN and TRIM are written against the supply, because the tag's logic that
* drives them runs from the same rail.
ven  en_drive vdd pwl(0 {-vdd} 0.2u {-vdd} 0.201u 0)
et4  t4 0 vdd 0 {floor(code/16)}
et3  t3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
et2  t2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
et1  t1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et0  t0 0 vdd 0 {code-2*floor(code/2)}

xfix vdd vss en_drive t4 t3 t2 t1 t0 clk tansy_fixture reference={iref}
+    scale1_at={gap_at} scale1={gap_scale} scale2_at={over_at} scale2={over_scale}
+    scale3_at={back_at} scale3=1 scale_ramp={ramp}

.save v(vdd) v(clk) v(xfix.xdut.xcore.xdac_boost) i(v.xfix.xsink.vsink)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n $&stop 0 2n
rusage trantime
wrdata field.txt v(vdd) v(clk) v(xfix.xdut.xcore.xdac_boost) i(v.xfix.xsink.vsink)
.endc
.end
