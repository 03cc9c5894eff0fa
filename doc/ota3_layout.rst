===========
OTA3 layout
===========

The OTA3 block is one top cell, ``ota3``, that places the seven group cells once each and wires them. The MIM array of CC1 and CC2 lies over the devices, and with the strips beside it that take its top plates down it sets the block's size. Everything else fits under it. ``Ota3.draw`` in ``elect/blocks/ota3.py`` builds the cell from the design point, and ``elect/blocks/ota3_layout.py`` holds the floorplan, so a resized point redraws the block.

.. figure:: ota3_layout.png

   The block from ``build/gds/ota3.gds``, drawn by ``python3 doc/render.py`` with the array's Metal5, MIM, TopVia1 and TopMetal1 hidden. The outer frame is the block's boundary. The array's boundary shares its top and bottom and lies 1.53 um inside it at either side.

Floorplan
=========

The NMOS groups and the output pair are stacked at the left, from the bottom: the load pair M3 and M4, the M5 and M9 mirror, the sink M7 and the output pair M8 and M10. Each is mirrored so that its ports face a channel of Metal3 columns on its right. The resistor array stands to the right of the channel, turned a quarter clockwise, so that its A ends (O1, O2) leave at its top and its B ends (G34) at its bottom, both on the side that faces the channel. The input group sits across the top. It is placed as near the centre line as it can be while the channel's O1 and O2 columns still rise straight into it and land on the drain tracks of M1 and M2.

The channel holds one column for each net, from left to right O1, VSS, O2, VDD, OUT, N10, N2 and G34. Each group port runs out on Metal2 to its net's column, and each column is one straight Metal3 line, so no two nets cross on one layer. The high-impedance nodes stay short this way. O2 runs from the load pair's drain past the M5 and M9 gates and the R2 end straight up into the input group, and G34 is a few micrometres from the resistors' B ends to the load pair's gate. VSS runs between O1 and O2, so that the two first-stage outputs don't face each other over the channel's height.

Four Metal4 trunks cross the block just above the stack. O1 goes to the array's left edge, N2 to the input group's right edge and to the array's right edge, and VDD and VSS to the block's left edge and to the input group. The top plates of CC1 and CC2 leave the array past its outer columns on TopMetal1, each from the unit nearest its trunk, and come down through TopVia1, a Metal5 strip and Via4 to it. OUT is on the Metal5 bottom plates of both capacitors. A Via4 in a bottom-plate strap between two rows of CC1 and another of CC2 take it down to a Metal4 line at the height of that gap, which crosses the channel's OUT column and leaves at the left edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
   * - IB, INP, INN, VCM
     - Metal3
     - top
   * - VDD, VSS, OUT
     - Metal4
     - left

The kit's DRC deck has no rule against MIM over devices, and passes the block as drawn. The own checks of ``python -m elect check`` pass on it too: both rings close around the input wells, the wells of different nets keep 1.8 um, every N+ diffusion lies within 20 um of a tie, and no wide line faces another within the wide-metal spaces.

Area
====

The block is 50.0 by 40.2 um, 2010.0 um2 by sign-off's area figure in the run of ``make test`` from 10:34 UTC on 25 December 2026. The array's cell is 46.94 by 40.2 um, seven columns of six 5.3 um units at 6.74 um pitch, and the ways down from its top plates add 1.53 um on each side. Under it the parts take:

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Share
   * - transistor groups with their rings (ota3_input 315.11, ota3_load_pair 107.90, ota3_second 55.07, ota3_sink 78.42, ota3_output_pair 51.97)
     - 608.47
     - 30 %
   * - resistor array with its ring (ota3_resistors)
     - 537.89
     - 27 %
   * - channel, trunks, spaces between groups and free room, under the array
     - 740.63
     - 37 %
   * - the strips beside the array for the top plates' ways down
     - 123.01
     - 6 %
   * - block
     - 2010.00
     - 100 %

The capacitors lie over all of it, 1179.8 um2 of MIM in 42 units, 63 % of the array's cell. ``doc/ota3_sizing.rst`` estimated 1188 um2 of MIM for CC1 and CC2, 556 um2 of rhigh and 71.5 um2 of gates, and expected the layout well under the plan's 5000 um2 with the capacitors over the devices. The MIM came out as estimated. The rings, dummies, tracks and spaces of the groups take 8.5 times their gate area, and still the devices fit under the MIM with 37 % of the block left for wiring and room.

Each step below was signed off on its extracted netlist, except where the table says otherwise.

.. list-table::
   :header-rows: 1

   * - Step
     - Block (um2)
     - Saved (um2)
     - Rows
   * - first layout: O1 and O2 on Metal4 trunks across the block to the array's edges (sign-off run of 09:25 UTC)
     - 2241.16
     -
     - phase margin missed, 43.62 deg at ss_hot_0v84_clow
   * - O1 and O2 in one channel, landing straight on the input group (``make test`` from 10:00 UTC)
     - 2177.12
     - 64.0
     - all met, 45.60 deg
   * - the trunks over the resistors, and the input group lowered into the array's height (drawn and measured, signed off with the next step)
     - 2146.46
     - 30.7
     -
   * - MIM units of 5.3 um in place of 4.595 um, 16 and 26 in seven columns of six with no slot left (``make test`` from 10:34 UTC)
     - 2010.00
     - 136.5
     - all met, 45.99 deg
   * - one column of units fewer, CC1 of 14 and CC2 of 22 units in six by six (``signoff sim signoff/ota3.toml loop --corner ss_hot_0v84_clow`` on a copy, 10:31 UTC)
     - 1872.11
     - 137.9
     - phase margin missed, 41.18 deg; not kept

The capacitors give the most area, but they only shrink by whole columns or rows of the grid, about 14 % of CC1 and CC2 at a time, and the phase margin has 0.99 deg to spare, so no smaller grid holds. The unit of 5.3 um makes the built CC1 and CC2 1.1 and 1.4 % larger than the design point, which the window sized in steps of 4.595 um units, and every row still holds. The array's ring of dummy units was taken out with the device groups (1233 um2, ``README.md``).

Extraction
==========

Sign-off extracts the block with Magic 8.3.629 on the kit's Magic tech file, with wire resistance and capacitance (``parasitics = "rc"``), as one flat netlist with each net split into pieces (``O2__a_...``), and runs every bench on it. ``python3 -m elect.parasitics`` sums the capacitors on each net of that netlist, counting a net's pieces to it and a capacitor between two nets to both. In the run of ``make test`` from 10:34 UTC on 25 December 2026 it read:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - What it joins
   * - O1
     - 53.37
     - M1 and M3 drains, R1, CC1's top plate by its way down on the left
   * - O2
     - 35.92
     - M2 and M4 drains, R2, the gates of M5 and M9, in the channel alone
   * - N2
     - 58.91
     - M6 and M5 drains, the gate of M7, CC2's top plate on the right
   * - OUT
     - 90.04
     - M7 and M8 drains, both bottom plates, the OUT port
   * - G34
     - 13.16
     - R1, R2 and the gates of M3 and M4
   * - N10
     - 19.22
     - M9, M10 and the gate of M8

The sum of every capacitor is 316.06 fF, the same as the figure that sign-off reports as ``ota3.wiring_fF`` for that run. Of O2's 35.92 fF, 12.22 fF is to O1, 12.23 fF to VSS and 4.34 fF to G34. The load pair alone, extracted by the same run, holds 7.88 fF between the drains of M3 and M4, whose tracks run side by side through both of its rows.

O2 is the node that the layout must keep small. It is the gate of M5 and M9 and sees R2 and the first stage's output resistance, so its pole sits near the follower's unity crossing. The first layout ran O1 and O2 on Metal4 trunks across the whole block and gave O2 57 fF (26 fF of it to O1), and the phase margin fell from 48.74 deg on the schematic to 43.62 deg at ss_hot_0v84_clow (sign-off run of 09:25 UTC). The AC part of the loop deck, run again by hand at that corner on copies of that extracted netlist, gave 49.71 deg with O2's capacitors taken out, 46.53 deg with only the 26 fF from O1 to O2 taken out, and 44.07 deg with G34's taken out. The design point had been sized with 10 fF of wiring on G34 (``doc/ota3_sizing.rst``). G34 came out at 13 fF, and all of G34's wiring was worth 0.45 deg in those runs against 6.1 deg for O2's, so the margin went to O2. The layout was redrawn with the channel, so that O2 stays beside the devices that it joins, and the margin came back to 45.60 deg, and to 45.99 deg with the larger MIM units.

Rows on the schematic and after extraction
==========================================

The schematic column is ``signoff sim signoff/ota3.toml op ac loop cmrr psrr noise icmr offset --schematic`` from 10:49 to 10:50 UTC on 25 December 2026, on the committed netlist of the same block (``doc/ota3_values_schematic.csv``). The extracted column is the run of ``make test`` from 10:34 UTC (``doc/ota3_values.csv``). Both hold the 15 corners of the specification and the six crossings of ``signoff/ota3.toml``, and the input-range rows at INP 0, 0.1 and 0.15 V above VCM. ``python3 doc/tables.py`` writes the table from the two files, with the worst value of each row and its corner.

.. include:: ota3_compare.inc

Every binding row and every row of our own is met after extraction. The phase margin lost 3.1 deg (49.07 to 45.99 deg at ss_hot_0v84_clow) and the GBW 3 %, the DC gain, the current and the systematic offset barely moved, and no corner rings. The area row is judged on the layout alone. Of the stretch rows, cmrr and offset_sigma are missed on both netlists and stay in ``signoff/pending``.

The faults of the layout step are caught in the same run. r_short_lvs, m6_narrow_layout and mr_body_vdd_layout fail LVS of the block. r_short_gain, the same patch as r_short_lvs, fails the DC gain at 38.92 to 40.87 dB over the 21 corners, because sign-off extracts and simulates a layout that has failed LVS. input_ring_gap fails ``python3 -m elect check build/gds/ota3.gds`` with the INP and INN wells outside any closed n+ ring. ``doc/ota3_benches.rst`` lists every fault with its figures.

Run time
========

CI runs ``make test`` on a fresh clone, with pytest, the own checks and the sign-off run. On two cores (``taskset -c 0,1``) the clean clone of commit 9b0293e, the block as this page describes it, took 24 min 30 s in all, from 10:54:09 to 11:18:39 UTC on 25 December 2026, well inside the hour that CI may take. pytest took 102 s, and in sign-off spec took 965 s and faults 386 s, with drc 23 s, lvs 18 s and pex 19 s. Sign-off runs some of its checks side by side, so these add up to more than the run. Spec and faults are the long parts, because every bench now runs on the extracted netlist of some 1700 lines with wire resistance. The block's first signed-off layout, commit d437b8c, took 24 min 53 s on two cores with the same split (spec 947 s, faults 386 s). On six cores the run of ``make test`` from 10:34 to 10:48 UTC took 14 min 10 s.
