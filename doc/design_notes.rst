.. ============================================================================
.. design_notes.rst   Design failures met on the way, with cause and fix
.. ============================================================================

=====================
TANSY Design Notes
=====================

1 Failures of the First Circuit
===============================

Each failure below was seen in a transistor-level run of the schematic of the
first circuit, either one bench at one corner with ``signoff sim`` or a bench
scratch deck run in ngspice. The figures describe the circuit as it stood at
that step, not the final one, whose figures are in the README. The notes keep
the cause and the fix so that the same slip is not made again.

1.1 CLK high while disabled
---------------------------

The first latch drove the CLK buffer from the inverted latch output, so CLK
sat at VDD with EN low and fell at the first comparator event. The buffer is
now driven from q, which the enable input of the latch forces low.

1.2 Cascode gate above the cascodes at start-up
-----------------------------------------------

VBPC was first taken from a PMOS diode from VDD with an NMOS sink mirrored
from VBP. At EN the sink carried nothing, so VBPC rose to VDD - \|Vth\| and cut
the VREF cascode off while the boost pulled VBP far down. VREF then jumped to
1.1 V and both comparators lost their input range. VBPC now comes from an
NMOS diode fed by a copy of 3/28 of the mirror current (108 nA at typical),
so it starts at VSS and follows VBP up (0.32 V at typical, 0.43 V at slow,
0.23 V at fast).

1.3 Mirror ratio against the gate length
----------------------------------------

A 5 um input diode against 20 um units gave a mirror ratio of 1.35 in weak
inversion at typical instead of 1.0, and VREF came out at 0.55 V. A diode at
L = 10 um and the units at L = 20 um agree within 0.3% over tt, ss, ff and
-40 to 85 C, so the input diode, the VREF branch and the 40-unit base use
L = 10 um. Only the bits, whose mismatch sets the steps, keep L = 20 um.

1.4 Boost stopped by its own sense device
-----------------------------------------

A sense copy at L = 20 um took its channel charge from the detector node
when VBP first moved, and stopped the boost at half level. The sense copy is
now 0.15/1 um.

1.5 Boost overshoot at the fast corner
--------------------------------------

With the boost device at 0.15/1 um, VBP fell 170 mV below its final value at
the fast corner before VREF, which lags by its RC and cascode, turned the
level device on. VREF reached 1.0 V before the first edge at code 31. The
boost device is now 0.15/4 um, which moves VBP slowly enough for the
detector. VREF then peaks 16% above its final value at fast and 50% at slow,
and the first edge stays under 0.5 us.

1.6 Leakage of wide switches
----------------------------

The 1 um IBIAS switch and the 0.5 um second stage of each comparator leaked
16 nA together at ff, 1.32 V, 85 C (46 nA in all). Both are now stacks, the
IBIAS switch of two minimum devices and the second stage with an enable
device in its source. The disabled current fell to 30 nA.

1.7 Time step of the benches
----------------------------

A 5 ns maximum step moved the typical frequency by 1% against a 1 ns step,
while 0.5 ns moved it by 0.13%. Every bench runs with a 1 ns maximum step.

1.8 Range centre
----------------

With a 0.53 pF MIM, f(1) at the fast corner was 1.999 MHz and left no margin,
while f(30) at slow was 13% above 2.00 MHz. The MIM was raised to 19.3 um
square, which brought f(16) at typical to 2.04 MHz. The range runs at
1.2 V and 27 C then left 2.8% above 2.00 MHz at code 30 in the worst slow
sample and 8% below it at code 1 at fast, so the MIM was set back to 19 um
square to centre the two margins.

1.9 Steps and the shared mismatch draw
--------------------------------------

With every bit unit at 0.3/20 um, the largest step in the mismatch samples
reached 2.50% at typical, from code 1 to 2, against the 2.5% limit. Bits 0
to 2 were first moved to units of two 0.3/40 um devices, which track the
0.3/20 um units within 0.7% over every corner and temperature. The samples
then showed steps from 0.6% to 1.5% at code 15 to 16 (1.7% nominal) and up
to 2.48% at code 0 to 1. The cause was the bit written as one device with
m: the kit's mismatch model draws the width error (4 nm one sigma) once for
all copies, so a 16-unit bit carried a 1.3% error of its own instead of
averaging sixteen. Every bit unit is now a separate instance, as it will be
drawn.

1.10 Time step failures at switching events
-------------------------------------------

ngspice stopped with 'timestep too small' in most range runs and in the trim
run, at a comparator event or at start-up, naming the node of the bench's
IBIAS sink (or the IBIAS pin with an ideal sink in its place). A larger
capacitor on that node, a gate filter for the sink, rshunt, a tighter
abstol, more Newton iterations and the trapezoidal method each moved the
failure or kept it. Inner nets without wire loads, above all the middle
nodes of the stacks in the latch and the enable gating, made it worse, so
every inner net now carries an estimated wire load of at least 0.5 fF in the
simulated schematic, as the main nets of the core already did.

Second-order Gear still stalled in 9 of the first 11 range runs after that.
Backward Euler (first-order Gear, 1 ns maximum step) ran through the four
stalled runs that were tried with it, and its frequencies lie within 0.1% of
the trapezoidal ones. The benches use it with up to 100 Newton iterations per
time point. A rerun of the whole deck with the trapezoidal method was meant
to take the stalls that were left; section 1.13 tells why it never did.

1.11 Run time of the sign-off
-----------------------------

With backward Euler and reltol = 1e-4, each trim run had taken more than 76
minutes of CPU time, and the whole signoff run had not finished after 80
minutes on 8 cores, against the 120 minutes that CI allows. The benches now run at ngspice's default reltol
of 1e-3, which in an earlier comparison at typical ran 30% faster and moved
the frequency by 0.1%.

1.12 Temperature of the drift reference
---------------------------------------

An ngspice ``reset`` reloads the deck's ``.temp``, so the drift bench's
reference runs first stayed at the corner temperature. The option is now set
after each reset.

1.13 Stalls left at reltol 1e-3
-------------------------------

The CI run of the configuration at reltol = 1e-3 failed: 9 of the 18 range
runs, two of the 12 drift runs (the first that signoff named: typical,
1.32 V, -40 C) and the reference run at slow stopped with 'timestep too
small'. Run again here, the reference run at slow stalled in both attempts;
the drift condition and the six range runs at typical, run again only with a
2 pF capacitor on the sink's gate, stalled too. The whole-deck rerun had
repeated each stall to the same time point, because ``method=trap`` with
the configuration's ``maxord=1`` is backward Euler again.

The stall is a Newton failure at the latch's regenerative edge: the raw
waveforms of the stalled drift run (code 16) end with ``q_x`` and ``q_n``
moving at 3 V/ns while ``reset_n`` crosses 0.6 V. The node that ngspice names
(the bench sink's gate ``ref_gate``) is only the first node of its list:
with that gate held by a voltage source the same run stalled naming ``trim1``,
a node at a constant 0 V. A 2 pF capacitor on the sink's gate, rshunt,
a larger gmin and a relaxed vntol and abstol each moved stalls in time and
kept some of them.

A stalled transient runs through when it is run again with reltol = 1e-4
(three of three stalls of the drift run at typical, 1.32 V and -40 C, with
the stalling sink capacitor in place). So every transient of a bench is now
followed by a check of its end time: one that ends early runs again with
reltol = 1e-4, then with the trapezoidal method at ``maxord=2``, and the run
fails when the third attempt ends early too. The runner adds these lines to
the deck that it writes in the run folder, and each bench prints
``stall_reruns``. The range bench runs in four transients of eight codes, so
that a rerun repeats 22 us and not 80 us. The trim deck holds the controller
through d_cosim, which a second transient in the same ngspice does not
restart, so it is run again as a whole in a fresh ngspice instead.

In the CI run of commit ccb6098 (``.ci/run`` on a clean clone, 8 cores),
17 transients in 12 of the 41 bench runs stalled once and ran through on
their second attempt, at reltol = 1e-4; none needed the third, and no trim
run stalled. The whole run took 55 minutes and ended with SIGNOFF OPEN.

2 Repairs after the Review of the First Circuit
===============================================

The review of the first circuit found a start-up with a second stable
state, a bench reference 10% off, a resistor 2% low and a sign-off too
costly for a two-core machine. The notes below give what was found on the
way to each repair, with the run that showed it. Figures are from the
schematic.

2.1 Bench sink with a low output resistance
-------------------------------------------

The first fixture sank IBIAS through an uncascoded kit NMOS mirror of
1/2 um, which gave 1.032 uA at 0.4 V, 1.073 uA at 0.5 V and 1.147 uA at
0.7 V on its drain at typical. A cascode alone did not fix it. With the
mirror devices at 2/8 um and cascodes of 4/1 um, a DC sweep of the pin from
0.3 to 1.3 V still moved the current by 0.8% at typical, because the mirror
devices sat at 0.19 V of Vds, near the edge of saturation, where the kit's
long NMOS have a low output resistance. Wider mirror devices were worse
(3 to 7% off), because the reference side's cascode then left triode too
late. The sink is now a low-voltage cascode mirror with 2/8 um mirror
devices, 4/4 um cascodes and a 0.6/8 um cascode bias diode fed from its own
copy of the reference. In scratch DC sweeps at tt, ss and ff, each at -40, 27 and
85 C, it stays within 0.55% of the reference from 0.3 to 1.0 V (0.90% at ff
and 85 C, 1.04% at 1.3 V, which the pin never reaches because VBP sits a
PMOS threshold below VDD). Every bench prints the current that it delivered
(``ibias_ua``).

2.2 Threshold resistor
----------------------

Eight rppd segments of 0.5 by 96 um gave 391 kohm at typical. A DC run of
one segment at 1 uA gave 507.8 ohm per um of length, so the segments are
now 98.2 um long. The eight in series read 400.06 kohm at typical and 1 uA
in a DC run with the body at VSS.

2.3 Unit groups and the shared width draw
-----------------------------------------

The kit's mismatch model scales the threshold and mobility errors with
the square root of m times W times L, but draws the width and length errors
once for an instance. An input diode of 28 copies written with m=28 carried
the width error of one 0.3 um unit. Each group of units is now one device
of the whole width with one finger per unit (ng), for example the bit 4
group as 4.8/20 um with ng=16. In a DC run at -40, 27 and 85 C it carried
the current of sixteen 0.3/20 um units within 1e-5, while one plain
4.8/20 um device carried 27% less, because the narrow-width effect is taken
per finger. The DAC went from 80 to 47 transistors, and the ``supply``
bench at typical from 59 s to 39 s with the same figures.

2.4 Bits switched off at their drains
-------------------------------------

A bit that was switched off left its units with no current path, so their
drains rose to VDD and the long units went into triode. Switching a bit on
or off then moved a large part of its channel charge through the gate onto
VBP, which holds about 550 um^2 of gate and recovers over microseconds. In
a scratch run of codes 0 to 7 at typical, 1.2 V, 27 C, each held 4 us, the
first whole period after the change to code 4 was 1.1% short of the settled
one, and the periods after codes 2, 5 and 6 still moved by 0.1 to 0.2%
two periods later. Each bit now has a second switch that takes its current
to VSS while the bit is off, so its units stay saturated and their drains
move by only a few hundred millivolts. In the same run the first whole
period after every change was within 0.1% of the settled one and every
later period within 0.01%. The dumped current adds at most 0.55 uA at code
0 and nothing at code 31, and nothing at all with EN low, because VBP then
turns the units off.

2.5 A reset undoes option lines
-------------------------------

An ``option`` line in a deck's control section before a ``reset`` has no
effect on the transient that follows, because the reset reloads the deck's
``.option`` line. Three variants of a stalled range run (trapezoidal,
second-order Gear, reltol 1e-4) written that way stalled at the same time
point as the original. With the option after the reset, each ran through.
Every bench now sets its options only through the configuration, and a
deck that must change one does it after the reset, as the drift bench does
for the temperature.

2.6 Accuracy of the bench setting
---------------------------------

``make accuracy`` simulates the whole macro at typical, 1.2 V and 27 C, at
codes 0, 16 and 31 for 10 us, with a reference setting (second-order Gear,
reltol 1e-4, largest step 0.25 ns) and with the setting under test, and
compares the mean frequency after 3 us. The benches of the first circuit
(backward Euler, reltol 1e-3, 1 ns) ran 0.130%, 0.199% and 0.258% fast,
outside the 0.2% that the comparison allows. The sweep in that target
showed that the tolerance matters more than the step: second-order Gear
at reltol 1e-3 was 0.38% off even at 1 ns. ngspice's default charge
tolerance (1e-14 C) is larger than reltol times the charge on any node of
the core, so the truncation-error control never shortened a step and the
largest step alone set the error. With trtol = 1 the control acts again.
The benches then ran second-order Gear at reltol 1e-4 with trtol = 1 and a
largest step of 4 ns (``tran 4n STOP 0 4n``), which agreed with the
reference within 0.021%, 0.039% and 0.055% at 1.86 CPU seconds per
simulated microsecond, against 3.28 for the first setting. After the stalls
of note 2.14 they run with a 2 ns largest step and KLU as the linear solver
(``tran 2n STOP 0 2n``). A 2 ns step was
within 0.014% at 2.13 s, and an 8 ns step within 0.156% at 2.07 s, because
the control then shortens more steps. The trim deck already ran at trtol = 1,
which ngspice sets for XSPICE devices, so ``xtrtol`` is not used there.

2.7 Solver stalls at the latch
------------------------------

The 'timestep too small' stops of the first circuit come from a Newton
solution that turns into NaN. In a run that reproduces one (typical,
1.32 V, -40 C, code 31, the first setting, a stop at 6.573 us), the first
failed attempt was a whole 1 ns step that contained the latch flip. Every
MOS still had finite biases after that attempt, and every one read NaN after
the retries, which cut the step by eight each time down to 1.25e-21 s. The
kit's PSP 103 model has no voltage limiting, so ngspice can't hold back a
runaway Newton step on these devices, and the node that ngspice names is
only the first unknown in its list. The gate noise node of the model, the
edges of the bench's sources and bare inner nets were each ruled out in
scratch runs. The first setting had no working step control (section 2.6),
so steps of a whole nanosecond ran through latch flips. With the present
setting the control shortens the steps at each flip. Twelve scratch runs of
7 us (codes 0, 16 and 31 at typical, 1.32 V, -40 C; ss at 1.2 V, 27 C; ff at
1.1 V, 85 C; ss at 1.1 V, -40 C) and the three runs of ``make accuracy``
gave no stall, where the first setting stalled in one of the twelve. Other
settings with step control still stalled now and then (second-order Gear at
reltol 1e-4 and 1 ns once at typical, code 31, 8.900 us), so the device or
matrix entry that first gives the NaN is not known.
===================================================
2.8 Comparator delay follows the slope
--------------------------------------

The comparator and latch delay td compresses the frequency steps only by the
part of it that does not follow the ramp slope. The figures in this and the
next two notes come from the schematic, in ``range`` runs with ``signoff sim``
and no mismatch at 1.2 V and 27 C, or in scratch decks of codes 0, 1, 30 and
31 run in ngspice with the same options and each period taken after the code
had settled.

With the comparator alone in the delay path, the step from code 0 to 1 was
2.349 % at slow (``range``, compression 6.02 %) and 2.33 % at typical in a
scratch deck, against 2.3 % wanted at every corner. The delay share s was
7.3 % at slow, and only about 0.8 of it compressed, because the first stage
is still switching while its output slews. A 5 fF load on the first stage
output added 15 ns at slow and moved the compression by 2.7 %, so it raised s
more than the compression. The latch now takes each comparator output through
a node that a current from VBP charges into a 2 um MIM, which adds about
15 ns that does not depend on the ramp slope. At slow the step fell to
2.228 % (compression 10.86 %) with s at 11.5 %.

With the latch buffers of note 2.14 and the 2 ns setting, ``range`` runs of
commit 0d7d2af with no mismatch (``signoff sim`` with ``--samples 0`` at
1.2 V and 27 C) gave the steps from code 0 to 1 in the table below, which
also gives the spread of the six mismatch samples at each corner in the
``.ci/run`` of the same commit on a clean clone.

==========  ===============  ===========  ================  ==================
Corner      Step 0 to 1,     Compression  Step 0 to 1, six  Largest step, six
            no mismatch                   samples           samples
==========  ===============  ===========  ================  ==================
typical     2.212 %          11.50 %      2.183 to 2.223 %  2.194 to 2.223 %
slow        2.224 %          11.03 %      2.193 to 2.235 %  2.207 to 2.249 %
fast        2.156 %          13.78 %      2.136 to 2.169 %  2.136 to 2.169 %
==========  ===============  ===========  ================  ==================

2.9 Range centre after the added delay
--------------------------------------

The added delay took f(30) at slow to 1.93 MHz with the 19 um MIM. The MIM
is now 18 um square, which gives f(30) = 2.144 MHz at slow (7.2 % above
2.00 MHz) and f(1) = 1.872 MHz at fast (6.9 % below it).

2.10 Leakage of the long inverter
---------------------------------

The first inverter after each delay node used a 0.15/1 um NMOS to limit the
current through it on the slow edge. The long device has a low threshold and
raised the latch's disabled current from 10.5 nA to 22.6 nA at ff, 1.32 V and
85 C (``leakage``, 39.4 nA in all). The NMOS is now a stack of two minimum
devices, while the PMOS keeps L = 1 um to limit that current. The latch
leaks 11.0 nA and the macro 27.8 nA.

2.11 Second stable state at power-up
------------------------------------

The new ``startup`` bench was first run on the unchanged DAC, with the
first circuit's bench setting. At typical, with the supply ramped to 1.2 V in
20 us and EN tied to it, the boost stayed on: VBP 0.0153 V, VBPC 0.8231 V,
VREF 0.1253 V, and a period of 505 ns against 684 ns after an EN step, so
``settle_pct`` read 26.5% and ``state_pct`` 162%. At slow with the same ramp
CLK stopped, with VREF and VBP near 0.3 mV. With VBP low, the cascode-bias
copy lifts VBPC to about 0.82 V and starves the cascodes of the input diode
and of the VREF branch, so neither VBP nor VREF can recover. An NMOS of
0.15/0.13 um now holds VBPC at VSS while the boost is on. Whenever the boost
runs, both cascodes are then on, VBP carries IBIAS plus the boost current,
VREF rises above its level and the detector ends the boost. With EN low its
gate is at VSS and VBPC already is, so it adds no leakage (27.205 nA in the
``leakage`` bench at fast before and after).

2.12 A clamp referred to VBP is too weak
----------------------------------------

The repair first proposed was a PMOS from VBPC to VSS with its gate on VBP.
In a DC run with VBP held at 0 V it held VBPC at 0.636 V at tt, and at
0.700 V at ss, -40 C and 1.1 V, where the diode's cascode then passed only
55 nA. With its well on its source and 1 um wide it still left 0.572 V. The
clamp needs its own \|Vgs\| and the cascode's below VDD, which does not fit at
1.1 V and ss cold, and its threshold rises with the body effect. The review
of the scheme (design review, section 3) reached the same result with a
reduced DAC, and the NMOS of note 2.11 replaced it.

2.13 Late boost after a fast supply ramp
----------------------------------------

With supply ramps of 100 and 300 ns at slow and EN tied to the supply, the
first edge came 1.307 and 1.216 us after the supply reached 1.1 V (scratch
runs). The detector node det is precharged only while EN is low, so with EN
following the supply it sat near 0.4 V between two devices that were both
off, and the boost waited about 0.5 us for IBIAS to move VBP. A 2.6 um square
MIM (about 10 fF) from det to VDD now lifts det with the supply, so the boost
starts at once. The first edge then came 0.875 us after a 100 ns ramp,
0.820 us after 300 ns and 0.629 us after 1 us. The MIM raised VREF at the
first edge at slow from 100.4% to 104.8% of its final value.

2.14 Stalls at the latch inputs
-------------------------------

With the setting of note 2.6, the first whole run of the sign-off still
stalled in five of its 41 runs, every one at the fast corner (drift at 1.1 V,
range samples 3, 5 and 6). The second, with KLU as the linear solver and the
delay of note 2.8, stalled in two (range at typical, sample 1, 6.871 us, and
trim at slow, 162.7 us). Each stall that was read back came at a latch input
that was crossing its threshold slowly: the comparator output at 0.11 to
0.13 V/ns into the NAND latch, later the delay stage's output at 0.31 V/ns,
with q just leaving 0 V and steps of 0.4 to 4 ns. While a cross-coupled latch
sits near its switching point, its loop gain passes through one, and a step
that is long against its node capacitance leaves ngspice a nearly singular
Newton matrix. Largest steps of 2 and 3 ns stalled as often at the fast
corner, 2 fF on the sink's nodes only moved the stall, and KLU alone mended
three of five runs in one test. Two minimum inverters now buffer each latch
input, so the latch sees an edge of a few V/ns. A scratch copy of the stalled
range run with the buffers, and one with 20 fF on q and q_n instead, both ran
through. The first ``make crossings`` with the buffers ran its 32 start-up
and leakage runs without a stall. The buffers add 2.5 nA to the disabled
current at the fast corner (30.26 nA in all).

The buffers did not end the stalls. The first ``.ci/run`` on a clean clone
with them (commit bf8ba7e) stalled in four of its 41 runs: two ``iref`` runs,
one ``range`` run (typical, sample 5, 5.414 us) and the ``trim`` run at slow,
three times (17.308 and 78.448 us and once more). Read back, the trim stall
at 17.308 us came where the latch's delay node, a straight ramp at 0.18 V/ns,
crossed the threshold of its inverter. The ramp has no curvature, so the
truncation-error control let the step grow from 0.7 to 3 ns just as the
inverter, its buffers and the latch switched within one step. An iteration
limit of 5, 40 or 100 per time point stalled at the same point, while
rshunt = 1e11, rshunt = 1e9 or a tighter vntol and abstol each ran past it,
which shows only that any change moves the stall.

Because no stall-free setting is proved, each deck runs through
``benches/run_deck.py``. It runs the plain deck and, only after a stall, runs
it again with reltol 0.9e-4, then with a largest step of 1 ns, then with both
1 ns and reltol 0.8e-4, each at least as accurate as the setting that
``make accuracy`` checks. It keeps each stalled log for the cost count,
reports the stall in its own words with the time and the log's name, prints
``stall_reruns``, and fails the bench if the last attempt stalls too. The
trim bench uses the same reruns. In the CI run above, the runner still
passed ngspice's own message through, which signoff read as a failed run,
so the range run that its first rerun had mended was voided.

The trim deck of the slow corner, which had stalled at 17.308 and 78.448 us
with a 4 ns largest step, ran 100 us without a stall with 2 ns (346 CPU
seconds, beside a full signoff run) and with 1 ns (394 s). Since a shorter
step cuts the length of each step through a threshold, every bench now runs
with a largest step of 2 ns, which ``make accuracy`` had shown within 0.014%
of the reference at 15% more CPU on a quiet machine.

The ``.ci/run`` of commit 0d7d2af (2 ns for every bench) ended with SIGNOFF
OPEN and exit 0, but after 53 minutes on 8 cores. Two range runs at fast
(samples 3 and 4) stalled at 4.494 and 5.306 us and ran through on their
first rerun. The trim run at fast stalled at 209.4 us, then at 193.6 us with
reltol 0.9e-4, and ran through with a 1 ns step on its third attempt, which
cost 85 CPU-minutes for that one run. The same deck stalls at the same time
point on every run of the same commit, so a stall is not chance from one run
to the next, but any change to the circuit or the setting moves it. The trim
search now runs with a 1 ns largest step from its first attempt, which
``make accuracy`` holds within 0.011% at 11% more CPU than 2 ns, and reruns
with reltol 0.9e-4, then 0.8e-4, then a 0.5 ns step.

2.15 Cost of the sign-off
-------------------------

The first circuit's sign-off took 461 CPU-minutes. The table below gives
the cost of each bench in the ``.ci/run`` of commit e618b0c on a clean clone
(8 cores, 21.5 minutes in all), made by ``doc/cost.py`` from the simulated
time and the CPU seconds of the transients that each run printed, stalled
attempts included.

=========  ====  ==================  ====================  ===========
Bench      Runs  Simulated us a run  CPU s a simulated us  CPU minutes
=========  ====  ==================  ====================  ===========
drift      12    15.0                3.66                  11.0
iref       3     16.5                3.82                  3.1
leakage    1     3.0                 1.57                  0.1
range      18    52.4                5.11                  80.4
startup    3     57.5                2.93                  8.4
supply     1     12.0                4.39                  0.9
trim       3     230.0               5.02                  57.8
all        41    2050 in all         4.73                  161.6
=========  ====  ==================  ====================  ===========

The sum is over the 150 CPU-minutes that the schematic may take. Eight runs
shared the machine's eight hardware threads, and the same range run alone
on the idle machine took 4.09 CPU seconds a simulated microsecond against
5.11, so about a fifth of the sum is that sharing. The cuts that were made,
each measured on one bench first, are listed below.

- Unit groups as finger devices: the DAC from 80 to 47 transistors, the
  ``supply`` bench from 59 to 39 s (note 2.3).
- Current-steering bits, so each code is held 2.2 of its periods rather
  than 2.4 us, and lead-ins of 1.5 us: a range run from 88.8 to 52.4 us.
- Drift codes 0, 16 and 31 in one run per condition: 42 to 15 us.
- One trim run, 230 us, with no rerun unless it stalls.
- Second-order Gear at reltol 1e-4 and trtol 1 in place of backward Euler at
  1 ns, chosen by accuracy first (note 2.6).

Two changes raised the cost again. The delay and buffers of notes 2.8 and
2.14 added 20 transistors and two MIMs to the latch, and their slow ramps
shorten the steps. The trim search runs at a 1 ns largest step because it
stalled at 2 and 4 ns (note 2.14), which ``make accuracy`` put at 11% more
CPU. Cuts not made yet: range holds of 2.05 in place of 2.2 periods (7%),
the range in one transient with one lead-in (9%), and a trim search at 2 ns
once its stalls are understood (10%). The budget stands in
``signoff/pending`` with its figure.

3 Failures of the Drawn Core
============================

The core was drawn by ``layout/tansy_core.tcl`` and extracted for
capacitance (``make layout``). The failures below were seen in runs of the
extracted core at typical with ``signoff sim``, each bench on its own.

3.1 Start-up lost after a 50 ns EN drop
---------------------------------------

The first extraction failed ``startup_drawn`` at typical. After the 50 ns
EN drop only three CLK edges followed in 4 us, and the first came 1.2 us
after EN. While EN was low, VREF rose from 0.40 to 0.65 V. The clamp pulls
VBPC to VSS, so the VREF cascode turned fully on and the charge on its
source node (``xdac_ref_d``, about 100 fF of extracted wiring against 1 fF
in the schematic) ran into VREF. When EN returned, VREF was still near
0.5 V, the level device held ``det`` low and the boost never ran, so VBP
came down from 1.1 V on the input diode's 1 uA alone. A first cut of the
wiring made it worse: ``det`` ran beside ``en_n`` and ``boost_n`` for the
whole height of the core (25 fF and 29 fF), and the falling ``en_n`` pulled
``det`` low at the EN edge.

An NMOS (``Mvref_clear``, minimum size) now pulls VREF to VSS while EN is
low, in the schematic and the layout alike, so the detector arms after any
drop. ``det`` is wired as an analog net, with its spine over its own
devices and its tracks behind the supply tracks. The EN drop of 50 ns then
gave its first edge 0.559 us after EN, and the worst case of the bench was
the 1 us supply ramp at 0.673 us.

3.2 Ramp nodes through a shared corridor
----------------------------------------

The first cut took every net that left its row through a Metal2 spine in a
corridor on the west edge. The ramps then carried 34 and 48 fF of wiring,
with 18 fF between them, and the comparator outputs 25 fF each to the
reset lines of the other half. Each net now has its spine over its own
devices, the rows of the cascodes, comparators and capacitors share one
axis, and the ramp and VREF devices of the start-up sit in the cascode
row. After the later moves of notes 3.3 and 3.6 the ramps carry 16.4 and
20.0 fF and VREF 18.3 fF, and the largest coupling from a logic net is
0.23 fF on a ramp and 2.2 fF on VREF, both from EN, which is static while
the oscillator runs (``layout/parasitics.py``, printed by ``make layout``).

3.3 Comparator and latch delays on the drawn wiring
---------------------------------------------------

The first range run of the extracted core at typical gave 1.59 MHz at code
16 against 2.06 MHz on the schematic. The comparator outputs and the nodes
of the latch input delays carried 10 to 35 fF of wiring where the
schematic had estimated 1 to 3 fF. A probe deck at code 16 (6 us, typical)
timed each stage from the ramp's crossing of VREF. On the schematic,
``set_n`` fell after 22 ns and ``set_db`` after 41 ns. On the extracted
core they took 41 and 73 ns once the delay stages had rows of their own
with each stage beside the next (before that, with the delays in one long
row, 41 and 173 ns to the later edge of ``set_db``).

Both comparators now have 0.68 um tail and second-stage sources (0.4 uA
each, from 0.2 uA), and each latch input delay a 2.6 um source (about
0.75 uA, from 0.3 uA), so that each stage slews its drawn load as it
slewed the estimate. The probe then gave 28 and 41.6 ns. The remaining
1.6 fF of wiring on each ramp and the slower latch edges left code 16 at
1.986 MHz, and the timing MIMs went from 18 to 17.6 um square, which gave
2.062 MHz. The enabled current rises by about 1.2 uA. The wire loads that
the schematic simulates were set to the extracted wiring of each net
(``spice/wires/``, written by ``layout/wires.py``).

Without mismatch, the range runs of the extracted core (1.2 V, 27 C) gave
a step from code 0 to 1 of 2.140% at typical, 2.054% at slow and 1.925% at
fast, the largest step 2.180%, 2.290% and 2.114%, f(1) at most 1.8428 MHz
(fast) and f(30) at least 2.1211 MHz (slow). These were single runs with
``signoff sim``, six at a time on the machine.

3.4 Cost of the drawn core
--------------------------

Magic extracts 300 devices from the core: 242 MOS and 5 MIMs for the
schematic's 134 MOS and 5 MIMs, with each of the 117 unit fingers of the
nine mirror devices on its own, and 53 dummies. ``layout/merge.py`` writes
each finger group as one device and drops the dummies, so the netlist that
the rows simulate had the schematic's 139 devices and, in that build, 819
wire capacitors (816 in the final one). The probe deck of note 3.3 (6 us, code
16, typical, one run at a time on an idle machine) took 25.4 s of
transient CPU on this netlist and 25.9 s on the schematic with its wire
loads, and the same deck with every coupling under 0.5 fF moved to VSS
took as long, so the wire capacitors add nothing that could be measured.
Device evaluation took 39 of 45 s in a run under load. After the changes
of notes 3.3 and 3.6, the same deck took 30.1 s on the extracted core
against 23.7 s on the schematic of commit c8f3a9a, before those changes,
with 8674 against 7523 accepted time points and 2828 against 2250
rejected ones (one run each, idle machine). The drawn core thus costs
about a quarter more a simulated microsecond than the first circuit did,
from more time points and somewhat more work for each. The cost of the
whole sign-off is in the README's counted table.

3.5 First code of each range run read before the bias settled
-------------------------------------------------------------

With six mismatch samples at slow (1.2 V, 27 C), two range runs of the
extracted core gave a step of 2.740% and 2.704%, both from code 7 to 8, and
every sample's largest steps fell on codes 8, 16 and 24, the first code of
each run. Held on its own for 7 us, code 8 of the worst sample was 1.82%
above code 7. VBP carries 0.87 pF of extracted wiring besides about 4 pF of
mirror gates, and after the boost the period settled to -0.89% at 2.2 us
after EN, -0.20% at 2.8 us and -0.04% at 3.5 us, while the range run read
its first code from the period that ended 2.2 us after EN. The lead of
every range run went from 1.5 to 2.5 us, so that period ends about 3.5 us
after EN, and the six slow samples then gave a largest step of 2.223% to
2.239% (``signoff sim``, range, slow).

The four runs of eight codes, each with its own lead, then cost 56.4 us of
simulation a sample. The range now runs all 32 codes in one transient with
one lead: bits 2 to 0 come from one pulse train a group in series, bits 3
and 4 from two PWL sources, and the script checks the code at the middle
of every hold. A sample takes 48.6 us at slow, and codes 8, 16 and 24
follow a real code change instead of a start-up. The holds were set for
the slow corner, where the codes run slowest. At 1.2 V and 27 C the codes
of the extracted core ran 17% faster at typical and 37% faster at fast, so
the holds there are 0.87 and 0.76 of the slow ones (``hold_scale`` in
``benches/bench_io.py``), still 2.2 periods of each group's slowest code.
The six fast samples with the shorter holds gave a largest step of 2.133%
to 2.160% (``signoff sim``, range, fast).

The core's own configuration ran the whole startup bench a second time on
the same extracted core. Its startup bench now runs the EN steps and drops
only (``ramps=0`` on its command line), which is what ``startup_drawn``
judges, and the supply ramps run once, in ``signoff/tansy.toml``. With
these cuts the CI run of commit 5d49ef8 counted 186.0 CPU-minutes of
``signoff run`` on ``signoff/tansy.toml`` and 6.6 on the core's
configuration, faults included, against 197.7 on ``signoff/tansy.toml``
alone in the CI run of commit 042ed41 before them, and ``.ci/run`` took
28.4 minutes against 30.5. Range runs with no mismatch on the tree of
commit 5d49ef8 gave a step from code 0 to 1 of 2.194% at typical, 2.230%
at slow and 2.147% at fast, the largest step at each corner.

3.6 Start-up tail after the boost
---------------------------------

The first ``.ci/run`` of the drawn core (commit c14c77b) failed
``startup_settle`` at typical (2.228%) and fast (3.671%), both in the EN
step at code 31. The period after EN started 11% short and came within 2%
only at the fourth period. VBP fell to 0.642 V against 0.721 V at
typical, because VREF lags the mirror current through the extracted
capacitance of the VREF copy's source node (``xdac_ref_d``, about 200 fF of
wiring), so the level device ended the boost late. While VBP recovers,
the comparator and latch delays, which are biased from it, run short.
A stronger level device (0.3 to 0.9 um) changed the third period only from
-2.22% to -2.00%. A slower boost, probe decks at code 31 with the boost
NMOS at 4, 6, 8 and 12 um long, gave third periods of -2.22%, -1.40%,
-0.91% and -0.33% at typical and first edges of 0.524, 0.610, 0.676 and
0.775 us. The boost NMOS is now 0.15/8 um. The startup bench then gave at
typical, slow and fast a worst first edge of 0.686, 0.809 and 0.570 us, a
worst later period of 0.911%, 0.561% and 1.545% and a bias state within
0.04% (``signoff sim``, startup, on ``signoff/tansy_core.toml``).

4 Model, Controller and Flow
============================

4.1 Model fast by lumped leaf wiring
------------------------------------

The first model bench (``signoff sim``, model, typical) put the model
1.47%, 1.88% and 1.56% above the extracted core at codes 0, 16 and 31. The
ramp times agreed within 0.7 ns, but the delays from a ramp's crossing to
the other ramp's steering edge were 42.8 and 47.4 ns in the extracted core
against 39.9 and 41.8 ns in the block run at the same slope (copies of the
bench's two decks, run by hand at code 16 with the ramps and phases
saved). The leaf schematics
carried each net's extracted wiring lumped to VSS, and the layout couples
the slow nodes of the latch delays to fast nets (1.2 fF from ``rst1`` and
1.9 fF from ``reset_n`` onto ``reset_slow``, each of some 11 fF). A copy of
that run's deck, edited by hand in a scratch folder (not kept) to place the
extracted couplings of every leaf between their nets, gave 43.5 and
48.4 ns. ``layout/wires.py`` now writes every coupling of
0.25 fF or more between two nets of one leaf as a capacitor between them,
lumps the rest and leaves those couplings out of the core nets' lumps.
The model then came within 0.70%, 1.09% and 0.73% at typical, slow and
fast (``signoff sim``, model, each corner).

4.2 Block runs set the latch at EN
----------------------------------

The first block run held ramp 1 at mid-ramp from time zero. VREF is held at
VSS while EN is low, so the comparator saw the ramp above VREF as EN rose,
set the latch and left every later ramp out of step with the phases, with
60 uA through the reset switch into the forced ramp. The ramp now stays at
0 V through the start-up, as in the core, and moves to mid-ramp only for
the table of code currents. The first estimate of the start-up time also
counted the crossing at EN, where ramp and VREF are both at 0 V. It now
counts a crossing only after VREF has risen 50 mV above the ramp.

4.3 Bias tail in the current table
----------------------------------

After the boost, VBP overshoots and settles with a time constant of about
0.45 us at slow, so the DAC's current still fell by 0.1% in every 100 ns at
2.7 us. The bits are differences of codes held 0.4 us apart, and the drift
put 1 to 2 nA on each of them. VREF follows the same tail within 0.1%, so
each code's current is now taken against VREF in its own window and
referred to VREF in the first window. Holding each code 0.8 us instead of
0.4 us moved no bit by more than 0.2% at slow after that.

4.4 Code currents do not add at slow
------------------------------------

At slow (1.1 V, -40 C) code 31 drew 0.9% less than the sum of the base and
the five bits, because the larger current leaves the units less headroom
under the steering switch and cascode. The model sums the bits, so it runs
1.163% fast at code 31 at slow in the CI run of commit 8816071, the largest
of its nine errors. Longer holds
gave the same figure. The sum is kept, because every code of the model
comes from the same six currents and the error stays within the 2% of the
specification.

4.5 Count bus into the search logic
-----------------------------------

The flow's netlist showed the bits of the oscillator-domain count feeding
comparison gates ahead of the gating by the returned window, so a count
that moved while the window was open could have reached a tclk flop as a
glitch near its edge. The count now goes into a tclk register with no
logic in front of it (``count_held``), and the search reads that register.
The flop that stored which neighbour was measured first had no effect on
the pick, because the pick compares the sum of both counts, and it is
gone. The decision still comes on the same tclk edge, so the search's
timing is unchanged.

4.6 Supply budget out of reach
------------------------------

The enabled current is 5.496 uA at typical and code 31 against the stretch
budget of 4.5 uA (``signoff sim``, supply, typical, on the extracted core of
commit a15e850). The reference that the tag sinks from IBIAS takes 1.00 uA,
its copy into the 400 kohm resistor 1.00 uA and the charging current
1.26 uA, which the specification sets at I0 (0.72 + 0.018 code). These
3.26 uA leave 1.24 uA for the comparators, the latch, the cascode bias and
the start-up circuit, and the latch charges its phase, reset and clock nets
and passes the crowbar current of its delay inverters. Three attempts on
the extracted core, each with the schematic and the layout changed alike,
are listed below. Each is a patch against commit a15e850, clean in the
kit's KLayout deck and in LVS, with the capacitor plates 0.4 um apart as at
that commit, which M5.f forbids and the deck does not report (datasheet
section 9), run with ``signoff sim`` supply at typical and range at slow at 1.2 V
and 27 C without mismatch. The patches, the commands and the printed
figures are kept in ``records/attempts/attempts.toml``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Attempt
     - Supply (uA)
     - f(1) slow (MHz)
     - f(30) slow (MHz)
     - Step slow (%)
   * - Comparator tail and second stage at half current (0.34 um)
     - 5.128
     - 1.2868
     - 2.0322
     - 2.180
   * - The same, and the latch delay sources at half current (1.3 um)
     - 5.030
     - 1.2358
     - 1.9084
     - 2.102
   * - Comparators at a quarter of their current (0.17 um)
     - 4.906
     - no result
     - no result
     - no result
   * - As built (commit a15e850)
     - 5.496
     - 1.3287
     - 2.1229
     - 2.221

With the comparators at a quarter of their current the range bench stopped
at code 24, whose hold of 1.15 us then held a single rising edge and so no
whole period. At the slow corner's own 1.1 V and -40 C the same attempt gave
f(1) = 1.2263 MHz, f(30) = 1.8491 MHz and a largest step of 2.015 %.

Every cut lengthens the comparator and latch delays, so f(30) at slow
falls below 2.00 MHz, a binding row, before the supply comes near 4.5 uA.
The first attempt keeps f(30) at 2.032 MHz without mismatch, and the six
samples at slow of the CI run of commit cfeac17 lay from 0.020 MHz below to
0.032 MHz above their nominal, so it would spend the margin of a binding
row to save 0.37 uA and still draw 5.13 uA. The budget stays
printed and unmet. Meeting it needs a latch with less switched charge, a
later architecture change with its own review.

4.7 Reference-current shift with a bias from IBIAS
--------------------------------------------------

A 30% move of the bench reference moves the frequency by 7.695% at fast
against the stretch limit of 1% (``signoff sim``, iref, fast, on the
extracted core of commit a15e850). The ramp term does not depend on Iref,
but the comparator and latch delays are biased
from VBP, so they scale as 1/Iref. With a delay share a of the half period,
Iref at 0.7 of nominal moves the frequency by about a (1/0.7 - 1) = 0.43 a,
and a is about 18% (45 ns of 245 ns at code 16). The limit of 1% needs a
below 2.3%, but the steps stay below 2.5% only with the compression that
the delay gives (DR-4, at least 5%), which puts the shift at 2.1% or more
with every bias taken from IBIAS. Three attempts on the extracted core,
each with the schematic and the layout changed alike, are listed below.
Each is a patch against commit a15e850, clean in the kit's KLayout deck
and in LVS, with the capacitor plates 0.4 um apart as at that commit
(datasheet section 9), run with ``signoff sim`` iref at fast (1.32 V, 85 C) and range at slow and fast
(1.2 V, 27 C), without mismatch, and kept with its commands and figures in
``records/attempts/attempts.toml``. The latch's delay capacitors are
already at the 2 um minimum of the kit's Magic generator, so the delay was
cut by current only.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Attempt
     - Shift fast (%)
     - f(1) fast (MHz)
     - f(30) slow (MHz)
     - Step slow (%)
   * - Comparator tail and second stage at twice their current (1.36 um)
     - 6.880
     - 1.8858
     - 2.1806
     - 2.247
   * - Latch delay sources at twice their current (5.2 um)
     - 6.450
     - 1.9110
     - 2.1986
     - 2.263
   * - Both
     - 5.613
     - 1.9615
     - 2.2612
     - 2.300
   * - As built (commit a15e850)
     - 7.695
     - 1.8422
     - 2.1229
     - 2.221

Doubling both bias currents cuts the shift only to 5.61%, because part of
the delay is the latch's own logic, which does not follow IBIAS, and the
doubling adds current against the supply budget of section 4.6. It also
lifts f(1) at fast to 1.962 MHz without mismatch, where the six samples at
fast of the CI run of commit cfeac17 lay up to 0.035 MHz above their
nominal, so the binding range_low would be at risk. The
row stays printed and unmet (DR-9). A comparator and delay bias that does
not follow IBIAS is an architecture change with its own review. The drawn
bias change of note 7.3 met the row at every corner (at most 0.646% in its
second state), but it is not adopted, so the built core's figure stands.

4.8 Sign-off cost with the model, controller and flow
-----------------------------------------------------

The first CI run with the model, the controller's benches, the flow and all
four faults (commit 48f1641) ended with SIGNOFF PASS on both
configurations but took 217.9 and 7.3 CPU-minutes of ``signoff run`` and
35.0 minutes in all, against 200 and 30. Every bench ran 14 to 29% slower
a simulated microsecond than in the CI run of commit cfeac17 on the same
extracted core (6.27 against 5.35 seconds of transient time over all
transients), so a run can vary by a fifth on this machine. The trim search, the longest run
and the one that sets the wall time, now takes the 2 ns largest step of
the other decks, which ``make accuracy`` holds within 0.011% of the
reference. At the three corners it ran without a stall in 1176, 1176 and
1212 CPU seconds against 1348 to 1393 s with 1 ns in the run of commit
cfeac17, and found codes 14, 25 and 6 (``signoff sim``, trim, each corner,
on the tree of commit 48f1641 with the change). At typical the 1 ns run had
kept code 15, the neighbour, as the count's resolution allows. The drift
bench's holds now scale with the process as the range bench's do, which
shortens a run at fast from 15.0 to 12.1 us, and the model bench runs its
three codes after one EN step. ``.ci/run`` runs both configurations at
once. The CI run of commit 8816071 then took 162.3 and 6.8 CPU-minutes of
``signoff run``, 169.0 together, and 25.0 minutes in all, with 4.93
seconds of transient time a simulated microsecond over
``signoff/tansy.toml``. The transient times that ngspice prints include
time spent waiting for a core, because in the final run (commit 7d4d519)
they added up to more than the machine's busy time from ``/proc/stat``,
156 CPU-minutes over the whole ``.ci/run`` of 23.4 minutes. The next runs,
on commits 01d8fe7 and d712067 with the same benches and circuits, ran the
benches up to 46% slower and took 30.3 and 30.5 minutes and 204 and 212 busy
CPU-minutes, just over the aims. The margin that a slow pass of this machine needs would take another
cut of about a fifth of the work, in the trim search or the range bench,
which has not been made.

5 One-Shot Start-Up Boost
=========================

The boost of the drawn core ended when VREF turned on an NMOS level device
against a small copy of the mirror current. It had no memory, so it fired
again whenever IBIAS fell below a trip current that the NMOS threshold set,
from 0.16 to 1.03 uA over the crossings (RV-8), and its re-firing was also
what pulled the bias out of its second stable state (RV-1). The new boost
has a start diode that takes IBIAS while the boost runs, a boost current
of four times a copy of IBIAS, a trip near half of IBIAS, a latch that
holds the trip until EN falls, and a guard that pulls VBPC to VSS whenever
it rises above VBP. The failures below were met while it was designed, in
probe decks of the whole macro on the extracted core with the new devices
edited in and estimated wiring, run in ngspice outside signoff and not
kept, and in ``signoff sim`` startup runs on the drawn layout. Each figure
is from the extracted core.

5.1 Start diode in strong inversion
-----------------------------------

The first start diode was two of the DAC's 0.3/10 um units, which carry
36 nA each in the input diode. With all of IBIAS in them they ran in strong
inversion, their gate sat at 0.29 V at typical and the bench's sink had no
headroom. The start diode is now two 1/2 um devices, at the input diode's
current density, and its gate sits within a few millivolts of VBP's final
value.

5.2 Overshoot of a strong boost
-------------------------------

A boost of eight times IBIAS pulled VBP 92 mV below its final value at
typical before the detector acted, and VREF rose to 0.78 V before the first
edge. A boost of four times IBIAS bounds the mirror current at four times
its final value, because VBP stops falling where the two are equal, and
still brings the first edge within 0.78 us of EN at slow.

5.3 Trip ratio of a narrow device
---------------------------------

A 0.15 um trip device against a 0.5 um copy diode carried 0.37 uA in place
of 0.15 uA at fast, so the boost ended with the mirror at 1.7 times its
final current. In this kit a narrow device does not carry its share of
width against a wide one. The copy diode and the trip device are now units
of 0.5/1 um, and the boost twelve fingers of 1/1 um.

5.4 Trip at a supply too low to run
-----------------------------------

In supply ramps of 1 and 20 us with EN tied high, the detector node rose
with the supply through the sense devices' leakage and the wiring's
coupling, and the latch closed near 0.5 V, before IBIAS or the boost could
act. With the boost spent, the bias was left in its second state, VREF at
0.16 V with VBP at 0.19 V and VBPC at 0.63 V at slow with a 20 us ramp. The
sense path now passes through a switch that conducts only while the boost
is high, which stays off while the supply is too low for the boost logic
to drive it, and a 60 fF MIM holds det_n at VDD while the supply rises, so
the latch powers up armed.

5.5 Second bias state without the boost
---------------------------------------

With VBP low, the cascode bias branch drives VBPC up to 0.6 to 0.8 V, which
starves the cascodes of the input diode and of the VREF branch, so the
diode cannot deliver IBIAS and VBP stays low (RV-1). A one-shot boost
cannot be relied on to break that state. An NMOS diode from VBPC to VBP
did not break it at slow, because its own threshold left VBPC 0.44 V above
VBP. The guard is a PMOS pair on VBP and VBPC with a 36 nA tail from VBP,
which drives an NMOS that pulls VBPC to VSS whenever VBPC rises above VBP.
In normal operation VBP is 0.13 V (slow) to 0.72 V (fast) above VBPC and
the guard's output stays at VSS. In a probe run of the 20 us ramp at slow
it acted from about 16 to 19 us and the bias ended at the EN step's state.

5.6 No boost after an EN drop
-----------------------------

After an EN drop the boost did not fire again, and the first edge came
1.56 us after a 1 us drop at slow, with the bias state 2.7% off at fast
after it. The drain of the sense devices had charged to VDD while the
boost was off, and when the boost switch closed at EN its charge tripped
the detector at once. An NMOS now empties that drain while EN is low.

5.7 Delay of the detector
-------------------------

The sense devices' drain carries about 39 fF of wiring and moved with the
detector node, so the detector took some 100 ns to trip, and the boost
ended with the mirror at 1.6 to 2.0 times its final current. At fast
code 31 the third period was then 1.96% short. A PMOS cascode on the sense
drain, with its gate on the copy's NMOS diode, holds that drain still, so
only the detector node swings. The boost now ends with the mirror at 1.4
to 1.6 times its final current, and the third period at fast code 31 is
within 0.9%.

5.8 Range holds at a fast process with slow passives
----------------------------------------------------

The first run of the range bench at the crossing of ff MOS with wcs
passives (1.2 V, 27 C) failed with one rising edge in a hold, because the
holds were scaled by the process alone, to 0.76 of the slow corner's at
ff, while the period follows the passives more than the MOS. Code 0 ran
near 0.77 us against a hold of 1.37 us, and six holds saw a single edge.
The holds now take the longer of the process's and the passives' scale,
which leaves the three corners of the sign-off as they were. In ``make
crossings`` on commit 5693ff2 the range bench then gave every figure at all
four passive crossings (``doc/crossings.rst``). The first version read the
passives' corner from the model section's name, which mismatch runs call
``res_bcs_mismatch``, and gave every mismatch sample the slow corner's
holds. The CI run of commit 5f8253f showed it: every range run simulated
48.6 us against 42.9 us. The corner name now stops at its letters, and an
unknown corner fails the bench.

6 Trim Controller
=================

6.1 Half of the edges counted
-----------------------------

The first controller opened and closed its window on rising clk_osc edges
and doubled the rising count, so one count was 1.56%, wider than a code
step above code 16. A falling-edge counter under the same window gains
nothing, because the window then holds as many falling edges as rising
ones. Each polarity now has its own synchroniser, counter and return path,
so each counts its own edges between the same two tclk edges, and the sum
moves in steps of 0.78%. At 2.016 MHz the logic bench read 129 at all 48
phases of its source, where twice the rising count read 128 at 24 of them
(CI run of commit fc093d0).

6.2 Final pick without a sixth window
-------------------------------------

The sixth window counted a code whose count the search already had. The
search ends at the code of its last kept trial, and the last dropped trial
ran at the next code up, so the controller holds the last kept and last
dropped counts and picks between them when the fifth window returns. Only
a search that keeps no bit lacks a count, that of code 0, and counts it in
a sixth window. The counts taken from the trials are biased, because a kept
count is at most 128 and a dropped one at least 129, so a tie picked the
lower code more often than a fresh count would (section 8 of the design
review, CR-1). On a tie the upper code is now counted again. In ``make
montecarlo`` on commit ec90ec6, on the model, the controller ended at the nearest code on 875 of 1,000
parts, the pair without the second count on 822 and the search code alone
on 724, and the sixth window ran on 301 parts.

6.3 Size of the pair logic
--------------------------

The first version of the pick muxed both counts of the pair into a 10-bit
adder for each case and synthesised to 622 cells, against 319 for the
rising-edge controller of commit a55772b (Yosys's synth, dfflibmap and ABC
on the typical Liberty, run by hand outside the flow, script not kept).
Because the pair's sum is symmetric, one operand is always the window just
counted and the other is one of the two held counts, which one mux picks,
and the controller of commit ec90ec6 fell to 538 cells in the same run.

6.4 Sign-off over its time budget
---------------------------------

The first ``.ci/run`` of the new controller (commit ccf4876, 8 cores) ended
with SIGNOFF PASS on both configurations, but took 35.0 minutes and 206.6
CPU-minutes of signoff time against the aims of 30 and 200. The search
tied at slow and ran six windows, the flow on the platform's own tracks
took 5.6 minutes and started last, and each simulated microsecond cost
6.00 s against 5.29 s in the run of commit a55772b on the same machine. The
time points of the benches are set by the truncation-error control at
trtol = 1, not by the 2 ns largest step (note 2.6), so the tolerance sets
the cost. ``make accuracy`` on the schematic at typical, on the tree of
commit ccf4876 with the two new settings added, gave, for code 16,
20,025 time points at reltol 1e-4, 16,596 at 2e-4 and 14,855 at 3e-4, and
5.08, 4.05 and 3.39 CPU seconds a simulated microsecond over the three
codes, with the worst error against the 0.25 ns reference at 0.039%,
0.051% and 0.064%, inside the 0.2% that the target allows. The benches now
run at reltol 3e-4. At typical the range bench's six samples then moved by
at most 0.04% in frequency and 0.019% in the largest step, and the start-up
bench at fast by at most 0.037% in settling (``signoff sim`` on the tree of
commit ccf4876 with the new setting, two benches at a time). Their CPU was
41% and 25% below that of the same runs in the CI run, which ran eight
benches at a time, so part of that gain is the quieter machine. The
``.ci/run`` of commit fc093d0 then took 24.8 minutes and 137.9 CPU-minutes
of signoff time, with no stall in any run, and every row met as before.

7 Field Gaps and Unit Mismatch
==============================

7.1 Frequency through a field gap
---------------------------------

The ``field`` bench runs the extracted macro at code 16 through one field
gap of the tag: the supply to 1.1 V and IBIAS to 0.7 times the reference
over 1 us, held for 13.1 us, then 1.32 V and 1.1 times for 3 us, then back
to the corner's values and 50 mV of ripple at 13.56 MHz and at 320 kHz.
``signoff sim`` runs of the bench at each corner on the tree of commit
a15e850 gave the figures below, each against the steady frequency before
the gap.

==========  ==========  ==========  ==========  ============  ============
Corner      Steady      Gap mean    Overshoot   Worst period  Worst period
            (MHz)                   mean        under ripple  in all
==========  ==========  ==========  ==========  ============  ============
typical     2.0584      -5.950 %    +0.594 %    +0.329 %      +7.126 %
slow        1.7624      -5.375 %    +1.861 %    -0.766 %      +6.202 %
fast        2.3725      -6.636 %    +1.699 %    -0.942 %      +7.979 %
==========  ==========  ==========  ==========  ============  ============

The gap's mean misses the project's limit of 2.5% at every corner, while
the overshoot and the ripple stay inside it and the boost did not fire
again. The comparators and the latch delays take their bias from VBP, so
their share of the half period grows as 1/IBIAS while the ramp does not
(DR-9). A scratch run of the schematic at typical split the shift at 0.7
times IBIAS and 1.2 V: the comparator delay grew from 28.1 to 37.6 ns and
the latch delay from 13.4 to 20.4 ns, against a half period of 243 ns.
With the comparators' and the delay sources' gates held at the nominal VBP
by a source in the same deck, the shift fell from -6.75% to -2.13%. That
remainder comes mainly from the comparator's slope dependence, because the
ramp slope falls with IBIAS whatever biases the comparator.

7.2 Single periods while IBIAS moves
------------------------------------

While IBIAS moves, a period moves even in an ideal core. The ramp integrates
the current of the last half period, while VREF follows the present current
with the time constant of the resistor and its node, which the start-up
budget keeps under 50 ns (architecture section 5.5). A fall of 30% over
1 us therefore moves a period by about (dI/dt)/I times (Tramp/2 - tauVREF),
2 to 3% at typical. The bench prints the bound with
Tramp/2 taken as a quarter of the steady period (3.64% at typical, 4.26% at
slow and 3.16% at fast), beside the worst single period, which at each
corner falls at the rise out of the gap and also holds the gap's own shift.
The design does nothing about this term. A VREF that lagged by half a ramp
would remove most of it, but would need about 250 fF on VREF and a time
constant near 100 ns, which breaks that start-up budget. The project's rows hold the mean frequency
through the gap and after it, not single periods.

7.3 A bias that does not follow IBIAS
-------------------------------------

A weak-inversion beta multiplier was tried as the bias of both comparators
and both latch delay sources, in scratch decks of the schematic with the
benches' headers and fixture, 2 ns steps and code 16 unless noted. Its
PMOS diode (0.15/4 um) and mirror sit over an NMOS diode (1/2 um) and a
fourfold NMOS with 1.2 Mohm of rppd in its source, so it carries
n Vt ln(4)/R, 43 nA a branch at typical, 28 nA at slow and 61 nA at fast.
EN low holds its gates off, and while the DAC's boost is high a kick pulls
the PMOS gate down until the NMOS gate has risen. The comparators and the
latch sources (shrunk to 0.8/1 um, so that the bias node carries less gate
capacitance and settles within the start-up) mirror it. The table below
compares it with the built macro.

==========================================  ==================  ==================
Case                                        Built               Beta multiplier
==========================================  ==================  ==================
f(16) typical, slow, fast (MHz)             2.058 1.762 2.373   2.049 1.700 2.470
Gap, 0.7 IBIAS and 1.1 V: typical, fast     -5.94 %, -6.61 %    -2.31 %, -2.21 %
Gap at slow (already 1.1 V)                 -5.42 %             -1.61 %
Overshoot, 1.1 IBIAS and 1.32 V, slow                           +1.98 %
Step 0 to 1, typical, slow, fast            2.23 2.25 2.16 %    2.18 2.20 2.12 %
f(30) slow, f(1) fast, 1.2 V, 27 C (MHz)    2.122, 1.842        2.101, 1.852
Supply current, typical, code 31            5.571 uA            5.650 uA
Worst period from the third after EN        within 1 %          0.46 % (fast)
Code 31 at fast, 1.1 V, -40 C, against      not run             -8.13 %
1.2 V, 27 C
==========================================  ==================  ==================

The gap came inside 2.5% at every corner, the steps, the range, the
start-up and the supply current held, but the drift of code 31 at the fast
corner and -40 C reached -8.13%, beyond the binding 8%. The bias is PTAT,
so at -40 C it falls by about a quarter, and the latch delay grew from
15.5 to 24.7 ns and the comparator delay from 28.0 to 35.0 ns at code 16.
The benches hold IBIAS at 1 uA at every temperature, so the built macro
does not see this. A latch delay from an rppd and the MIM, which tracks R
times C, kept the drift at fast within 2.1% at code 16, but charging the
resistor's own capacitance raised the supply current at code 31 to 5.78 uA
and the gap at typical and fast reached -2.64% and -2.67%. This first
proposal was reviewed before it was built (design review section 10,
RV-24 to RV-26).

A second proposal kept the beta multiplier and changed the delays that it
feeds. Each latch delay node is precharged to a replica level, an NMOS
diode fed with half the bias current, and charged by four times the bias
current into the MIM. An NMOS detector whose load carries half the bias
current trips n Vt ln 4 above the replica level, so the delay is R C ln 4
over four times ln 4 and tracks R times C to first order. In scratch
steady runs of the schematic (code 16 unless noted) this took the drift of
code 31 at ff, bcs passives, 1.1 V and -40 C from -8.39% to -4.37%, but the
steady shift at 1.1 V and 0.7 times IBIAS stayed at -2.43% at typical,
because the comparator's delay follows the ramp slope whatever biases it.
A comparator input pair of unequal size (VREF side twice the ramp side)
trips about n Vt ln 2 (24 mV) below VREF. That offset does not scale with
IBIAS, so when IBIAS falls the ramp's share shortens by about as much as
the comparator's delay grows. With that offset and the comparator tails
cut to 0.51/2 um for the supply current, the steady shift fell to -0.87%,
-0.32% and -0.24% at typical, slow and fast. The latch is held while the
boost runs (RV-25), and after the review the comparators too (RV-27), and
the resistor leg has its EN switch (RV-26).

The second proposal was drawn and extracted twice, clean in the kit's
KLayout deck and in LVS each time, with the capacitor plates 0.4 um apart
as at its base commit (datasheet section 9), and both states are kept as patches with their commands and
figures in ``records/bias_change``. On the first state's extracted core
the field gap came to 1.049%, 0.315% and 0.351% at typical, slow and
fast, the reference shift to at most 0.587% (the 1% stretch row, against
7.695% at fast for the built core), the start-up rows held (settling at
most 1.563%), the model agreed within 0.147% at typical and the supply
current was 5.606 uA at code 31. But the overshoot after the gap reached
3.174% at slow, against 2.5%, because the bias current follows the
supply. DC sweeps of the loop alone from 1.1 to 1.32 V put that in the
fourfold NMOS, whose drain moves with VDD (+8.66% at ss and -40 C), while
doubling the NMOS or the PMOS lengths left 7.5 to 9.1%. A diode stacked on
the NMOS diode gates a cascode on the fourfold NMOS in the second state,
which cut the rise to at most 0.78% in the same sweeps, and its kick feeds
the NMOS diode instead of pulling VBIAS to VSS.

On the second state's extracted core the field rows were met at every
corner (gap at most 0.670%, overshoot at most 2.201%, ripple at most
1.413%), the reference shift came to at most 0.646%, the supply current to
5.599 uA and the model to 0.153% at typical. Three results keep it out of
the product.

* One of the six mismatch samples at slow gave 1.9925 MHz at code 30,
  against at least 2.00 MHz. The compression came to 16.25% to 17.19%
  on the review's schematic and 14.61% to 24.71% over the six samples at
  slow, against about 11% for the built core, which the architecture's
  12% bound on the delay share already forbids. The comparator runs slower on its PTAT tail, the latch
  delay node steps up from the coupling of its own enable when the delay
  starts, and the deliberate offset spreads by 7.4 mV (one sigma) in 30
  schematic copies.
* The start-up settling at fast came to 2.416%, against 2%, because the
  kick still overdrives the loop.
* The worst drift, 2.501% for the built core, became 5.424% at fast,
  1.1 V and -40 C, inside the locked 8% but beyond the 4% stretch row.

Larger bias devices, which would cut the bias block's own mismatch,
settled too slowly after the kick (start-up settling 2.2% to 5.0% against
2% in the first state), and a larger input pair (2/1 and 4/1 um) slowed
the comparator and moved f(30) at slow to 2.0155 MHz without mismatch.
The next step is a kick that releases at the operating point, so that
larger devices can be used, and a comparator fast enough to bring the
compression back under 12% within the supply current. ``field_sag``
stays in the pending list until then.

7.4 Finger devices and the width draw
-------------------------------------

The kit draws one width error on an instance's total width, and PSP
divides the width by ng (tool notes), so a mirror device of 16 fingers
carries a quarter of the width mismatch of 16 drawn units. The netlists of
the sign-off hold the DAC's units as finger devices, in the schematic and
in the extracted core alike, so the range bench's six samples understate
the steps' spread. The DAC's DC mismatch run of ``make montecarlo`` now
runs a copy of the DAC leaf in which ``montecarlo/units.py`` has split
every finger device into one instance a finger. Two runs of
``signoff sim montecarlo/dac.toml dac --corner typical --samples 200``
(seeds 1 to 200) on the tree of commit a15e850, one with the unit instances and one
with ``-D dac=build/sim/tansy_dac.spice``, gave the relative one-sigma
spreads below.

=====================  ===============  ===============  ====================
Figure                 Unit instances   Finger devices   Own part, units
                                                         against fingers
=====================  ===============  ===============  ====================
Shared mirror term     0.365 %          0.307 %
Base (20 fingers)      0.600 %          0.409 %          0.477 % / 0.271 %
Bit 0 (2 fingers)      1.145 %          0.865 %          1.085 % / 0.809 %
Bit 1 (4 fingers)      0.830 %          0.568 %          0.746 % / 0.478 %
Bit 2 (8 fingers)      0.646 %          0.445 %          0.534 % / 0.322 %
Bit 3 (8 fingers)      0.727 %          0.508 %          0.629 % / 0.406 %
Bit 4 (16 fingers)     0.566 %          0.409 %          0.433 % / 0.271 %
VREF                   0.553 %          0.398 %          0.415 % / 0.254 %
=====================  ===============  ===============  ====================

The finger devices understate each bit's own spread by a factor of 1.3 to
1.7. The step from code 15 to 16 turns bit 4 on and bits 0 to 3 off, and
its current step is 19.0 nA, 1.94% of the 982.9 nA at code 15, in these
runs. Its one-sigma error, the root sum of the five bits' own errors, is
1.61 nA with the unit spreads and 1.02 nA with the finger devices. At
three sigma the current step is 2.43% against 2.24%, and with the
compression of about 11.5% at typical (note 2.8) the frequency step is
about 2.15% against 1.98%, inside the 2.5% of range_step. The range bench's samples are a short fixed-seed check
and keep the finger devices of the extracted core. ``make montecarlo``
on commit a15e850 carries the unit spreads into the trim search over 1,000
parts of the model (``doc/montecarlo.rst``). The largest step over all 32
codes came to 2.312% at worst and 2.303% at the mean plus three sigma,
against 2.289% and 2.283% with the finger spreads on commit ec90ec6, and
the trim error to 1.489% at worst against 1.488%.
