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

The block is 50.0 by 40.2 um, 2010.0 um2 by sign-off's area figure in the run of ``signoff run signoff/ota3.toml`` from 16:19 to 16:28 UTC on 25 December 2026. The array's cell is 46.94 by 40.2 um, seven columns of six 5.3 um units at 6.74 um pitch with the last two slots empty, and the ways down from its top plates add 1.53 um on each side. Under it the parts take:

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Share
   * - transistor groups with their rings (ota3_input 315.11, ota3_load_pair 121.58, ota3_second 63.15, ota3_sink 90.54, ota3_output_pair 51.97)
     - 642.34
     - 32 %
   * - resistor array with its ring (ota3_resistors)
     - 537.89
     - 27 %
   * - channel, trunks, spaces between groups and free room, under the array
     - 706.76
     - 35 %
   * - the strips beside the array for the top plates' ways down
     - 123.01
     - 6 %
   * - block
     - 2010.00
     - 100 %

The capacitors lie over all of it, 1123.6 um2 of MIM in 40 units, 60 % of the array's cell. The NMOS devices of 2.5 um made the three NMOS groups 34 um2 larger than at the point before this repair, and they still fit under the array with 35 % of the block left for wiring and room.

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
   * - the design point of the mismatch repair: NMOS devices of 2.5 um, CC1 of 21 and CC2 of 19 units in the same grid with two slots empty (sign-off runs of 14:52 and 16:19 UTC)
     - 2010.00
     - 0
     - all met, over 40 mismatch samples at the worst crossings as well

The capacitors give the most area, but they only shrink by whole columns or rows of the grid, about 14 % of CC1 and CC2 at a time. At the design point of the repair the window sizes CC1 and CC2 in the same 5.3 um units that the array draws, and 40 units leave two slots of the grid empty. A grid of six columns would need seven rows, 6.74 um taller and 6.74 um narrower, and the NMOS stack and the resistors under the array are 49.57 um wide, so it would not be smaller. Other unit sizes from 5.5 to 7 um, each with the nearest counts, gave blocks of 2009.2 to 2200.9 um2 (``Ota3(point, unit_um=...)`` drawn at 14:40 UTC). The array's ring of dummy units was taken out with the device groups (1233 um2, ``README.md``).

Extraction
==========

Sign-off extracts the block with Magic 8.3.629 on the kit's Magic tech file, with wire resistance and capacitance (``parasitics = "rc"``), as one flat netlist with each net split into pieces (``O2__a_...``), and runs every bench on it. ``python3 -m elect.parasitics`` sums the capacitors on each net of that netlist, counting a net's pieces to it and a capacitor between two nets to both. For the block of the sign-off run of 14:52 UTC on 25 December 2026 it read as follows, and the sign-off run from 16:19 to 16:28 UTC extracted the same capacitors from the same block:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - What it joins
   * - O1
     - 60.45
     - M1 and M3 drains, R1, CC1's top plate by its way down on the left
   * - O2
     - 38.74
     - M2 and M4 drains, R2, the gates of M5 and M9, in the channel alone
   * - N2
     - 54.56
     - M6 and M5 drains, the gate of M7, CC2's top plate on the right
   * - OUT
     - 88.96
     - M7 and M8 drains, both bottom plates, the OUT port
   * - G34
     - 14.76
     - R1, R2 and the gates of M3 and M4
   * - N10
     - 19.93
     - M9, M10 and the gate of M8

The sum of every capacitor is 322.74 fF. Of O2's 38.74 fF, 13.11 fF is to O1, 13.52 fF to VSS and 4.80 fF to G34. ``python3 -m elect.parasitics`` also writes these capacitors between each pair of the block's nets into ``elect/sizing/ota3_wiring.csv``, which the sizing window adds to the schematic it simulates (``doc/ota3_sizing.rst``). The 4.80 fF from G34 to O2 lies across R2, where the G34 column leaves the resistors' B ends beside O2 in the channel, and it damps the resistor loop when the die is cold and rhigh high. The design point holds its margin there only with about two thirds of that coupling or more.

O2 is the node that the layout must keep small. It is the gate of M5 and M9 and sees R2 and the first stage's output resistance, so its pole sits near the follower's unity crossing. The first layout ran O1 and O2 on Metal4 trunks across the whole block and gave O2 57 fF (26 fF of it to O1), and the phase margin fell from 48.74 deg on the schematic to 43.62 deg at ss_hot_0v84_clow (sign-off run of 09:25 UTC). The AC part of the loop deck, run again by hand at that corner on copies of that extracted netlist, gave 49.71 deg with O2's capacitors taken out, 46.53 deg with only the 26 fF from O1 to O2 taken out, and 44.07 deg with G34's taken out. The design point had been sized with 10 fF of wiring on G34 (``doc/ota3_sizing.rst``). G34 came out at 13 fF, and all of G34's wiring was worth 0.45 deg in those runs against 6.1 deg for O2's, so the margin went to O2. The layout was redrawn with the channel, so that O2 stays beside the devices that it joins, and the margin came back to 45.60 deg, and to 45.99 deg with the larger MIM units.

Rows on the schematic and after extraction
==========================================

The schematic column is ``signoff sim signoff/ota3.toml op ac loop cmrr psrr noise icmr offset --schematic`` from 16:30 to 16:35 UTC on 25 December 2026, on the committed netlist of the same block (``doc/ota3_values_schematic.csv``). The extracted column is the sign-off run from 16:19 to 16:28 UTC (``doc/ota3_values.csv``). Both hold the 15 corners of the specification and the eight crossings of ``signoff/ota3.toml``, the input-range rows at INP 0, 0.1 and 0.15 V above VCM and the 40 mismatch samples of each mismatch row. ``python3 doc/tables.py`` writes the table from the two files, with the worst value of each row and its corner.

.. include:: ota3_compare.inc

Every binding row and every row of our own is met after extraction, the phase margin with 3.91 deg to spare. The layout took 2 to 3 deg of phase margin at the hot corners and 3 % of GBW, and the DC gain, the current and the systematic offset barely moved. No corner rings. The area row is judged on the layout alone. Of the stretch rows, cmrr and offset_sigma are missed on both netlists and stay in ``signoff/pending``.

The schematic misses the phase margin where the extracted block holds it with the most room, at -20 C with rhigh high: 23.29 deg at ff_cold_0v84_rhigh_clow against 71.50 deg after extraction. The wiring from G34 to O2, 4.80 fF in the table above, lies across R2 and damps the resistor loop there, and the design point was sized with it (``doc/ota3_sizing.rst``). The routing that gives it is the G34 column leaving the resistors' B ends beside O2, so a change of the channel must keep that coupling, or the window must run again on the new wiring. Sign-off judges the rows on the extracted block at ff_cold_0v84_rhigh_clow and tt_cold_0v76_rhigh_clow in every run.

The faults of the layout step are caught in the same run. r_short_lvs, m6_narrow_layout and mr_body_vdd_layout fail LVS of the block. r_short_gain, the same patch as r_short_lvs, fails the DC gain at 40.29 to 42.16 dB over the 23 corners, because sign-off extracts and simulates a layout that has failed LVS. input_ring_gap fails ``python3 -m elect check build/gds/ota3.gds`` with the INP and INN wells outside any closed n+ ring. ``doc/ota3_benches.rst`` lists every fault with its figures.

Run time
========

CI runs ``make test`` on a fresh clone, with pytest, the own checks and the sign-off run. On two cores (``taskset -c 0,1``) the clean clone of commit 8dc605d, the design point of the mismatch repair with its two mismatch rows and eight crossings, took 19 min 57 s in all, from 16:38:53 to 16:58:50 UTC on 25 December 2026: pytest 93 s, and in sign-off spec 880 s, faults 209 s, drc 24 s, lvs 22 s and pex 23 s. Before the repair the clean clone of commit 9b0293e took 24 min 30 s in all, from 10:54:09 to 11:18:39 UTC on 25 December 2026, well inside the hour that CI may take. pytest took 102 s, and in sign-off spec took 965 s and faults 386 s, with drc 23 s, lvs 18 s and pex 19 s. Sign-off runs some of its checks side by side, so these add up to more than the run. Spec and faults are the long parts, because every bench now runs on the extracted netlist of some 1700 lines with wire resistance. The block's first signed-off layout, commit d437b8c, took 24 min 53 s on two cores with the same split (spec 947 s, faults 386 s). On six cores the run of ``make test`` from 10:34 to 10:48 UTC took 14 min 10 s.
