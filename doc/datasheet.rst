.. ============================================================================
.. datasheet.rst   TANSY oscillator macro and trim controller
.. ============================================================================

==========================================================
TANSY 2.00 MHz Trimmed Relaxation Oscillator, IHP SG13G2
==========================================================

1 Description
=============

TANSY is a trimmed 2.00 MHz clock source for the digital core of a passive
HF/UHF RFID tag. It is a hard macro in IHP SG13G2 (sg13_lv MOS, rppd
resistor, cap_cmim capacitors) with a trim controller in SystemVerilog and
a real-number model of the macro.

The macro is a dual-capacitor relaxation oscillator. A trimmed current
charges one timing capacitor from 0 V until it reaches VREF, a comparator
sets or resets an SR latch, and the latch steers the current to the other
capacitor while the first one is reset. The reset is hidden in the other
capacitor's ramp. The 1 uA reference sunk from IBIAS sets both the threshold
and the charge. A 1:1 PMOS copy of it flows in a 400 kohm rppd resistor
(VREF = 0.40 V), and the five-bit DAC mirrors Ich = Iref (40 + code)/56 from
the same diode. Each half period is

.. math::

   T/2 = \frac{C_{eff} V_{REF}}{I_{ch}} + t_d
       = \frac{56\, R\, C_{eff}}{40 + code} + t_d

where the reference current and the supply cancel from the first term. The
delay td, from a ramp's crossing to the steering edge, carries most of the
remaining dependence on supply, temperature and reference current. A
one-shot start-up boost on the bias node brings the first CLK edge within
1 us of EN. It ends when the mirror current reaches about 0.45 of the
reference, and it does not fire again until EN falls.

The trim controller counts the oscillator's rising and falling edges over
32 periods of a 1 MHz tester clock and finds the code by successive
approximation. From the counts of its trials it then keeps whichever of
the last code and the next one up lies nearer 2.00 MHz. The code is read
on fuse pins and stored outside the macro.

The block diagram below shows the macro, its resistor and the controller.

::

               VDD
                |
   IBIAS --[input diode]--VBP--+--[VREF copy]-----VREF------[rppd 400k]-- VSS
                |              |                    |
             (boost)           +--[DAC 40+code]--+--[steer 1]--[cascode]--RAMP1--[comp 1]--+
                               |                 +--[steer 2]--[cascode]--RAMP2--[comp 2]--+
                               |                                  |  |                |
                               +--> comparator tails,  [MIM][reset] [MIM][reset]  [delays, SR latch]-- CLK
                                    latch delays                                                       |
                                                                                                       v
   tclk, rst_n, test_mode, fuse_in[4:0] ------------------------> [tansy_trim] <---------------- clk_osc
                                                                       |
                                         TRIM[4:0] <-- trim[4:0] ------+-- fuse_out[4:0], done, no_clock

2 Pins
======

2.1 Macro
---------

The macro's pins are listed below. Digital levels are VSS and VDD.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.1 to 1.32 V
   * - IBIAS
     - input
     - 1 uA reference sunk by the tag's bias generator, cut inside while EN
       is low. Added capacitance on IBIAS slows the settling after EN; 1 pF
       fails the 2% settling at the fast and typical corners (section 3.1)
   * - EN
     - input
     - 1 runs the oscillator. 0 stops it, resets both capacitors and holds
       CLK low
   * - TRIM[4:0]
     - input
     - trim code, held while the oscillator is trimmed or in use
   * - CLK
     - output
     - oscillator clock, first rising edge after the first ramp

The drawn core (``tansy_core``) has the same pins plus VREF, which connects
to the resistor. Its pins are Metal4 labels.

2.2 Trim controller
-------------------

The pins of ``tansy_trim`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - clk_osc
     - input
     - CLK of the macro
   * - tclk
     - input
     - 1 MHz tester clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - test_mode
     - input
     - 1 runs the search after reset is released
   * - fuse_in[4:0]
     - input
     - stored code, driven to trim outside test mode
   * - trim[4:0]
     - output
     - code to the macro's TRIM pins (the search's code in test mode,
       fuse_in otherwise)
   * - fuse_out[4:0]
     - output
     - code found by the search, valid with done
   * - done
     - output
     - search finished, held until reset
   * - no_clock
     - output
     - a window returned no oscillator edge, with done and code 0

3 Electrical Characteristics
============================

3.1 Conditions
--------------

The figures are taken at the three corners below. The typical corner is
also the condition of the trim search. The range rows run at 1.2 V and
27 C at every corner with six fixed mismatch samples, and the drift rows at
1.1 and 1.32 V and at -40 and 85 C.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 46

   * - Corner
     - MOS
     - VDD
     - Temperature
     - rppd, MIM
   * - typical
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.1 V
     - -40 C
     - high resistance, high capacitance
   * - fast
     - ff
     - 1.32 V
     - 85 C
     - low resistance, low capacitance

Every bench feeds IBIAS from a cascode sink of kit NMOS at 1 uA, with no
capacitance added on the pin, EN and TRIM through 2 kohm with 1 ns edges,
and loads CLK with a kit buffer and 20 fF. With 1 pF added from IBIAS to
VSS, the worst period from the third on after an EN step at code 31 was
3.466% at typical, 9.457% at fast and 0.928% at slow, against the start-up
row's 2%, with the first edge 0.379, 0.316 and 0.489 us after EN (extracted
core; scratch runs of the startup bench's EN step at code 31 alone, 16 us
with no EN drop, ``signoff sim`` on the tree of commit 1a57a74, not kept).
While EN is low the sink pulls the pin toward VSS, and after EN the macro
charges the added capacitance back to its running voltage while the bias
settles.

3.2 Macro
---------

The table below gives each figure against the specification's limit, with
the worst case over the corners, samples and conditions of its row, from
the CI run of commit fc093d0 (``.ci/run`` on a clean clone, 8 cores). The
source column says whether a figure comes from the extracted core, the
schematic or the model. Where the extracted core is named, the resistor
and the bench's kit buffer are their schematics.

.. list-table::
   :header-rows: 1
   :widths: 24 24 16 20 16

   * - Parameter
     - Conditions
     - Limit
     - Worst
     - Source
   * - Frequency error after the trim search, typical
     - typical, controller in the loop (d_cosim)
     - at most 3.5%
     - 0.226% (code 14)
     - extracted core
   * - Frequency error after the trim search
     - every corner
     - at most 3.5%
     - 1.153% (fast, code 5)
     - extracted core
   * - Frequency at code 1
     - every corner and sample, 1.2 V, 27 C
     - at most 2.00 MHz
     - 1.8646 MHz (fast)
     - extracted core
   * - Frequency at code 30
     - every corner and sample, 1.2 V, 27 C
     - at least 2.00 MHz
     - 2.0696 MHz (slow)
     - extracted core
   * - Largest step between adjacent codes
     - every corner and sample, 1.2 V, 27 C
     - at most 2.5%
     - 2.265% (slow)
     - extracted core
   * - Drift with the code frozen, codes 0, 16, 31
     - every corner, 1.1 to 1.32 V, -40 to 85 C
     - at most 8% (stretch 4%)
     - 2.501% (typical, 1.32 V, 85 C)
     - extracted core
   * - First rising CLK edge after EN
     - every corner, EN steps and drops (supply ramps: settling and bias
       state only, as CLK can run before the supply reaches 1.1 V)
     - at most 1.0 us
     - 0.778 us (slow)
     - extracted core
   * - Worst period from the third on
     - every corner
     - at most 2% of steady state
     - 1.742% (fast)
     - extracted core
   * - Bias state after supply ramps and EN drops
     - every corner
     - at most 1% (the project's own row)
     - 0.094% (slow)
     - extracted core
   * - Boost pulses after the first release
     - every corner, every start-up case, IBIAS at 0.7 times and 2 us late
     - 0 (the project's own row)
     - 0
     - extracted core
   * - Enabled supply current
     - typical, code 31
     - at most 8 uA (stretch 4.5 uA)
     - 5.496 uA
     - extracted core
   * - Disabled supply current
     - fast, 1.32 V, 85 C
     - at most 50 nA
     - 22.95 nA
     - extracted core
   * - Frequency shift for a 30% move of IBIAS
     - every corner
     - at most 1% (stretch)
     - 7.695% (fast)
     - extracted core
   * - Model frequency against the transistors
     - every corner, codes 0, 16 and 31
     - at most 2%
     - 1.224% (slow, code 31)
     - model against extracted core

The stretch limits of the drift (4%) and of the supply current (4.5 uA)
gate nothing. The drift meets its stretch limit, and the supply current
and the reference shift miss theirs (section 10). The trim search found
code 14 at typical, 25 at slow and 5 at fast. Done came 187.0 and 188.0 us
after the reset release at typical and slow, and 224.0 us at fast, where
the pair tied and a sixth window counted the upper code again. The drawn
core's own
configuration gave the same first edge, 0.778 us at slow, with no
violation in the kit's KLayout deck, which does not see the capacitor
plates' space (section 9), and LVS matched (159 devices, 11 pins). The disabled current splits into
8.8 nA in the DAC, 13.6 nA in the latch and 0.35 nA in each comparator.
The start-up figures hold at 32 crossings of the process, supply,
temperature and passive ranges as well (``doc/crossings.rst``, ``make
crossings`` on commit a880bb3, whose layout has the capacitor plates
0.6 um apart).

3.3 Trim controller
-------------------

The controller was synthesised, placed and routed by the kit's stock
OpenROAD flow (``flow/run.py``) in the same run. The table below gives its
figures.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Clocks
     - tclk 1000 ns, clk_osc 285.7 ns (3.5 MHz)
   * - Standard cells
     - 712, with 1,836 fillers
   * - Cell area
     - 10,397 um²
   * - Core area, die area
     - 30,464 um², 44,437 um²
   * - Setup slack, slow and fast corners, 5% derate
     - 283.01 ns, 284.58 ns
   * - Hold slack, slow and fast corners, 5% derate
     - 0.274 ns, 0.116 ns
   * - Violations after detailed routing
     - 0

The clk_osc constraint covers the fastest oscillator seen, about 2.97 MHz at code
31 at fast, 1.1 V and -40 C (drift bench). The crossings between the two clocks are bounded by
``set_max_delay`` exceptions, each with its reason in ``flow/constraint.sdc``.
The flow runs on the platform's own routing tracks and global-routing
setting, with ABC mapping for area. The controller's own bench ran 63
cases with 268 checks and no failure, and its reset test saw no unknown
output bit.

3.4 Field gaps and supply ripple
--------------------------------

In the tag the macro runs from the rectifier, whose supply and bias current
sag in every field gap and overshoot after it. The ``field`` bench runs the
extracted core at code 16 through one gap: the supply to 1.1 V and IBIAS
to 0.7 times 1 uA over 1 us, held for 13.1 us, then 1.32 V and 1.1 times
for 3 us, then back to the corner's values, followed by 50 mV of supply
ripple (peak to peak) at 13.56 MHz and at 320 kHz, centred 25 mV inside
the supply range where the corner sits at its end. The table below gives
each figure against the steady frequency before the gap, from ``signoff
sim signoff/tansy.toml field`` at each corner on the tree of commit
a15e850. The limits are the project's own rows.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Figure
     - Limit
     - typical
     - slow
     - fast
     - Source
   * - Mean frequency over the last 10 us of the gap
     - at most 2.5%
     - -5.950%
     - -5.375%
     - -6.636%
     - extracted core
   * - Mean frequency over the last 2 us of the overshoot
     - at most 2.5%
     - +0.594%
     - +1.861%
     - +1.699%
     - extracted core
   * - Worst single period under ripple
     - at most 2.5%
     - +0.329%
     - -0.766%
     - -0.942%
     - extracted core
   * - Worst single period through the whole run
     - none
     - +7.126%
     - +6.202%
     - +7.979%
     - extracted core
   * - Ideal core's bound for one period while IBIAS falls
     - none
     - 3.644%
     - 4.256%
     - 3.161%
     - from the steady period
   * - Boost pulses after the start-up
     - 0
     - 0
     - 0
     - 0
     - extracted core

The clock runs 5.4 to 6.6% slow through a long gap, outside the 2.5% that
the project holds, because the comparators and the latch delays take their
bias from IBIAS (design notes 7.1 and 7.3). The row stands open in the
pending list. The ripple alone moves a single period by less than 1%.
Even an ideal core moves the periods while IBIAS moves, because the ramp
integrates the current of the last half period while VREF follows the
present one (design note 7.2). The worst single period of the run comes at
the rise out of the gap and holds the gap's own shift as well.

3.5 Period jitter
-----------------

The period jitter below is an estimate from ``.noise``, because ngspice's
devices are silent in transient and it has no periodic noise analysis. The
``noise`` bench holds each ramp node of the extracted core at its crossing
with a noiseless source and takes the noise of VREF (the 400 kohm resistor
and the mirror that feeds it) and each comparator's input-referred noise
from ``.noise``. It integrates them from the oscillation frequency, below
which noise moves both half periods alike and is wander rather than jitter,
to 1/(2 td) with the comparator delay td, divides the rms voltage by the
ramp slope at the crossing and adds the two crossings of a period in power.
The figures come from ``signoff sim signoff/tansy.toml noise`` at each
corner on the tree of commit a15e850, code 16.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow
     - fast
   * - Band (MHz)
     - 2.06 to 17.7
     - 1.76 to 17.0
     - 2.37 to 19.3
   * - VREF noise in the band (uV rms)
     - 610.5
     - 596.9
     - 617.9
   * - Comparator input noise in the band (uV rms)
     - 482.9
     - 371.9
     - 608.7
   * - Ramp slope at the crossing (mV/ns)
     - 2.036
     - 1.859
     - 2.261
   * - Period jitter, one period (ps rms, estimate)
     - 541
     - 535
     - 543

The jitter is about 0.05% of the period, rms. The estimate leaves out the
charging current's noise on the capacitor (about 100 ps a half period above
2 MHz in a scratch run, not kept), the reset noise of each capacitor (about
45 ps) and the noise that the tag's IBIAS brings, and it counts the VREF
noise that the charging current shares through the mirror, which would
partly cancel. A band that ends at the comparator's unity-gain frequency
instead, about 80 MHz, gave about 940 ps at typical in a scratch variant of
the bench, not kept.

4 Typical Characteristics
=========================

The curves below come from the run folders of the CI run of
commit fc093d0 and were drawn by ``make plots`` (``doc/plots.py``).
Frequency against code is the range bench's own reading at every corner
and sample on the extracted core.

.. image:: range.png
   :alt: Frequency against trim code at each corner and sample

The drift with the code frozen is shown below for codes 0, 16 and 31 at
the four corners of the supply and temperature range, from the drift bench
on the extracted core and from the model with the parameters of the model
bench at the same corner.

.. image:: drift.png
   :alt: Drift against 1.2 V and 27 C, extracted core and model

CLK and VREF after EN at typical, codes 0 and 31, extracted core.

.. image:: startup.png
   :alt: CLK and VREF after EN

The drawn core, 212.6 by 270.9 um, is shown below (``make layout-png``).

.. image:: layout.png
   :alt: Layout of tansy_core

5 Real-Number Model
===================

5.1 Equations
-------------

``rtl/tansy_model.sv`` gives CLK against TRIM, VDD, temperature and EN. Each
half period k (ramp 1, then ramp 2) is

.. math::

   h_k = \frac{C_k V_{REF}}{I_{ch}} + t_{d,k}(s_k), \qquad
   s_k = \frac{I_{ch}}{C_k}, \qquad
   t_{d,k}(s) = t_{fixed,k} + t_{ramp,k} \sqrt{\frac{1\ \mathrm{V/us}}{s}}

with the charging current the DAC's own sum of its base and the bits that
the code sets,

.. math::

   I_{ch}(code) = I_{base} + \sum_{b=0}^{4} code_b\, I_{bit,b}

and f = 1/(h1 + h2). The current, VREF and the delay each follow the supply
and the temperature by a relative factor, linear between the reference
point and the far end of each range and extrapolated beyond. A ramp
integrates its current, so a TRIM change in mid-ramp bends the ramp, and the
new code takes effect at once. EN low holds CLK low at once. After EN rises
the first ramp starts at t_start and CLK rises at the end of it, so the
first edge comes at t_start + h1.

5.2 Parameters
--------------

The ``model`` bench (``benches/model.py``) writes the parameters at each
corner from runs that it makes at that corner, and none is typed in. The
sources are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Source
   * - I_base, I_bit,0 to I_bit,4
     - Block run of the leaf schematics (DAC, comparators, ramp, latch,
       resistor, wired as in the core) with both ramps forced by sources.
       Codes 0, 1, 2, 4, 8, 16 and 31 are held 0.4 us each with ramp 1 at
       0.2 V, and each current is read against VREF in its own window
       (design note 4.3). Code 31 is a check and is not used.
   * - VREF
     - The same run, the VREF copy into the resistor's schematic.
   * - C_1, C_2
     - The charge that each forced ramp takes from 0 V to VREF in the same
       run, less the DAC's current (the capacitor, reset switch, comparator
       input and cascode drain as drawn in the leaves), plus the ramp net's
       wiring read from the extracted core (``$SIGNOFF_NETLIST``).
   * - t_fixed, t_ramp
     - The delay from each forced ramp's crossing to the other phase's
       steering edge, at the slopes of codes 0, 16 and 31, fitted by least
       squares. The core nets carry their wiring from the extracted core,
       and the leaves their own extracted couplings (design note 4.1).
   * - t_start
     - The DAC's current after EN in the same run, from the time at which the
       charge delivered reaches C_1 VREF(t), less one settled ramp.
   * - supply and temperature factors
     - The same run at the far end of the supply range and at the far end
       of the temperature range from the corner's own, code 16 only.

5.3 Agreement with the transistors
----------------------------------

The same bench runs the whole macro with the extracted core at codes 0, 16
and 31 in one transient, with code 0 from the EN step and TRIM then
stepped to 16 and to 31, and the model in Icarus Verilog at the same
codes, and prints the worst of the three errors (``model.error_pct``).
The table below gives the CI run of commit fc093d0.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Code 0, model / core
     - Code 16
     - Code 31
     - Worst error
   * - typical
     - 1.5441 / 1.5327 MHz
     - 2.0731 / 2.0583 MHz
     - 2.5355 / 2.5191 MHz
     - 0.743%
   * - slow
     - 1.3252 / 1.3175 MHz
     - 1.7721 / 1.7621 MHz
     - 2.1677 / 2.1415 MHz
     - 1.224%
   * - fast
     - 1.8016 / 1.7868 MHz
     - 2.3891 / 2.3723 MHz
     - 2.8897 / 2.8741 MHz
     - 0.828%

At typical the parameters were I_base 0.718 uA, VREF 0.402 V, C_1 489.1 fF
and C_2 493.0 fF, and the model's first edge at code 16 came 0.656 us after
EN, against 0.672 us as the worst first edge of the startup bench at
typical.

5.4 What the model leaves out
-----------------------------

The model sums the bit currents, so it does not show the 0.9% sag of code
31 against that sum at the slow corner (design note 4.4). It has no
mismatch, no comparator offset and no noise, and its start-up time does not
follow the code, the supply or the temperature. It does not show the
transient of a TRIM change (section 6.2). Records too long for CI use it,
among them the Monte Carlo of section 8.

6 Operation
===========

6.1 Enable and start-up
-----------------------

With EN low, IBIAS is cut, both capacitors are shorted, VREF is held at VSS
and CLK is low. When EN rises, IBIAS flows into a small start diode, and a
copy of it sets a boost current of four times IBIAS that pulls VBP down.
The boost ends when half of the mirror current passes a copy of IBIAS,
with the mirror at 0.42 to 0.49 of the reference over the corners (a slow
sweep of VBP with the boost held on, extracted core, section 7 of the
design review), and a latch holds it off until EN
falls again. IBIAS then flows into the input diode, capacitor 1 ramps
first, and CLK rises when it crosses VREF. The first edge and the settling
of the periods after it are in section 3.2. EN may drop for as short as
50 ns and rise again, and the start-up repeats with one boost.

If IBIAS arrives after EN, the boost current is zero until it does, and the
start-up runs from its arrival. A sag of IBIAS or of the supply while the
clock runs does not fire the boost again. Under a supply ramp with EN tied
to the supply, the boost fires once when the supply is high enough for it
to act. A guard pulls the cascode gate VBPC to VSS whenever it rises above
VBP, so the bias leaves the state in which VBPC starves the cascodes of
the input diode and the VREF branch.

6.2 TRIM change while CLK runs
------------------------------

TRIM should be static while the clock is in use, because a bit switch
disturbs the current for one period. On the extracted core at typical, a
change from code 15 to 16 in mid-period made the period that held the
change 0.86% longer than the new code's steady period and the first whole
period after it 3.60% longer. From the second period on every period was
within 0.06%, and within 0.2% from 0.53 us after the change
(``make code-change``, ``records/code_change.sp``, on the tree of commit
8816071). The model applies the new current at once and shows no such
transient.

6.3 Trim search
---------------

With test_mode high, the controller starts a search two tclk periods after
reset is released. Each window waits two tclk periods for the code to
settle and then opens a gate for 32 tclk periods. The gate is synchronised
into clk_osc twice, on rising and on falling edges, and each copy counts
the edges of its own polarity, so the sum counts every edge between the
two tclk edges. A count of 128 means 2.00 MHz, and one count is 0.78%. Both
closed gates come back within four tclk periods. Bits 4 to 0 are tried in
turn, each kept when the count is at most 128.

The search ends at the code of the last kept trial, and the last dropped
trial ran at the next code up, so the controller picks the nearer of the
two from their counts, the upper one when the sum is below 256. A sixth
window runs only when no bit was kept, to count code 0, or when the two
counts lie equally far from 128, to count the upper code again. A window
takes at most 38 tclk periods, so done rises within 193 tclk periods of
the reset release after five windows and within 231 after six. At a duty
cycle near 50% each count lies within one edge of its frequency times
64 us, so a wrong pick needs the two codes
within two counts of each other, and the search ends within half of the
code step plus one count of 2.00 MHz, (2.29% + 1.56%) / 2 = 1.93% at the
largest step of the model parts of section 8.

If a window counts no edge, or either gate does not come back within four
tclk periods (clk_osc stopped high, low or in mid-window), the search ends
with code 0, no_clock and done. The controller's bench
stopped the oscillator in 14 cases, four of them with only one of the two
synchronised gates opened or closed, and saw done and no_clock 3.3 to 27.9
tclk periods after the stop, at most 3.5 where only one gate had moved.
Its searches ended 187.0 to 225.5 us after the reset release (logic bench
of the CI run of commit fc093d0, against the model and the bench's own
clock source).

7 Tester Procedure
==================

The code is found at wafer or package test at typical supply and
temperature, and stored in fuses outside the macro. The steps are:

1. Power the tag's core at 1.2 V and let the bias generator sink 1 uA from
   IBIAS.
2. Hold rst_n low and test_mode low.
3. Raise EN. The first CLK edge comes within 1 us, and every period from
   the third on is within 2% of steady state.
4. Raise test_mode, so that trim follows the search's code.
5. Run a 1 MHz tester clock on tclk, 50% duty cycle.
6. Release rst_n. The search starts two tclk periods later.
7. Wait for done. It rises within 193 tclk periods of the release, or 231
   when the search takes a sixth window. Fail the part if done has not
   risen after 240 periods.
8. If no_clock is high, the oscillator did not run. Fail the part.
9. Read fuse_out[4:0]. This is the code.
10. Blow the fuses with the code.
11. Drop test_mode and drive the fuse outputs on fuse_in. Check that trim
    equals fuse_in, and measure CLK against 2.00 MHz (within 3.5% at
    typical).

8 Statistical Performance
=========================

``make montecarlo`` runs the trim search with the controller against the
model over 1,000 virtual parts. Each part draws its DAC currents from a DC
mismatch run of the DAC on transistors with one instance a drawn unit
(``make dac-montecarlo``), and the
resistor and capacitor from the kit's statistical spreads, with fixed
seeds. The table below gives the distributions from the record, which
``make montecarlo`` made on commit a15e850 from the model bench's
parameters at typical. Every figure in it comes from the model, and the
limits are the specification's. The record, with every spread and its
source, is ``doc/montecarlo.rst``.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 14 14 11 17

   * - Figure (1,000 parts)
     - Mean
     - Sigma
     - Mean + 3 sigma
     - 99th percentile
     - Worst
     - Parts above the limit
   * - Trim error
     - 0.445%
     - 0.297%
     - 1.337%
     - 1.167%
     - 1.489%
     - 0 (3.5%)
   * - Largest step, all 32 codes
     - 2.224%
     - 0.026%
     - 2.303%
     - 2.284%
     - 2.312%
     - 0 (2.5%)

Every search ended with done and without no_clock, and codes 0 and 31
bracketed 2.00 MHz on every part. On 145 parts the search kept a
neighbour of the nearest code, which the count's resolution allows
(section 6.3). A sixth window ran on 309 parts, each after a tie, and the
searches took 188 to 228 tclk periods. The same windows show what the
pick gains. With the lower code kept on a tie the trim error at three
sigma would be 1.449% (815 parts at the nearest code), and the search's
code without a pick gives 1.741% (706 parts). The record leaves out
process spread of the MOS devices, comparator offset, delay mismatch and
the start-up time.

.. image:: montecarlo.png
   :alt: Trim error and largest step over the virtual parts

9 Layout
========

The core measures 212.6 by 270.9 um (57,597 um²). The DAC mirror is a
common-centroid array of unit fingers with dummies, the comparators are
mirror images about the axis that the capacitors share, and the ramps and
VREF are routed behind supply tracks, away from logic. The floorplan and
matching plan are in ``doc/layout.rst``. The resistor is not drawn.

The two capacitors' bottom plates, Metal5 18.8 um wide, stand 0.6 um
apart, the space that M5.f asks beside Metal5 wider than 10 um over a run
of more than 10 um. The kit's KLayout deck, which the sign-off runs, does
not report that rule between two wide shapes, so ``layout/wide_space.py``
checks it in ``make test``, with M1.e, M1.f, Mn.e and Mn.f on every metal
up to Metal5. The layouts of the commits that this datasheet cites other
than a880bb3 of the crossings, all 791b234 or earlier, from which its
other extracted-core figures come, have the two plates 0.4 um apart,
which M5.f forbids (each rebuilt in a scratch copy and checked, not
kept).

10 Verification Status
======================

Every binding row of the specification is met in the CI run of commit
fc093d0, on the extracted core where the row judges transistors. Two
stretch rows, which gate nothing, are missed and stay printed in
``signoff/pending``. The enabled current of 5.496 uA misses the 4.5 uA
budget, because the reference, its copy into the resistor and the charging
current alone take 3.26 uA at code 31 (design note 4.6). The frequency
moves by 7.695% at fast for a 30% move of the reference current against
1%, because the comparator and latch delays are biased from IBIAS (design
note 4.7). Three attempts for each, kept as patches with their commands
and figures in ``records/attempts``, showed them out of reach in this
architecture. The project's own row for the mean frequency through a field
gap is missed at every corner for the same reason (section 3.4) and stands
in ``signoff/pending`` as well. A bias change that takes the comparators
and the latch delays off IBIAS was drawn and met the field gap and the
reference shift on its extracted core, but it missed a range row with
mismatch and the start-up settling and is not part of this macro (design
note 7.3, ``records/bias_change``).

The specification's crossings of its ranges ran once on the extracted
core, 32 crossings with every figure met (``make crossings`` on commit
a880bb3, ``doc/crossings.rst``). The controller's routed block was not taken
through the kit's DRC or LVS, and the resistor has no layout. The model
leaves out the effects listed in section 5.4.
