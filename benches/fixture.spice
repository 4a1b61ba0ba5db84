* ============================================================================
* fixture.spice   Bench surroundings of the TANSY macro
* ============================================================================

* IBIAS sink of kit NMOS, EN and TRIM through 2 kohm, CLK into a kit buffer
* and 20 fF. The reference current, its rise time, the moment at which it
* starts (delay, 0 by default) and its level before then (initial, 0 by
* default) are parameters, and so are up to three later moves of the
* reference (scale1 to scale3, below).

.subckt tansy_fixture vdd vss en_drive trim4_drive trim3_drive trim2_drive
+                     trim1_drive trim0_drive clk reference=1u rise=1n delay=0
+                     initial=0 scale1_at=1 scale1=1 scale2_at=2 scale2=1
+                     scale3_at=3 scale3=1 scale_ramp=1u

* reference sink
xsink  ibias vss tansy_sink reference={reference} rise={rise} delay={delay}
+      initial={initial} scale1_at={scale1_at} scale1={scale1} scale2_at={scale2_at}
+      scale2={scale2} scale3_at={scale3_at} scale3={scale3} scale_ramp={scale_ramp}

* source resistance
ren    en_drive    en    2k
rtrim4 trim4_drive trim4 2k
rtrim3 trim3_drive trim3 2k
rtrim2 trim2_drive trim2 2k
rtrim1 trim1_drive trim1 2k
rtrim0 trim0_drive trim0 2k

* macro
xdut vdd vss ibias en trim4 trim3 trim2 trim1 trim0 clk tansy

* clock load, on its own supply so that i(vdd) is the macro's
vload_supply load_vdd vss {vdd}
xload   clk_load clk load_vdd vss sg13g2_buf_1
cload   clk vss 20f

.ends

* ----------------------------------------------------------------------------
* IBIAS sink
* ----------------------------------------------------------------------------
* A low-voltage cascode mirror. The kit's long NMOS have a low output
* resistance, so the mirror devices keep a Vds near 0.2 V on both sides and
* the cascodes take the pin's swing. Within 1% of the reference from 0.3 to
* 1.0 V at tt, ss and ff, -40 to 85 C. vsink measures the current delivered.
* mm_ok=0 keeps the sink out of the macro's mismatch draw, because a bench
* reference does not share the macro's device mismatch. Both reference
* sources stay at initial until delay and then move to the reference over
* rise; with the default delay of 0 the repeated first point leaves them as
* they were. An operating point sees initial, so a bench that starts from
* one (.noise, .ac) sets initial to the reference.
* From scale1_at the reference moves linearly over scale_ramp to scale1
* times its value, and on in the same way at scale2_at and scale3_at. The
* moves default to 1 s and later with a scale of 1, beyond the end of every
* bench, so a bench that sets none of them sees the sink as before.

.subckt tansy_sink ibias vss reference=1u rise=1n delay=0 initial=0
+                  scale1_at=1 scale1=1 scale2_at=2 scale2=1 scale3_at=3 scale3=1 scale_ramp=1u
iref_source  vss ref_d pwl(0 {initial} {delay} {initial} {delay+rise} {reference}
+                          {scale1_at} {reference} {scale1_at+scale_ramp} {reference*scale1}
+                          {scale2_at} {reference*scale1} {scale2_at+scale_ramp} {reference*scale2}
+                          {scale3_at} {reference*scale2} {scale3_at+scale_ramp} {reference*scale3})
icas_source  vss cas   pwl(0 {initial} {delay} {initial} {delay+rise} {reference}
+                          {scale1_at} {reference} {scale1_at+scale_ramp} {reference*scale1}
+                          {scale2_at} {reference*scale1} {scale2_at+scale_ramp} {reference*scale2}
+                          {scale3_at} {reference*scale2} {scale3_at+scale_ramp} {reference*scale3})
xref_c       ref_d cas ref_x vss    sg13_lv_nmos w=4u l=4u ng=1 m=1 mm_ok=0
xref_m       ref_x ref_d vss vss    sg13_lv_nmos w=2u l=8u ng=1 m=1 mm_ok=0
xcas_bias    cas cas vss vss        sg13_lv_nmos w=0.6u l=8u ng=1 m=1 mm_ok=0
vsink        ibias sink_d 0
xsink_c      sink_d cas sink_x vss  sg13_lv_nmos w=4u l=4u ng=1 m=1 mm_ok=0
xsink_m      sink_x ref_d vss vss   sg13_lv_nmos w=2u l=8u ng=1 m=1 mm_ok=0
.ends
