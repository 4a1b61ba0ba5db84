.. ============================================================================
.. layout.rst   Floorplan and matching plan of tansy_core
.. ============================================================================

==============================
TANSY Core Layout
==============================

1 Floorplan
===========

The core is drawn in Magic by ``layout/tansy_core.tcl``, which places the
kit's device generators (``sg13_lv_nmos``, ``sg13_lv_pmos``, ``cap_cmim``)
and draws every wire by hand. The resistor ``tansy_rref`` is not drawn and
connects to the ``vref`` pin.

Devices sit in horizontal rows. Each row has a tap strip along its devices
(an n-tap in each n-well, a p-tap beside each NMOS group), a source and
drain channel above and a gate channel below. A channel holds horizontal
Metal3 tracks at a 0.5 um pitch, one track per net. Every device terminal
rises or drops on its own Metal2 vertical to its net's track. A net that
leaves its channel, and every port, gets a vertical Metal4 spine over its
own devices, at the top plate stack of a capacitor where it has one and at
the mean of its pins otherwise. Analog spines keep 1 um from logic spines.
Within a channel the analog tracks lie next to the row, then the supply
tracks, then the logic tracks, so the supplies shield the analog nets.
Metal5 appears only in the capacitor stacks, and TopMetal1 only over the
capacitors.

The table below lists the rows from the south edge to the north edge.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Rows
     - Contents
     - Reason
   * - Latch
     - SR latch and CLK buffer, then the phase and reset gates, each gate's
       PMOS and NMOS side by side
     - The fastest edges sit farthest from the ramp and VREF nets
   * - DAC logic
     - EN and TRIM inverters, IBIAS switch and hold, cascode bias diode and
       clamp, bit select and dump switches
     - Switch charge stays below the unit array
   * - DAC array
     - Unit fingers in three groups by gate length, with dummy rows
     - Common centroid, section 2
   * - Start-up
     - Start diode, reference copy, boost and its clamps, VREF clear, the
       MIM that powers the latch up armed
     - The boost devices sit beside the copy that sets their current
   * - Trip and guard
     - The fourteen sense units of 0.3/10 um, their cascode and switches,
       trip device, latch, and the VBPC guard
     - The detector node stays short, because its delay sets how far the
       boost overshoots
   * - Latch inputs
     - One row for the delay and buffers of ``set_n`` and one for
       ``reset_n``, each stage beside the next
     - The comparator outputs and the current-set delay nodes stay short
   * - DAC analog
     - Input and VREF cascodes, steering switches and ramp cascodes
     - Beside the comparators and capacitors they feed
   * - Comparators
     - ``xcmp1`` and ``xcmp2`` mirrored about the core's vertical axis,
       with the two reset switches between them
     - A gradient shifts the two thresholds in opposite directions, so
       their sum, which sets the period, keeps it only to second order
   * - Capacitors
     - The two 17.6 um MIMs side by side with the same surroundings, their
       Metal5 bottom plates 0.6 um apart (M5.f)
     - Equal plates and equal neighbours for the two half periods

The rows of the cascodes, the comparators and the capacitors share one
vertical axis, so each ramp runs from its cascode to its comparator, reset
switch and capacitor over a few micrometres.

The first version of this plan had a single latch row, the start-up
devices in the DAC logic row and every spine in a corridor on the west
edge. The review of section 4 of the design review and the runs of design
notes 3.1 to 3.3 changed it to the plan above.

2 Matching Plan
===============

Every mirror unit is a single 0.3 um PMOS finger of one gate length, drawn
as its own generator instance, so that the units of one device can be
spread over the array. The table gives the groups.

.. list-table::
   :header-rows: 1
   :widths: 14 16 40 30

   * - Group
     - Finger
     - Devices (fingers)
     - Arrangement
   * - L10
     - 0.3/10 um
     - ``Mdiode`` (28), ``Mref`` (28), ``Mbase`` (20), ``Mcas_bias`` (3)
     - 8 rows of 10, one spare slot as a dummy
   * - L20
     - 0.3/20 um
     - ``Mbit4`` (16), ``Mbit3`` (8)
     - 4 rows of 6
   * - L40
     - 0.3/40 um
     - ``Mbit2`` (8), ``Mbit1`` (4), ``Mbit0`` (2)
     - 5 rows of 3, the centre slot a dummy

Within a group the slots are filled in pairs that are point symmetric
about the group's centre, each device taking its pairs in turn in
proportion to its count. Every device of a group with an even count
therefore has its centroid at the group's centre, and a linear gradient in
either direction cancels in each ratio. ``Mcas_bias`` has three fingers in
a group of 80 slots, so its third finger pairs with the spare dummy and
its centroid lies off the centre. It only sets the cascode bias. The input diode ``Mdiode`` and the VREF copy
``Mref`` sit inside the L10 group with the base, so the three currents that
set VREF and the base charge follow one another. Each row ends in a dummy
finger at both sides, and a dummy row lies on the south and north sides of
the array. Dummies have gate, source, drain and well on VDD.

The two comparators are mirror images. Within a comparator the input pair
shares one n-well tied to its common source, with the two input devices
side by side.

3 Ports
=======

Every port is a Metal4 label at the south end of its spine in the top
cell. The level above reaches the pins from Metal5.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Position
   * - ``clk``
     - Latch rows
   * - ``en``, ``trim4`` to ``trim0``, ``ibias``
     - DAC logic row
   * - ``vdd``, ``vss``
     - Spines over the whole height
   * - ``vref``
     - DAC analog row
