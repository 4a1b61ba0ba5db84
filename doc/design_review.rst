.. ============================================================================
.. design_review.rst   Review findings and the runs that cover them
.. ============================================================================

==================================
TANSY Design Review Findings
==================================

1 Result
========

The plan was reviewed before design work against the specification. Each
finding below was worked as a concrete failing case and the plan was changed
to remove it. No limit was eased. The table gives each finding with the test
or run that now covers it. Benches named in the last column are signoff
benches of ``signoff/tansy.toml`` and run in CI unless the column says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A PMOS steering switch between cascode drain and capacitor holds the
       drain one Vgs above the ramp. At ss, 1.1 V, -40 C and code 31 the unit
       mirror and cascode keep 80 to 130 mV and Ich sags at every ramp end.
     - serious
     - Steering sits above one cascode per capacitor, so the ramp sees a
       cascode drain directly.
     - ``drift`` at the slow corner, 1.1 V, -40 C prints
       ``cascode_vds_v_code31`` and ``unit_vds_v_code31`` at the ramp peak.
       ``drift`` and ``trim`` at the slow corner.
   * - DR-2
     - A boost of fixed charge suits one corner. At the slow corner with
       5 pF on VBP it stops 90 mV short and the first edge comes at 1.0 to
       1.1 us.
     - serious
     - The boost stops when VREF, the 1:1 copy of the mirror current
       through the resistor, turns on a level device against a small copy
       of the mirror current (level, not time).
     - ``startup`` at every corner, codes 0 and 31, prints
       ``branch_pct_300ns_code*`` (VREF branch current at 300 ns as a share
       of its final value).
   * - DR-3
     - clk_osc stops inside a window, the returned gate never arrives and
       the search hangs with done low.
     - serious
     - The wait for the returned gate is bounded to four tclk periods. On
       time-out the count is zero, no_clock is set and done rises.
     - ``tests/trim/tansy_trim_tb.sv`` (``make test-trim``): clock stopped
       high, low, in mid-window and before a window, and reset while
       waiting. ``logic`` in CI: nine stops of the model oscillator, each
       to give done and no_clock within 40 tclk periods, and the reset test
       with reset applied while the controller waits.
   * - DR-4
     - The comparator delay grows as the ramp slope falls, so it compresses
       the steps only by (1 - alpha) s. With a 2% unit mismatch the
       three-sigma step from code 1 to 2 at slow is 2.57%.
     - serious
     - Unit mismatch of bits 3 and 4 about 1% one sigma (0.3/20 um units),
       bits 0 to 2 about 0.5% (units of two 0.3/40 um), because the low
       codes have the largest steps. The compression of the first step is
       measured.
     - ``range`` at every corner with six mismatch samples prints every step
       and ``compression_pct``.
   * - DR-5
     - A PMOS diode from VDD to a clamped VBPC conducts 1 to 2 uA at ff,
       1.32 V, 85 C.
     - serious
     - VBPC is set by an NMOS diode fed from a VBP copy. With VBP held at
       VDD that branch carries no current, and VBPC is clamped to VSS.
     - ``leakage`` at the fast corner prints each block's share.
       ``startup`` prints ``vbpc_v_code*``.
   * - DR-6
     - A 0.55 pF MIM gives a 226 ns ramp at slow, so f(30) is 1.97 MHz. The
       charge left on a fresh capacitor was not counted.
     - serious
     - MIM set from the range runs at slow and fast (18 um square since the
       delay of RV-6 was added). Steering above the cascode leaves no
       swinging node on a fresh capacitor.
     - ``range`` at slow and fast prints ``margin_low_pct`` and
       ``margin_high_pct``. ``supply`` prints ``ramp_start_mv_code*``.
   * - DR-7
     - Long gates leak more in this kit (VTN 0.20 V at 10 um against
       0.50 V at 0.13 um).
     - serious
     - Logic at minimum width and length, stacks of two or three where the
       full supply is across a device that is off.
     - ``leakage`` at the fast corner.
   * - DR-8
     - The gate opens and closes on rising clk_osc edges, so the count moves
       in steps of two edges (1.56%).
     - minor
     - Accuracy budget corrected to 2.8%.
     - ``tests/trim/tansy_trim_tb.sv`` and ``trim`` at every corner.
   * - DR-9
     - Every bias follows IBIAS, so the comparator delay moves f by about
       +3.9% and -2.1% for Iref at 0.7 and 1.3 times nominal.
     - minor
     - None. The delay share is needed for DR-4. The stretch row stays
       printed and unmet.
     - ``iref`` at every corner.
   * - DR-10
     - 1.56 us per code leaves no clean period for code 0 at slow.
     - minor
     - The bits steer their current to VSS when off (design note 2.4), so a
       code change settles within one period. Each code is held 2.2 periods
       of the slowest code of its group of eight at slow (1.8, 1.5, 1.3 and
       1.15 us), after a lead of 2.3 us from EN, and the last whole period
       of each hold is measured.
     - ``range``. Its script fails when a code has no whole period.
   * - DR-11
     - The trim run ended near done.
     - minor
     - The run stops 3 us after done (RV-18).
     - ``trim`` prints ``done_us``, ``final_code_us`` and
       ``periods_after_final`` and fails with fewer than four whole periods
       after the last TRIM change.
   * - DR-12
     - A 2 um wide rppd puts the VREF time constant near 100 ns.
     - minor
     - The rppd is 0.5 um wide in eight 50 kohm segments.
     - ``startup`` prints ``vref_first_edge_v_code*``.

2 Review of the First Circuit
=============================

The netlists, decks and waveforms of the first circuit were read again as at
a design review, and each finding was seen in a run. The table gives the
findings RV-1 to RV-7 with their fixes and the run or test that now covers
each. Design notes 2.1 to 2.10 give the runs behind the fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - Supply ramped to 1.2 V with EN tied to it at typical. The boost never
       released: VBP at 0.02 V, VBPC at 0.82 V, VREF at 0.13 V and CLK fast,
       because VBPC rising with the boost starved the cascodes of the input
       diode and the VREF branch. At slow with a 20 us ramp CLK stopped.
     - serious
     - An NMOS holds VBPC at VSS while the boost is on, so both cascodes
       stay on and the boost can only end. A 10 fF MIM from det to VDD arms
       the detector when EN is already high during a supply ramp. The
       scheme was reviewed before it was built (section 3). Since the
       one-shot boost (sections 6 and 7), a guard pulls VBPC to VSS
       whenever it rises above VBP, so the bias leaves that state without
       the boost.
     - ``startup`` at every corner: EN step at codes 0 and 31, supply ramps
       of 1 and 20 us with EN tied high, EN dropped for 50 ns, 200 ns and
       1 us. It prints ``first_edge_us`` and ``settle_pct`` as the worst
       case, and ``state_pct``, which the project's own row
       ``startup_state`` holds to 1%. ``make crossings``.
   * - RV-2
     - The bench's uncascoded NMOS sink gave 1.073 uA at 0.5 V and 1.147 uA
       at 0.7 V on its drain at typical, so every bench ran near 1.1 uA.
     - serious
     - Low-voltage cascode mirror of kit devices, within 1% of the
       reference from 0.3 to 1.0 V at tt, ss and ff from -40 to 85 C
       (design note 2.1).
     - Every bench prints ``ibias_ua`` and ``ibias_error_pct``, the
       current that its sink delivered.
   * - RV-3
     - The threshold resistor read 391 kohm at typical and 1 uA.
     - serious
     - Segments of 0.5 by 98.2 um, 400.06 kohm at typical.
     - ``startup`` prints ``rref_kohm`` from a second resistor fed with
       1 uA, and ``vref_ratio``, VREF over the delivered current times R.
   * - RV-4
     - The whole sign-off took 461 CPU-minutes, nearly four hours on two
       cores.
     - serious
     - Bench setting chosen against a 0.25 ns reference (design note 2.6),
       unit groups written as finger devices, current-steering bits so
       that each code needs only two periods, drift codes in one run, the
       trim deck run once.
     - ``make accuracy``. Every bench prints ``sim_us``, ``cpu_s`` and
       ``cpu_s_per_us``, and ``doc/cost.py`` sums them into the counted
       table of the README from the CI run. The sum is still over 150
       CPU-minutes and stands in ``signoff/pending`` (design note 2.15).
   * - RV-5
     - A runner of the project rewrote every deck to rerun stalled
       transients, and 17 transients in 12 of 41 runs stalled.
     - minor
     - Plain decks, run by a short runner that reruns a deck only after a
       stall. The stall is a Newton solution that turns into NaN when a long
       step runs through a slow edge into a gain stage, because the kit's
       PSP model has no voltage limiting (design notes 2.7 and 2.14). Two
       inverters buffer each latch input.
     - Stalls are still seen. Each deck runs through ``benches/run_deck.py``,
       which reruns a stalled deck with a tighter reltol or a shorter step
       and prints ``stall_reruns``, and the bench fails when its last
       attempt stalls (design note 2.14).
   * - RV-6
     - The worst step was 2.461% at slow, sample 1, against 2.5%.
     - serious
     - A delay set by a current from VBP into a 6 fF MIM in each latch
       input, which does not follow the ramp slope. The step from code 0
       to 1 with no mismatch is 2.224% at slow, 2.212% at typical and
       2.156% at fast, schematic, ``range`` runs of commit 0d7d2af (design
       note 2.8).
     - ``range`` at every corner with six samples, printing every step,
       ``max_step_pct`` and ``compression_pct``.
   * - RV-7
     - The input diode, the VREF copy, the base and the cascode bias were
       written with m and shared one width draw.
     - minor
     - Every group of units is one device of the whole width with one
       finger per unit (design note 2.3).
     - ``range`` with six samples at every corner.

3 Review of the Start-up Scheme
===============================

Before the start-up repair was built, the proposed scheme, a PMOS clamp
that would hold VBPC below VBP plus a threshold, was reviewed apart from the
design work, with only the specification, the architecture and the scheme
to go on. The review worked the supply ramps, EN drops and corner cases
through a reduced DAC in small simulations and reported the two findings
below. The fix that was built is the one that the review proposed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - Supply ramped to 1.1 V in 20 us with EN tied to it at ss, -40 C. The
       boost started near 0.62 V and held VBP at 0.002 V. The clamp's
       threshold, raised by body effect, left VBPC 0.65 to 0.7 V above VBP,
       so the cascodes still had only about 0.40 V. The same state held at
       ss and 85 C, fs and sf at -40 C and 1.1 V, and ss at 1.2 and 1.32 V.
     - serious
     - VBPC pulled to VSS by a minimum NMOS while boost is high, in place
       of the clamp.
     - ``startup`` ramp cases at every corner, ``make crossings``.
   * - SR-2
     - The argument for one stable state assumed that the sense copy
       carries a fixed fraction of the mirror current. With VBP near 0 it
       has a Vsg of 1.06 to 1.28 V, so det stayed high with VREF 14% above
       its final value (sf, -40 C, 1.1 V).
     - serious
     - The same NMOS. With both cascodes fully on during the boost, VREF
       heads toward VDD and the level device wins.
     - ``startup`` ramp cases, ``state_pct``.

The review found the scheme sound in the EN step at every corner it tried
(boost released 64 to 146 ns after EN), in EN drops of 50 ns, 200 ns and 1 us
at tt, ss, ff and sf, in 1 us ramps at ten corner combinations and in the
disabled current (2 pA added). It did not simulate the comparators and latch,
periods, mismatch or the region below 0.9 V beyond the ramps themselves.


4 Review of the Floorplan
=========================

The floorplan and matching plan, in the first version of the core layout
document, were reviewed apart from the design work, with only the
specification and the architecture beside them. The first cut of the
layout was drawn while the review ran, and the fixes below are in the
layout that was signed off. The
review worked each finding from kit data, small ngspice runs with the
kit's models, Magic extractions of test wires and the architecture's
period budget. It drew and extracted no part of the core. The table gives
its five findings, the fix of each and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FR-1
     - From the architecture's Ceff of 0.548 pF and its period budget, an
       18 um MIM (489 fF in the kit's model) leaves Ceff 7% low, which
       moves code 1 at the fast corner above 2.00 MHz.
     - serious
     - The side is set by runs of the extracted core, not by the plan's
       figure. After the comparator and delay currents were set for the
       drawn wiring (design note 3.3), code 16 at typical returned to its
       schematic frequency with a 17.6 um MIM and 16 to 20 fF of ramp
       wiring.
     - ``range`` at every corner and sample on the extracted core
       (``range_low``, ``range_high``).
   * - FR-2
     - Ramps taken out to a west corridor and back carry 24 to 34 fF of
       isolated wire, 109 to 156 fF with neighbours at 0.5 um, and differ
       by 10 to 47 fF between the two halves.
     - serious
     - No corridor. Every spine lies over its own devices, the cascode,
       comparator and capacitor rows share one axis, and each channel has
       its analog tracks next to the row, behind the supply tracks. The
       extracted ramps carry 16.4 and 19.6 fF (``make layout`` on commit
       a880bb3).
     - ``make layout`` prints the wiring of both ramps and of VREF
       (``layout/parasitics.py``, with its tests). ``range`` on the
       extracted core.
   * - FR-3
     - Each unit finger drawn as its own instance gives 117 fingers and 86
       dummies in the array, 203 PSP instances, which cost about 2 ms of
       CPU a time point on their own.
     - serious
     - The rows simulate the project's own extraction
       (``layout/merge.py``): parallel fingers of one device become one
       device of the whole width with ng set to their count, dummies are
       dropped and every wire capacitor of Magic is kept. The core has 134
       MOS and 5 MIMs, as in the schematic.
     - ``pex`` of ``signoff/tansy_core.toml``, which holds the netlist to
       the schematic and to Magic's capacitance. ``signoff/tansy.toml``
       runs no ``pex`` and simulates the same merged netlist. The counted
       CPU table of the README.
   * - FR-4
     - A reset or phase track beside a ramp track for 75 um couples about
       11 fF, which moves the start of a ramp by 6% of VREF.
     - moderate
     - Track order by class in every channel (analog next to the row, then
       the supplies, then logic), and analog spines kept 1 um from logic
       spines. The largest coupling from a logic net was 0.23 fF on a ramp
       and 2.2 fF on VREF, both from EN, which is static while running. In
       the layout with the one-shot boost it is 0.25 fF on a ramp from EN
       and 2.4 fF on VREF from phi2_n, which switches at every steering
       edge.
     - ``make layout`` prints the largest logic coupling of each ramp and
       VREF. ``range`` and ``drift`` on the extracted core.
   * - FR-5
     - The base is 20 fingers against a 28-finger input, so k is 0.714 +
       0.0179 code, 0.8% below the specification's expression. The three
       fingers of ``Mcas_bias`` can't all sit in point-symmetric pairs.
     - minor
     - The range is centred on the drawn ratio by the runs of FR-1, and the
       trim takes up the rest. The third finger of ``Mcas_bias`` pairs with
       the spare dummy, as the layout document now says. It only sets the
       cascode bias.
     - ``range`` and ``trim`` on the extracted core.

The review raised no finding on the mirrored comparators, whose offsets
from a linear gradient cancel in the period to first order. It did not
work a gradient between the centres of the L10, L20 and L40 groups, for
want of gradient data in the kit.

5 Review of the Plan for the Model, Controller and Flow
=======================================================

The plan for the last steps (the drawn core, the model, the controller's
bench and flow, the datasheet) was reviewed by reading, with the
specification, the architecture, the findings above, the tool notes and
the locked limits beside it. The review worked each case through the plan
and ran no simulation. Its five findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR-1
     - At the 1 ns step that accuracy needs, the trim, drift, new start-up
       cases and a range bench with holds near 2.4 us come to over 300
       CPU-minutes on the schematic, and drawn units add half again.
     - serious
     - A counted table (simulated microseconds times CPU seconds a
       microsecond) gates the work. The cuts come from what is simulated,
       among them finger groups extracted as one device of the whole
       width. The 200 CPU-minute line stays.
     - Every bench prints ``sim_us`` and ``cpu_s``. The README's counted
       table from the final CI run.
   * - PR-2
     - With f(14) = 1.985 MHz and f(15) = 2.020 MHz, counts of 126 and 128
       keep code 15, which is not the nearest, so a bench that asks for
       the nearest code fails a correct controller.
     - serious
     - A search passes within one count step (1.56%) of the nearest code's
       error and within 2.8% of 2.00 MHz. The parameter sets are
       synthetic, because the bench runs once with no corner.
     - ``logic`` (``benches/logic/tansy_logic_tb.sv``), which also prints
       how many searches ended on the nearest code.
   * - PR-3
     - The largest of 18 mismatch draws near 2.4% is a statistical
       outcome, not a design target.
     - moderate
     - The step from code 0 to 1 without mismatch is held at 2.3% at every
       corner, and the draws are judged against the locked 2.5%.
     - ``range`` with six samples at each corner (``range_step``).
       ``signoff sim`` range runs with ``--samples 0`` at each corner on
       the tree of commit 5d49ef8 (2.194, 2.230 and 2.147%), not in CI.
   * - PR-4
     - Block runs cannot be cut out of a flat extracted core.
     - serious
     - Currents and delays come from the leaf schematics, the ramp and
       core wiring from the extracted netlist.
     - ``model`` at every corner (``model_match``).
   * - PR-5
     - A cascode-bias fault is caught only by a model that is kept blind
       to the ramp's end.
     - moderate
     - The model's fault is a wiring slip at the core's level, both
       comparators biased from VBPC in place of VBP, which no leaf run
       sees.
     - ``tests/faults/comparator_bias_on_vbpc.patch``, caught by
       ``model_match``.


6 Review of the Drawn Core
==========================

The landed design with the drawn core was read again as at a design
review, with short runs of the extracted macro, and each finding below was
seen in a run. The table gives the findings on the start-up bias, the
crossings, the layout scripts, the controller, the bench runner and the
flow, with their fixes and the runs that now cover them. The other
findings of that review (RV-9, RV-12, RV-16, RV-19 and RV-23) are not in
this table, and section 9 gives RV-9, RV-12, RV-19 and RV-23. Design notes 5.1 to 5.7 give the runs behind
the new boost and design note 6 those behind the controller.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-8
     - The detector compared a sense PMOS on VBP with an NMOS on VREF, so
       the boost ended at an NMOS threshold (trip IBIAS 0.16 to 1.03 uA
       over the crossings) and fired again whenever IBIAS fell below it.
       At ss with bcs passives, -40 C and 1.1 V it fired every 0.29 us at
       the nominal 1 uA.
     - serious
     - One-shot boost (design note 5). A start diode takes IBIAS while the
       boost runs, the boost is four times a copy of IBIAS, the detector
       trips when half the mirror current passes a copy of IBIAS, and a
       latch holds the trip until EN falls. A guard pulls VBPC to VSS
       whenever it rises above VBP, so the bias leaves its second state
       without the boost. The scheme's review is section 7.
     - ``startup`` at every corner prints ``boost_refires``, which the
       project's row ``startup_boost_refires`` holds at 0, with the cases
       ``low`` (IBIAS at 0.7 times) and ``late`` (IBIAS 2 us after EN).
       ``make crossings`` (``doc/crossings.rst``).
   * - RV-10
     - ``doc/crossings.rst`` came from the first circuit's schematic and
       crossed the passives with the MOS only at 1.2 V and 27 C.
     - serious
     - ``make crossings`` runs the extracted core and crosses ss, ff and
       tt with the other passives at both temperature and supply ends, 32
       crossings in all, with the new start-up cases.
     - ``make crossings`` on the commit that ``doc/crossings.rst`` names.
   * - RV-11
     - ``layout/wires.py`` lumped each net's coupling to VDD on VSS, so a
       supply step moved VREF by -48% and +58% in the schematic at ss,
       -40 C against -17% and +19% with the extracted split.
     - minor
     - Each net's coupling to VDD stays on VDD in the wire files and in
       the model bench's block runs. ``make test`` fails when the
       committed wire files differ from those of the present extraction.
     - ``make test`` (``layout/wires.py --check``),
       ``tests/test_model_bench.py``.
   * - RV-13
     - ``layout/merge.py`` grouped fingers without their width and summed
       junction areas by position, so a finger of the wrong width or one
       drawn the other way round would be averaged out after LVS.
       ``tansy_dac.sch`` gave the cascode bias branch as 54 nA.
     - minor
     - The width of a finger is in the group's key and the junctions are
       summed by net. The branch is given as 3/28 of the diode current.
     - ``tests/test_merge.py``. The merged netlist of the present layout
       is unchanged by the fix.
   * - RV-14
     - With the last window's choice forced to the lower code, or with a
       target of 126 in place of 128, every check of the logic bench and
       of ``tests/trim`` still passed. None of the bench's 37 final picks
       took the upper code.
     - serious
     - The logic bench has a scoreboard. It counts the clk_osc edges that
       find the controller's gate high, predicts every trial code, the
       further window and the final code from its own counts and its own
       target, and compares them and the controller's count in every
       window. Count cases against a source of the bench's own, whose
       frequency follows TRIM from a table of exact counts, force an upper
       pick, an upper pick after code 0, a tie and a count of 128. The
       bench fails unless windows reading 127 or 128, upper picks, an
       upper pick after code 0 and a window after a tie have all occurred.
     - ``logic``, with the planted faults ``final_pick_lower.patch`` and
       ``target_126.patch`` beside ``sar_keep_too_fast.patch``, each of
       which ``logic_bench`` must catch.
   * - RV-15
     - The window opened and closed on rising clk_osc edges and the count
       was twice the rising count, so one count was 1.56%. The Monte Carlo
       ended off the nearest code on 210 of 1,000 parts.
     - minor
     - A second window opens and closes on falling edges, with its own
       synchroniser, counter and return path, and the two counts are read
       after both windows have come back, each within four tclk periods,
       so one count is 0.78%. The sixth window is gone: the pair's counts
       come from the trials (design note 6.2), and a further window runs
       only when the search ends at code 0 or the pair ties.
     - ``logic`` (a 2.016 MHz source at 48 phases must read 129 or 130,
       and stops with only one chain opened or closed must end within six
       tclk periods), ``make montecarlo`` (``doc/montecarlo.rst``).
   * - RV-17
     - ``flow/config.mk`` replaced the platform's routing tracks and its
       global-routing adjustment to save run time, while the README called
       the flow stock.
     - minor
     - The flow runs with the platform's own tracks and adjustment. The
       overrides had taken 115 s of CPU against 251 s for the stock run of
       the same tree. The routed GDS is not run through the kit's KLayout
       DRC or an LVS.
     - ``flow``.
   * - RV-18
     - The trim bench stopped at 230 us where a search could take 231 tclk
       after a release at 1 us, trim was selected by the unsynchronised
       test_mode, the model loaded vdd0 and temp0 and never used them, and
       the README and datasheet said that the model bench ran each code
       from its own EN step.
     - minor
     - The trim bench stops 3 us after done, with a limit of 240 us that a
       six-window search meets. trim takes the search's code only when
       test_mode and its synchronised copy are both high, and fuse_in at
       once when test_mode is low, which needs no tclk. vdd0 and temp0 are
       gone. The documents say that the model bench steps TRIM after one
       EN step.
     - ``trim`` at every corner, ``logic``.
   * - RV-20
     - ``benches/run_deck.py`` reran a stalled deck at a largest step of
       2 ns, coarser than the 1 ns of ``model_blocks.sp``.
     - serious
     - Each rerun scales every transient's own steps, by 1, 0.5 and 0.5
       with reltol at 0.9e-4, the configured value and 0.8e-4, and a deck
       whose transient lines cannot be read fails before its first run.
     - ``tests/test_run_deck.py``, over every deck in ``benches/`` and
       ``records/`` and the trim deck, with a stall in the last attempt
       that must fail the bench.
   * - RV-22
     - ``benches/logic.py`` passed a bench that ran no check. The trim
       bench took the frequency from the first edge after done, where
       the final pick can still move TRIM. FR-3 named a ``pex`` check that
       ``signoff/tansy.toml`` does not run and DR-10 a lead of 1.5 us where
       ``range.sp`` leads by 2.3 us from EN. ``doc/plots.py`` stamped the
       checked-out commit, not the run's.
     - minor
     - ``logic.py`` fails on zero checks, cases or searches. The trim
       bench measures three whole periods from the second rising edge
       after the last TRIM change. FR-3 and DR-10 are corrected.
       ``.ci/run`` and ``make signoff`` write the run's commit beside the
       run folders, and ``doc/plots.py`` stamps that and fails without it.
     - ``logic``, ``trim`` at every corner, ``make plots``.
   * - RV-21
     - The supply-ramp cases timed a first edge from VDD reaching 1.1 V,
       where CLK already runs, and the datasheet listed ramps under the
       first-edge row.
     - minor
     - The ramps give no first edge. Their settling and bias state still
       count in ``settle_pct`` and ``state_pct``.
     - ``startup`` at every corner, datasheet section 3.2.

7 Review of the One-Shot Boost
==============================

The one-shot boost was reviewed apart from the design work, with only the
specification, the architecture, the findings of section 6 and the
proposal to go on. The proposal came with an
extracted core into which the new devices had been edited, with estimated
wire loads. The review worked EN steps at the three corners, 42 crossings of
the MOS and passive corners at the supply and temperature ends, supply
ramps of 1, 20 and 100 us with EN tied to the supply, EN drops of 10 ns to
1 us, IBIAS at 0.7 times, IBIAS arriving 2 us after EN, IBIAS and supply
dips while running, the disabled and enabled currents and a start from the
second bias state at fast, in ngspice runs of the whole macro. The
schematic and the layout were drawn and committed while the review ran, so
the boost was built before its review had ended, and the changes of design
notes 5.3, 5.6 and 5.7 were made in that time for causes of their own. The
table gives the review's four findings, the fix of each and the run that
covers it, on the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR-1
     - After an EN drop of 10 or 50 ns at tt and ff, the boost ended 2 to
       8 ns after EN rose, with VBP 336 to 374 mV above its final value,
       and the third period after the drop was 4.25% (tt) and 7.9% (ff)
       long. The sense drain floated while the boost was off, rose above
       the supply with VBP and tripped the detector as the boost switch
       closed.
     - serious
     - An NMOS empties the sense drain while EN is low, and the PMOS
       cascode keeps that drain off the detector node (design notes 5.6
       and 5.7).
     - ``startup`` drops of 50 ns, 200 ns and 1 us at every corner, each
       with one boost pulse. Probe runs on the drawn core at code 31 with
       drops of 10, 50 and 100 ns at tt and ff fired the boost once at
       each EN rise and gave a third period within 1.61%.
   * - BR-2
     - The trip level of a slow VBP sweep was 0.55, 0.33 and 0.79 of IBIAS
       at tt, ss and ff and 0.23 to 0.33 over three mismatch seeds at ss,
       not the 0.3 of the proposal, because the 0.15 um trip device
       carried more than its share of width and was not a current source
       near VSS. The boost ended with the mirror above its final current,
       and with IBIAS at 0.7 times at ff the third period was 2.33% short.
     - moderate
     - Trip device and copy diode of the same 0.5/1 um units, and the
       cascoded sense drain, which shortens the detector's delay (design
       notes 5.3 and 5.7).
     - On the drawn core, a slow VBP sweep with the boost held on gives a
       trip at 0.455, 0.424 and 0.484 of IBIAS at tt, ss and ff, 0.424
       and 0.486 at ss with bcs and ff with wcs passives, and 0.385 to
       0.503 over four mismatch seeds at ss and two at ff (probe decks,
       not kept). ``startup`` case ``low`` at every corner.
   * - BR-3
     - The n-well of the guard's input pair floated in the proposal's
       netlist, at -0.22 to +0.32 V against 0.6 V on the pair's sources.
     - minor
     - The pair's well is tied to its common source in the schematic and
       the layout.
     - LVS of ``signoff/tansy_core.toml``.
   * - BR-4
     - In a 100 us supply ramp at ff with bcs passives, 85 C and EN tied to
       the supply, the latch and the start diode oscillated at 0.37 to
       0.42 V of supply, and the boost fired 13 times. The bias still
       ended at the EN step's state.
     - minor
     - No change was made for this finding. The drawn core differs from
       the proposal in the sense path (design notes 5.6 and 5.7).
     - Probe runs of 100 us ramps on the drawn core at tt, ss and ff (not
       kept): the boost rose above half of the supply once in each, at
       0.37, 0.65 and 0.15 V, and VBP and VBPC ended within 0.5% of the
       EN step's values at the same corner. ``startup`` ramps of 1 and 20 us at every corner
       count one pulse each.

The review also found the scheme sound in the EN step at the three
corners, in its 42 crossings (first edges 0.53 to 0.73 us, worst third
period 1.08%, 0.11% at the failing crossing of RV-8), in 1 and 20 us ramps,
in EN drops of 200 ns and 1 us, with IBIAS at 0.7 times, late and dipping,
in supply dips and in the disabled current (22.9 nA for the core). It did
not reach the second bias state at tt and ss, where its operating point
did not converge, did not map EN drops between 50 and 200 ns, ran no mismatch
transients and no code between 0 and 31.

8 Review of the Controller Change
=================================

Counting both edges and dropping the sixth window changed the controller's
plan, so the change was reviewed before the controller was written. The
review had the specification, the architecture, the findings RV-14, RV-15
and RV-18 and a written proposal, and worked through it with a script over
every outcome of the five trials, a behavioural Monte Carlo of 20,000
parts with the logic bench's formula and the Monte Carlo record's
spreads, Icarus runs of a prototype of its own with planted slips, the
project's reset test on that prototype and one synthesis probe. It did not
run the flow, STA or any transistor bench. The table gives its six
findings and what was done with each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - The counts of the pair that come from the trials are biased, the
       kept one at most 128 and the dropped one at least 129. Counts 117,
       133, 125, 129 and 127 end at code 21 on a tie that picks 21
       (0.855%), where a fresh count of code 22 reads 128 and picks the
       nearest code, 22 (0.618%). In the behavioural parts the proposal
       ended off the nearest code on 13.7% against 11.5% with six windows
       always.
     - minor
     - On a tie the upper code is counted again in a sixth window, which
       the review measured at 9.8% off the nearest code with a sixth
       window in 27% of searches. The Monte Carlo record compares the
       controller with the same pair keeping the lower code on a tie and
       with the search code alone, from the same windows.
     - ``make montecarlo`` (``doc/montecarlo.rst``).
   * - CR-2
     - The timing constraints named only the rising chain's cells, so the
       flow's crossing check would stop on the falling chain. The kit has
       no falling-edge flop, so each becomes an inverter on the clock of a
       rising-edge flop.
     - minor
     - ``flow/constraint.sdc`` bounds the gate into both synchronisers,
       both returned gates and both count buses.
     - ``flow``, whose timing script fails on a crossing path without an
       exception.
   * - CR-3
     - Two cases of the logic bench waited for a sixth window that their
       sets never run.
     - minor
     - They use sets that end at code 0, and a stop in the fifth window
       was added.
     - ``logic``.
   * - CR-4
     - A controller that checked only the rising chain's opening passed
       every stop case, yet ended 36 tclk periods after a stop that left
       only the other chain open.
     - minor
     - Four stops with one chain opened or closed, each of which must end
       within six tclk periods.
     - ``logic``.
   * - CR-5
     - Whether a slip of the pick or the target is seen depends on the
       phase, not on what a set aims at, so a bench can pass a slip by
       chance.
     - minor
     - The scoreboard uses its own target and count and compares the
       controller's count in every window, count cases force each kind of
       pick at every phase, and the bench fails unless each kind has
       occurred. The 2.016 MHz source has a 50% duty, inside the 48.8% to
       51.2% for which 128 cannot occur.
     - ``logic``, the planted faults of RV-14.
   * - CR-6
     - The proposal's wording: the old search took five windows when it
       ended at code 31, f(31) lies below the target plus one count rather
       than below the target, and a search ending at code 0 still takes
       six windows, so the trim bench may stop earlier only where it fails
       without done.
     - minor
     - The datasheet gives the search as five windows and a sixth after a
       tie or at code 0. The trim bench stops 3 us after done, fails
       without done, and its limit of 240 us meets six windows.
     - ``trim`` at every corner.

9 Field Gaps, Records, Unit Mismatch and Jitter
===============================================

Four findings of the review of the drawn core, and IB-1 from a later
start-up run, are answered below. RV-9 is
covered by a bench and a row that still fails, because neither bias change
that would fix it is in the product: the first was reviewed and not built
(section 10), the second was reviewed, drawn and not adopted (section 11).
Design notes 7.1 to 7.4 give the runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-9
     - In a field gap the tag's supply falls to 1.1 V and IBIAS to 0.7
       times. The comparators and the latch delays are biased from VBP, so
       on the extracted core at code 16 the clock ran 5.95% slow through
       the gap at typical, 5.38% at slow and 6.64% at fast.
     - serious
     - Not fixed. The ``field`` bench and the rows ``field_sag``,
       ``field_overshoot``, ``field_ripple`` and ``field_boost`` hold the
       gap, the overshoot, the ripple and the boost at every corner.
       ``field_sag`` stands in the pending list. A bias from a beta
       multiplier met the row on the schematic but missed the binding
       drift row at fast and -40 C (section 10). A second proposal, drawn
       and kept in ``records/bias_change``, met it on its extracted core
       at every corner but missed a range row and the start-up settling
       (section 11, design note 7.3), so it is not adopted.
     - ``field`` at every corner, with the ideal core's bound for single
       periods beside the worst period.
   * - RV-12
     - The kit draws one width error on an instance's total width, so the
       DAC's finger devices understate the units' spreads: bit 4 (16
       fingers) 0.271% of its own against 0.433% with unit instances in
       200 samples at typical.
     - minor
     - ``make montecarlo`` runs the DAC leaf with one instance a finger
       (``montecarlo/units.py``). Design note 7.4 gives both sets of
       spreads and the three-sigma step from code 15 to 16, about 2.15%.
       The range bench keeps the finger devices of the extracted core.
     - ``make montecarlo`` (``doc/montecarlo.rst``), not in CI. Tests of
       the splitter in ``montecarlo/test_montecarlo.py``, in CI.
   * - RV-19
     - Design notes 4.6 and 4.7 gave three attempts each for the supply
       budget and the reference shift only as table figures, with no base
       commit, patch, command or log, and one current split came from a
       deck that was not kept, so the pending rows could not be reproduced.
     - serious
     - The six attempts were run again on commit a15e850, each as a patch
       that changes the schematic and the layout alike, clean in the kit's
       KLayout deck and in LVS with the capacitor plates 0.4 um apart as at
       that commit (datasheet section 9), and are kept in ``records/attempts`` with every ``signoff
       sim`` command and its figures. The notes' tables now give the
       recorded figures, and the split that was not kept is no longer
       quoted. The drawn second bias change (section 11) met the
       reference shift at every corner (at most 0.646%) but is not
       adopted, so both pending entries still rest on the attempts on the
       built core. The supply budget was not attempted again.
     - ``records/attempts`` (rerun by hand, not in CI), design notes 4.6
       and 4.7, ``signoff/pending``.
   * - RV-23
     - Neither the datasheet nor a bench gave the period jitter, and a
       transient run of ngspice cannot show it.
     - minor
     - The ``noise`` bench estimates it from ``.noise`` at the crossings
       of the extracted core (about 540 ps rms over one period at every
       corner). A scratch ``.noise`` run of ``tansy_rref`` alone (not kept) with the default
       solver gave 81.44 nV/sqrt(Hz) against 81.43 for 4kTR, so the rppd
       is not silent. The datasheet gives the figure as an estimate.
     - ``noise`` at every corner, row ``noise_jitter`` with no bound.
   * - IB-1
     - 1 pF on IBIAS: worst period from the third on 9.457% off at fast,
       3.466% at typical, EN step, code 31, extracted core.
     - note
     - Pin condition and runs in datasheet sections 2.1 and 3.1.
     - Scratch runs, not kept.

10 Review of the Bias Change
============================

A bias that does not follow IBIAS changes the architecture, so the
proposal of design note 7.3 was reviewed before it was built. The review
had the specification, the architecture, the findings RV-9 and DR-9, the
proposal with its scratch netlists and figures, and worked the corners,
the crossings and a field gap through it with the project's own
``field``, ``startup`` and ``drift`` decks on the schematic, a loop-gain
run of the bias with its real loads and a mismatch run of the bias block.
It did not run an extracted core, which the proposal does not have, the
range bench with mismatch samples, drift at the crossings, supply ramps
longer than 20 us, the field bench at the crossings, the supply bench over
whole periods, or the trim and model rows. The table gives its three
findings and what was done with each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-24
     - The bias is PTAT and lengthens every delay that it feeds at cold.
       At ff with bcs passives, 1.1 V and -40 C, code 31 ran 8.10% below
       its frequency at 1.2 V and 27 C in the ``drift`` deck, against the
       locked 8%, where the built schematic gives +2.23%. The stretch row
       of 4% fails at every corner's worst code.
     - serious
     - The second proposal times the latch delays from a replica level to
       a threshold n Vt ln 4 above it, so that they track R times C. Its
       extracted core gave 5.424% at fast, 1.1 V and -40 C, inside the
       locked 8% but not the 4% stretch row. It is not adopted (section
       11).
     - ``drift`` at fast, 1.1 V and -40 C on the record
       ``records/bias_change``, not in CI.
   * - RV-25
     - At fs the kick biases the comparators about 100 ns after EN, while
       the boost still holds VREF and the ramps near 0 V, so a comparator
       fires with both inputs near 0 V. The first edge came 0.137 us after
       EN at fs, 1.1 V and -40 C, and the first period was 39.5% long at
       code 0 and 91.1% at code 31. The kick loop rang at 18 to 22 MHz
       while the boost was high.
     - minor
     - The second proposal holds the latch and, after RV-27, the
       comparators while the boost is high. Its first edge came 0.574 to
       0.811 us after EN at the three corners in the second state.
     - ``startup`` at every corner on the record, not in CI. ``make
       crossings`` was not run on it.
   * - RV-26
     - With EN low at ff, 1.32 V and 85 C the macro drew 42.5 nA against
       23.1 nA for the built schematic, 18.3 nA of it in the bias block's
       long fourfold NMOS with its drain at VDD (DR-7).
     - minor
     - The second proposal has an EN switch in that leg. Its extracted
       core drew 31.995 nA at fast, 6.515 nA of it in the bias block.
     - ``leakage`` at fast on the record, not in CI.

The review found the proposal sound in the field gap on the schematic
(gap -2.32%, -1.64% and -2.22% at typical, slow and fast, overshoot at
most +1.95%, worst period under ripple at most 0.85%, one boost at
start-up only, the bias held through the gap), in the start-up cases of
the ``startup`` deck at the three corners and six crossings (settling at
most 0.91%), in the bias loop's stability with its real loads (loop gain
0.34 to 0.38 at low frequency, never above 0.37 in magnitude, over seven
process, supply and temperature cases), in the steps from code 0 to 1
(2.176%, 2.199% and 2.111%) and in the supply current (5.608 uA at
typical, code 31, on the schematic). The bias block's own mismatch gave a
bias current spread of 9.5 to 13.0% (one sigma), which moved f(30) at slow
to 2.061 MHz for a 17% lower bias.

11 Review of the Revised Bias Change
====================================

The second proposal of design note 7.3 was reviewed on its schematic
before it was drawn. The review had the specification, the architecture,
the findings RV-9 and RV-24 to RV-26, the proposal with its prototype
netlists and figures, and ran the project's ``field``, ``startup``,
``drift``, ``range`` (with the six mismatch samples at slow), ``supply``,
``iref`` and ``leakage`` benches on the schematic core, scratch decks of
the start-up at ten process, passive, supply and temperature crossings,
a 30-copy mismatch run of one comparator's trip point and runs with IBIAS
missing and EN toggled during the boost. It did not run an extracted core,
the range samples at typical and fast, drift or the field gap at the
crossings or with mismatch, the trim, model and noise benches, a DC sweep
of the loop broken at VBIAS or any AC run of the loop. The table gives its
findings. The change was then drawn with the fixes of RV-27 and RV-31, and
again with that of RV-28, and the figures of both extracted cores are in
``records/bias_change``. It is not
adopted, so every fix below is in that record only, and none is covered
in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-27
     - At EN the ramps and VREF are both near 0 V, so the deliberate offset
       trips both comparators, and the latch's hold forces only Q_N. CLK
       went high from 0.277 to 0.616 us at typical while the boost ran,
       and the start-up bench timed this pulse as the first edge.
     - serious
     - The comparators are enabled by RUN (EN and not the boost) like the
       latch. The first edge then came after the first ramp, 0.574 to
       0.811 us after EN. A start-up check that fails on a CLK edge under
       the boost comes with the change.
     - ``startup`` at every corner on the record.
   * - RV-28
     - The bias current follows the supply: from the gap at 1.1 V to the
       overshoot at 1.32 V the bias resistor's voltage rose 8.6% at slow,
       and the overshoot came to 2.937% against 2.5%.
     - serious
     - The first drawn state gave 3.174%. DC sweeps of the loop alone
       traced it to the fourfold NMOS's drain. The second state cascodes
       that drain from a stacked diode, which cut the current's rise to at
       most 0.78% in the sweeps and the overshoot at slow to 2.201%.
     - ``field`` at slow on the record.
   * - RV-29
     - Two of the six mismatch samples at slow gave f(30) below 2.00 MHz
       (1.9680 and 1.9980 MHz). The compression rose to 16 to 17%, beyond
       the architecture's 12% bound on the delay share.
     - serious
     - Open. The second drawn state gave 1.9925 MHz in one sample.
     - ``range`` at slow with samples on the record.
   * - RV-30
     - With IBIAS missing the boost never ends, the kick keeps the loop
       overdriven, CLK stays high and the macro draws 7.34 uA at typical
       and 8.61 uA at ff, 1.32 V and 85 C.
     - minor
     - RUN now holds CLK low while the boost runs. The current was not
       run again.
     - Not covered.
   * - RV-31
     - The leakage bench's block split still named the DAC's old ports, so
       the disabled current could not be measured.
     - minor
     - The record's leakage bench takes the new ports and gives the bias
       block a share: 31.995 nA at fast, 6.515 nA of it in the bias
       block, in the second state.
     - ``leakage`` at fast on the record.
   * - RV-32
     - Drift at ff, 1.1 V and -40 C, code 31, reached -6.469%, with 1.5
       points of margin to the locked 8%, and code 31 at fast moves from
       -6.47% at -40 C to +4.98% at 85 C.
     - minor
     - Open. The second drawn state gave 5.424%.
     - ``drift`` at fast, 1.1 V and -40 C on the record.
   * - RV-33
     - The deliberate offset is n Vt ln 2, so it grows with temperature
       (-17.6 mV at -40 C to -27.8 mV at 85 C at tt), and it spreads by
       7.4 mV (one sigma) over 30 mismatch copies.
     - minor
     - Open. A larger input pair (2/1 and 4/1 um) slowed the comparator
       (design note 7.3).
     - Not covered.
   * - RV-34
     - VBIAS moves by 33 mV peak to peak within each period at tt and
       37 mV at ff, code 31, from the drains that swing beside it.
     - note
     - Open. A MIM from VBIAS to VDD or a leg of its own for the latch.
     - Not covered.
   * - RV-35
     - The replica level takes each delay node's charge at reset and
       rises to 0.287 V at tt against 0.156 V. At ff, code 31, it has not
       settled when the next delay starts.
     - note
     - Open. A replica for each side or a MIM on it.
     - Not covered.
   * - RV-36
     - The kick pulls VBIAS to 0.14 V, and the loop then takes about
       1 us to settle.
     - note
     - Open. The second state's kick feeds the NMOS diode instead, which
       brought the settling at typical to 1.615%, but at fast it read
       2.416% against 2%. Larger bias devices settled too slowly (design
       note 7.3).
     - ``startup`` settling on the record.
   * - RV-37
     - The 1.2 Mohm bias resistor sits inside the loop but outside the
       drawn core, where no locked row sees its layout.
     - note
     - Open. The record keeps it outside like ``tansy_rref``.
     - Not covered.
   * - RV-38
     - The supply current had about 0.115 uA of margin to 5.641 uA by
       estimate.
     - note
     - The drawn states drew 5.606 and 5.599 uA at typical, code 31.
     - ``supply`` at typical on the record.

The review found the proposal sound in the field gap's mean and ripple at
every corner, in the loop's start in every case of the start-up bench and
at all ten crossings, in the reference shift (0.282%, 0.457% and 0.213% at
typical, slow and fast) and in a restart after EN was toggled while the
boost ran.
