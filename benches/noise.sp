* noise.sp   Period jitter estimate from .noise at the ramp crossings
.include $ROOT/spice/tansy.spice
.include $ROOT/benches/fixture.spice

* KLU stops .noise, and the last solver option of a deck wins over the
* header's klu.
.option sparse

* ----------------------------------------------------------------------------
* Case parameters
* ----------------------------------------------------------------------------
* held=0 lets the oscillator run for the transient. held=1 freezes it for
* the operating points, with ramp {crossing} held and the other ramp at 0 V,
* where its reset keeps it in the running circuit. trip=0 holds the ramp
* approach below reference, the mean VREF of the running oscillator, and
* trip=1 holds it at the trip point of its comparator.

.param code      = 16
.param held      = 0
.param crossing  = 1
.param trip      = 0
.param approach  = 50m
.param reference = 0.4
.param feedback  = 0.02

vdd   vdd 0 {vdd}
vss   vss 0 0
ven   en_drive 0 pwl(0 {held*vdd} 0.2u {held*vdd} 0.201u {vdd})
vt4   t4 0 {vdd*floor(code/16)}
vt3   t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2   t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1   t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0   t0 0 {vdd*(code-2*floor(code/2))}
xfix  vdd vss en_drive t4 t3 t2 t1 t0 clk tansy_fixture reference={iref} initial={iref}

xhold1 xfix.xdut.xcore.ramp1 xfix.xdut.vref xfix.xdut.xcore.set_n crossing_hold
+      held={held} active={crossing == 1} trip={trip}
xhold2 xfix.xdut.xcore.ramp2 xfix.xdut.vref xfix.xdut.xcore.reset_n crossing_hold
+      held={held} active={crossing == 2} trip={trip}

* ----------------------------------------------------------------------------
* Ramp hold
* ----------------------------------------------------------------------------
* Only the ramp nodes are held, so the bias chain, the resistor, its mirror
* and both comparators work as in the running macro. VREF's noise is taken
* on the approach, where the ramp is held still, as its 0.5 pF nearly holds
* it at high frequency, and both comparators sit at their rails. A comparator
* held in its linear range closes loops from its output back onto VREF,
* which put peaks between 0.5 and 6 MHz into VREF's noise that a crossing,
* over in about 30 ns, never builds up. At the trip point the ramp
* therefore follows VREF, so VREF noise is common to both comparator inputs
* and the output shows the comparator's own noise.
*
* At the trip point the ramp also takes 0.02 of the output's distance from
* half the supply. This loop holds the output within about 50 times the
* comparator's offset of half the supply, and with a loop gain of about 16
* it settles in a transient. Input-referred noise does not depend on the
* loop, because vhold sits at the same input as the comparator's own noise.
*
* The hold adds no noise, since its B source and rlink (noisy=0) are
* noiseless. An inactive hold ties its ramp to 0 V, and with held=0 it
* hangs on 1 Tohm.

.subckt crossing_hold ramp vref out held=0 active=0 trip=0
bhold  hold 0 v = active ? (trip ? v(vref) + feedback*(v(out) - vdd/2) : reference - approach) : 0
vhold  hold link dc 0 ac 1
rlink  link ramp {held ? 1m : 1t} noisy=0
.ends

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise

* running oscillator
tran 2n 4.5u 0 2n
rusage trantime
wrdata noise_transient.txt v(clk) v(xfix.xdut.vref) v(xfix.xdut.xcore.ramp1) v(xfix.xdut.xcore.ramp2)
+      v(xfix.xdut.xcore.set_n) v(xfix.xdut.xcore.reset_n)
meas tran running avg v(xfix.xdut.vref) from=2.5u to=4.5u
alterparam reference=$&running

* Newton's operating point of the held macro fails at the slow corner, and
* gmin and source stepping leave it with NaN. Every operating point below
* is therefore found by 5 us of transient from rest alone, which starts the
* bias as a supply step does.
alterparam held=1
foreach side 1 2
  if $side = 1
    set output = set_n
  else
    set output = reset_n
  end
  alterparam crossing=$side

  * VREF on the approach
  alterparam trip=0
  reset
  optran 0 0 0 10n 5u 0
  op
  print v(xfix.xdut.vref) v(xfix.xdut.xcore.ramp{$side}) v(xfix.xdut.xcore.$output) v(clk) > noise_approach{$side}_op.txt
  noise v(xfix.xdut.vref) v.xhold{$side}.vhold dec 20 100k 1g
  setplot previous
  wrdata noise_vref{$side}.txt onoise_spectrum

  * comparator at its trip point
  alterparam trip=1
  reset
  optran 0 0 0 10n 5u 0
  op
  print v(xfix.xdut.vref) v(xfix.xdut.xcore.ramp{$side}) v(xfix.xdut.xcore.$output) v(clk) > noise_trip{$side}_op.txt
  noise v(xfix.xdut.xcore.$output) v.xhold{$side}.vhold dec 20 100k 1g
  setplot previous
  wrdata noise_comparator{$side}.txt inoise_spectrum
end
.endc
.end
