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
       waiting.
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
     - MIM of 19 um square, set from the range runs of the first circuit at
       slow and fast. Steering above the cascode leaves no swinging node on
       a fresh capacitor.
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
     - Each code is held 2.4 us (three periods of code 0 at slow), in four
       runs of eight codes, each after a 3 us lead-in, and the last whole
       period of each code is measured.
     - ``range``. Its script fails when a code has no whole period.
   * - DR-11
     - The trim run ended near done.
     - minor
     - The run lasts 236 us.
     - ``trim`` prints ``done_us`` and ``periods_after_done`` and fails
       with fewer than three whole periods after done.
   * - DR-12
     - A 2 um wide rppd puts the VREF time constant near 100 ns.
     - minor
     - The rppd is 0.5 um wide in eight 50 kohm segments.
     - ``startup`` prints ``vref_first_edge_v_code*``.
