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
leaves its channel reaches the other channels through a Metal2 spine in a
corridor along the core's west edge. Metal4 and Metal5 appear only in the
capacitor via stacks, and TopMetal1 only over the capacitors.

The table below lists the rows from the south edge to the north edge.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Rows
     - Contents
     - Reason
   * - Latch
     - SR latch, input delays, phase and reset gates, CLK buffer
     - The fastest edges sit farthest from the ramp and VREF nets
   * - DAC logic
     - EN and TRIM inverters, start-up detector and boost, IBIAS switch,
       bit select and dump switches
     - Switch charge stays below the unit array
   * - DAC array
     - Unit fingers in three groups by gate length, with dummy rows
     - Common centroid, section 2
   * - DAC analog
     - Input and VREF cascodes, cascode bias diode, steering switches and
       ramp cascodes
     - Beside the comparators and capacitors they feed
   * - Comparators
     - ``xcmp1`` and ``xcmp2`` mirrored about the core's vertical axis,
       with each reset switch beside its comparator
     - A gradient shifts the two thresholds in opposite directions, so
       their sum, which sets the period, keeps it only to second order
   * - Capacitors
     - The two 18 um MIMs side by side with the same surroundings
     - Equal plates and equal neighbours for the two half periods

The corridor holds the spines in three bands: digital nets (TRIM, EN,
phases, resets, CLK) on the west, then the VDD and VSS spines as a shield,
then the analog nets (VBP, VBPC, VREF, ramps) next to the array. The ramp
and VREF spines run only from the DAC analog row to the capacitor row.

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
proportion to its count. Every device of a group therefore has its
centroid at the group's centre, and a linear gradient in either direction
cancels in each ratio. The input diode ``Mdiode`` and the VREF copy
``Mref`` sit inside the L10 group with the base, so the three currents that
set VREF and the base charge follow one another. Each row ends in a dummy
finger at both sides, and a dummy row lies on the south and north sides of
the array. Dummies have gate, source, drain and well on VDD.

The two comparators are mirror images. Within a comparator the input pair
shares one n-well tied to its common source, with the two input devices
side by side.

3 Ports
=======

Every port is a Metal3 label on its spine in the top cell, so that the
level above lands on the west edge. The table gives their order from
south to north.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Position
   * - ``clk``
     - Latch rows
   * - ``en``, ``trim4`` to ``trim0``
     - DAC logic rows
   * - ``ibias``
     - DAC logic rows, beside the IBIAS switch
   * - ``vdd``, ``vss``
     - Shield band, full height
   * - ``vref``
     - DAC analog row, nearest to the resistor at the level above
