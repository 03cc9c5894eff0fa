====================================
OTA3 stretch rows: CMRR and offset
====================================

OTA3 meets every binding row of its specification after extraction, and it misses two stretch rows: ``cmrr`` at 15.12 dB against 40 dB and ``offset_sigma`` at 7.61 mV against 5 mV (sign-off run from 16:19 to 16:28 UTC on 25 December 2026). This document records the attempts that we made on each row, the analysis of why the thesis topology does not reach them at this supply and area, and the body-tracking variant ``ota3_tracking``, which reaches the CMRR row on its schematic and pays for it in phase margin and bulk current.

How the attempts were judged
============================

Each attempt is a change to the design point (``elect/sizing/ota3.toml``) or to the block, made in a copy of the project. The copy rebuilds its netlists with ``make views`` and then runs every bench of sign-off on the schematic, at the 15 corners of the specification and the eight crossings of ``signoff/ota3_benches.toml``, over the input range and with the mismatch samples of every row:

.. code-block:: sh

   signoff sim signoff/ota3.toml op ac loop cmrr psrr noise icmr offset --schematic -j 2 --out DIR
   python3 study/crossings.py worst DIR

The worst value of each row comes from ``study/crossings.py worst``, and the supply current is the worst of ``supply_current``. The area is the bounding box of ``build/gds/ota3.gds`` that the copy draws. The floorplan keeps the block as wide as the capacitor array and the resistors, and it refuses an input group that leaves no room for its side columns. Where it refused, ``make views`` stopped, the copy wrote its netlists from the generator alone, and a second drawing widened the block in steps of 0.5 um until the group fitted. That area is marked as widened, and such a layout was not checked by DRC or LVS. ``study/ota3_stretch.txt`` holds the printouts of every run below.

Note that the committed point itself misses the phase-margin row on the schematic at ``ff_cold_0v84_rhigh_clow``, at 23.29 deg, and holds 71.50 deg there after extraction, because the 4.8 fF of wiring from G34 to O2 damps the resistor loop (``doc/ota3_crossings.rst``). A margin at that crossing on the schematic is therefore read against 23.29 deg, not against the limit. Where an attempt came close to its stretch row, the window of ``doc/ota3_sizing.rst``, which carries the extracted wiring into every follower run, judged whether any R, CC1 and CC2 hold the margin and the GBW.

CMRR
====

Why the first stage bounds it
-----------------------------

A common-mode step on INP and INN moves the currents of M1 and M2 alike through gmb. The two currents reach O1 and O2 together, where R1 and R2 carry them to G34 and M3 and M4 answer as diodes, so O2 moves by gmb / gm3 of the step. A differential step sees R // ro1 at O1 and O2, where ro1 is the output resistance of M1 and M3 in parallel, and O2 moves by gmb (R // ro1) / 2 of it. The later stages take O2 alone, so the whole amplifier keeps the ratio of the first stage:

.. code-block:: text

   CMRR = gm3 (R // ro1) / 2

That is (2-10) of the thesis with R // ro1 in place of R (review finding DR12). At tt, with gm3 of 40.3 uA/V, R of 900 kOhm and ro1 of 662 kOhm from the hand figures of ``doc/ota3_sizing.rst``, it gives 17.71 dB, and the cmrr bench reads 18.09 dB on the schematic. For 40 dB, gm3 (R // ro1) must reach 200. M3 carries 3 uA, and in weak inversion its gm3 cannot pass I / (n UT), about 89 uA/V, so R // ro1 would need 2.2 MOhm, which asks for R and ro1 of at least 4.4 MOhm each, 4.9 and 6.6 times today. The first-stage gain gmb (R // ro1) / 2 would grow by the same factor, from 2.15 to about 12, and the compensation of the three stages would have to be sized again around it. The attempts below show what a factor of 2 on R already does to the margin.

Attempts
--------

.. list-table:: CMRR attempts on the schematic, worst over 23 corners and every INP level
   :header-rows: 1

   * - Attempt
     - Change
     - CMRR (dB)
     - DC gain (dB)
     - GBW (MHz)
     - Phase margin (deg)
     - Ringing (mV)
     - Supply (uA)
     - Area (um2)
   * - committed
     - none
     - 15.12 (ss_hot_0v76_rlow_chigh)
     - 56.23
     - 1.157
     - 23.29 (ff_cold_0v84_rhigh_clow)
     - 0
     - 19.00
     - 2010.0
   * - C1
     - input devices 2 um long (M1, M2, MR, M6)
     - 15.33 (ss_hot_0v76_rlow_chigh)
     - 55.57
     - 0.986
     - 42.32 (ff_cold_0v84_rhigh_clow)
     - 0
     - 18.78
     - 2050.2, widened
   * - C2
     - C1 and R of 1.8 MOhm
     - 18.21 (fs_hot_0v76_rlow_clow)
     - 58.94
     - 0.876
     - -13.30 (ff)
     - 96.84
     - 18.78
     - 2691.2
   * - C3
     - NMOS finger 3 um, every NMOS twice as wide
     - 16.18 (ss_hot_0v76_rlow_chigh)
     - 55.90
     - 1.113
     - -13.48 (ff_cold_0v84_rhigh_clow)
     - 48.07
     - 19.41
     - 2243.2
   * - C4
     - ``ota3_tracking``, MR and M6 on INP and INN
     - 79.90 (ss_hot_0v76_rlow_chigh)
     - 58.56
     - 1.241
     - 37.51 (ss_hot_0v84_clow)
     - 0
     - 19.00
     - not drawn

DC gain, GBW, phase margin and ringing are the worst over the input range (the rows ``dc_gain_input_range``, ``gbw_input_range``, ``phase_margin_input_range`` and ``ringing_input_range``), which include the value at VCM. The runs were made on 25 December 2026: C1 from 17:34 to 17:40 UTC, C2 from 17:34 to 17:46 UTC, C3 from 17:51 to 17:56 UTC and C4 from 17:34 to 17:40 UTC.

C1 doubles ro of M1 and M2 and leaves the CMRR where it was, so ro1 is set by M3 and M4. It also costs GBW over the input range (0.986 MHz), and one of the 40 samples of ``dc_gain_mismatch`` falls to 54.88 dB. C2 doubles R as well and gains 3 dB, but the first stage then has twice the gain, and the follower loses its margin at nine corners, down to a loop that oscillates at ff. C3 raises gm3 by widening M3 and M4 and gains 1 dB, while the larger gate on G34 opens the resistor loop when cold. The NMOS devices of 5 um in the offset attempts below raise ro1 further but lower gm3, and read 14.02 dB. Every conventional change moves the CMRR by a few dB and takes the margin first, which the analysis above predicts.

The body-tracking variant
-------------------------

In ``ota3_tracking`` MR and M6 are each split into two halves, one in a well on INP and one in a well on INN, in place of their wells on VCM. MR carries IB, so its gate follows the mean of the two bodies, and M1 and M2, which share that gate, see the common mode on their gate and on their body at once. With M1 and MR at the same current density, the two effects cancel to first order, and the first stage passes no common-mode current. M6 does the same for the second stage. The thesis puts MR's body on VCM, so the variant is a second block of the same generator, ``Ota3(point, name="ota3_tracking", tracking=True)``, with its own netlist ``cells/ota3_tracking.spice``. M6 is a single unit finger and the input devices stay at 9 um (DR13), so the variant halves the unit finger to 2.25 um and doubles every count: M1, M2 and MR of four fingers and M6 of two, so that each device keeps its width (review finding DR31). The input group holds six wells in the order M6P, MRP, M1, M2, MRN, M6N, where P and N name the halves on INP and on INN. The block has no VCM port. ``tests/test_block.py`` checks the body of every half, the widths and that the rest of the block is the same as ``ota3``.

The benches instantiate ``ota3`` with a VCM port, so ``study/ota3_tracking.toml`` takes the corners, rows and benches of ``signoff/ota3_benches.toml`` and gives the benches the variant through ``study/ota3_tracking_pinout.spice``, a subcircuit named ``ota3`` that holds ``ota3_tracking`` and leaves VCM open:

.. code-block:: sh

   signoff sim study/ota3_tracking.toml op ac loop cmrr psrr noise icmr offset --schematic -j 2 --out DIR

The run from 17:34 to 17:40 UTC on 25 December 2026 gave, as worst values over the 23 corners and every INP level:

.. list-table:: ota3_tracking on its schematic
   :header-rows: 1

   * - Row
     - Worst
     - Limit
     - Verdict
   * - dc_gain, dc_gain_input_range
     - 61.61 dB, 58.56 dB (ss_hot_0v76_rlow_chigh)
     - at least 55 dB
     - met
   * - gbw, gbw_input_range
     - 1.382 MHz, 1.241 MHz (ss_hot_0v76_rlow_chigh)
     - at least 1 MHz
     - met
   * - phase_margin, phase_margin_input_range
     - 37.51 deg (ss_hot_0v84_clow), 9 of 23 corners under the limit
     - at least 45 deg
     - missed
   * - ringing, ringing_input_range
     - 0 mV
     - at most 1 mV
     - met
   * - supply_current, supply_current_input_range
     - 19.00 uA (ff_hot_0v84)
     - at most 40 uA
     - met
   * - systematic_offset
     - -0.036 mV (tt)
     - within 5 mV
     - met
   * - phase_margin_mismatch
     - 36.57 deg, 40 of 40 samples under the limit
     - at least 45 deg
     - missed
   * - dc_gain_mismatch
     - 57.69 dB
     - at least 55 dB
     - met
   * - cmrr (stretch)
     - 79.90 dB (ss_hot_0v76_rlow_chigh), 88.22 dB at tt
     - at least 40 dB
     - met
   * - psrr_plus (stretch)
     - 59.30 dB
     - at least 50 dB
     - met
   * - input_noise (stretch)
     - 206.6 nV/rtHz
     - at most 400 nV/rtHz
     - met
   * - bulk_current (stretch)
     - 5.74 nA (ff_hot), 11 of 23 corners over the limit
     - at most 4 nA
     - missed
   * - offset_sigma (stretch)
     - 8.50 mV (tt, 40 samples)
     - at most 5 mV
     - missed

The CMRR row is met at every corner, as the cancellation promises. Three things stand against the variant:

* The phase margin falls by up to 16 deg at the hot corners (from 53.44 to 37.51 deg at ``ss_hot_0v84_clow``). In the follower INN is the output, so the output now also reaches the bodies of MRN and M6N, and through MR's gate the bias of every device of the input group. We did not separate the two paths. Eight more units of CC1, 29 in place of 21 (1247 fF), bring the margin back: with them the variant meets every binding row and every row of our own on its schematic at the 23 corners, with 49.03 deg of least margin at ``ss_hot_0v84_clow``, 1.055 MHz of least GBW over the input range at ``ss_hot_0v76_rlow_chigh`` and 46.50 deg over the 40 samples of ``phase_margin_mismatch``, while the CMRR stays at 79.90 dB (run from 17:57 to 18:01 UTC). The array then holds 48 units in place of 40.
* INP now feeds the wells of M1, MRP and M6P, 15.75 um of forward-biased source junction in place of 9 um, and the bulk current grows with it to 5.74 nA at ff_hot, past the 4 nA of its stretch row (DR13).
* The cancellation holds only as far as the halves match M1 and M2. The cmrr bench over 40 mismatch samples at tt (``signoff sim study/ota3_tracking.toml cmrr --corner tt --samples 40 --schematic``, 17:47 to 17:48 UTC) read 34.78 to 82.34 dB, with a median of 43.7 dB and 12 of the 40 samples under 40 dB. The committed block read 16.99 to 19.96 dB in the same bench run on its own schematic. The row judges the nominal netlist, so the variant meets it, but about one die of the variant in three would miss 40 dB.

The layout of the variant is not drawn. The floorplan lands the channel's O1 and O2 columns on the drain tracks of the input group from its left side, and in the tracking group the INN wells take O2's track out at the right edge, so ``Ota3.draw`` refuses it. Its area is at least that of the committed block, because the input group grows from 27.8 to 42.9 um wide. The variant is therefore not signed off as a cell, and its rows are not judged in CI.

Offset spread
=============

Why the first stage bounds it
-----------------------------

The offset is the spread of the first stage. M1 and M2 mismatch in threshold, and a difference of VT at their gates reaches the bulk input through gm1 / gmb, which is 1 / (n - 1), about 4, for a bulk-driven device. M3 and M4 reach the input through gm3 / gmb, about 3.1. With the kit's mismatch constants (``sg13g2_moslv_mismatch.lib``, 2.2 mV um for the PMOS threshold and 3.9 mV um for the NMOS), the hand figure of ``doc/ota3_sizing.rst`` at tt splits into 4.1 mV from M1 and M2 (9 um by 1 um) and 6.3 mV from M3 and M4 (3 um by 2.5 um), with 0.7 mV from mobility, 7.6 mV in all. The schematic reads 6.99 mV over 40 samples and 6.89 mV over 200.

Both terms fall only with gate area. The input devices may not pass 9 um, because their forward-biased junctions pass about 0.35 nA per um at 85 C (DR13), so M1 and M2 can only grow longer, and a length of 2 um takes their term to 2.9 mV. M3 and M4 must carry most of the cut: for 5 mV with the input term at 2.9 mV, their term must fall to 4 mV, which asks for about 2.5 times their gate area at the same gm3, and the plan's figure of about 29 um2 of gate for each is four times today's. That gate sits on G34, between R1 and R2. The pole of G34, R / 2 against the gates of M3 and M4, lies inside the resistor loop that sets the margin when rhigh is high and cold (``doc/ota3_sizing.rst``), and a larger CC2 that damps it lowers the GBW.

Attempts
--------

.. list-table:: Offset attempts on the schematic, worst over 23 corners and every INP level
   :header-rows: 1

   * - Attempt
     - Change
     - Offset sigma (mV)
     - DC gain (dB)
     - GBW (MHz)
     - Phase margin (deg)
     - Ringing (mV)
     - Supply (uA)
     - Area (um2)
   * - committed
     - none
     - 6.99
     - 56.23
     - 1.157
     - 23.29 (ff_cold_0v84_rhigh_clow)
     - 0
     - 19.00
     - 2010.0
   * - O1
     - NMOS devices 5 um long, M3 and M4 of twice the gate area
     - 5.03
     - 57.86
     - 1.035
     - -6.82 (ff_cold_0v84_rhigh_clow)
     - 57.58
     - 18.67
     - 2595.7
   * - O2
     - input devices 2 um long (C1)
     - 7.95
     - 55.57
     - 0.986
     - 42.32 (ff_cold_0v84_rhigh_clow)
     - 0
     - 18.78
     - 2050.2, widened
   * - O3
     - O1 and O2
     - 4.88
     - 57.69
     - 0.907
     - -1.09 (ff_cold_0v84_rhigh_clow)
     - 7.24
     - 18.47
     - 2653.2, widened
   * - O4
     - NMOS finger 3 um (C3)
     - 6.47
     - 55.90
     - 1.113
     - -13.48 (ff_cold_0v84_rhigh_clow)
     - 48.07
     - 19.41
     - 2243.2

The offset sigma is that of the 40 fixed samples at tt, the other columns are as in the CMRR table. We did not try another order of the wells in the input group. The kit's mismatch model draws each device on its own, with no gradient across the die, so a new order only changes which random numbers each device draws, and the spread moves within the error of 40 samples (``doc/ota3_benches.rst`` records moves from 8.04 to 9.35 mV on the schematic as devices of the input group were added or moved). O1 ran from 17:33 to 17:38 UTC, O3 from 17:34 to 17:40 UTC. The mismatch rows read 42.67 deg and 57.80 dB for O1 and 45.52 deg and 57.46 dB for O3, so O1 also misses ``phase_margin_mismatch``.

O3 meets the stretch row over its 40 samples, and no other attempt does. It misses the phase margin at six corners on the schematic, and the resistor loop at ``ff_cold_0v84_rhigh_clow`` oscillates with 7 mV of ringing. It also misses the GBW over the input range at 0.907 MHz. O1 was drawn and extracted, and its loop bench after extraction (``signoff sim signoff/ota3.toml loop --corner ff_cold_0v84_rhigh_clow,ss_hot_0v84_rlow_clow --samples 0`` on the copy, 17:49 to 17:50 UTC) read 6.15 deg at ``ff_cold_0v84_rhigh_clow`` and 41.48 deg at ``ss_hot_0v84_rlow_clow``, so the wiring that saves the committed block when cold does not save the longer load.

The window then sized R, CC1 and CC2 for both families with NMOS devices 5 um long (``python -m elect.sizing.window --family nmos_l_um=5`` and ``--family nmos_l_um=5,input_l_um=2``, printed in ``study/ota3_stretch.txt``). It found R of 750 kOhm for the gain floor in both, and no pair of CC1 and CC2 that holds the margin floor and the GBW floor together: the CC2 that damps the resistor loop leaves at most 0.720 MHz of GBW with input devices of 1 um and 0.736 MHz with 2 um, against 1.07 MHz, and the limit itself is 1 MHz. O3 is therefore not kept, and the design point stays as it is.

Spread over 200 samples
-----------------------

A sigma from 40 samples has a standard error of about 11 %, so the offset bench ran 200 samples at tt once, outside CI, for the committed point on both netlists and for O3 on its schematic (``signoff sim signoff/ota3.toml offset --corner tt --samples 200``, with ``--schematic`` on the schematic). ``python3 study/mismatch.py --figure offset.vos_mv DIR`` read the samples from the run logs and gives sigma with its 95 % interval from the chi-square distribution:

.. list-table::
   :header-rows: 1

   * - Design
     - Netlist
     - Mean (mV)
     - Sigma (mV)
     - 95 % interval of sigma (mV)
     - Run (UTC, 25 December 2026)
   * - committed
     - schematic
     - 0.59
     - 6.89
     - 6.27 to 7.64
     - 17:36 to 17:37
   * - committed
     - extracted
     - 1.03
     - 6.51
     - 5.93 to 7.22
     - 17:58 to 17:59
   * - O3
     - schematic
     - 0.37
     - 4.83
     - 4.40 to 5.35
     - 17:47 to 17:48

Sign-off printed the same sigma for each run (6.89, 6.51 and 4.83 mV), a second computation of the figure. The committed point reads 7.61 mV over the 40 samples of the sign-off run after extraction, 17 % above the 6.51 mV of these 200, about one and a half standard errors of a 40-sample sigma. The 200 samples of O3 hold its 40-sample figure, and the interval still reaches past 5 mV, so even O3 meets the row by a margin that the 40 samples cannot resolve.

What stays
==========

Neither row is met by an attempt that keeps every binding row, so the design point and the layout stay as they are, and both rows stay in ``signoff/pending`` with the attempts in their reasons. For the thesis topology at 0.8 V the CMRR needs R and ro1 several times larger than the compensation allows, and the offset needs M3 and M4 of a gate area that G34 cannot carry inside the resistor loop. The body-tracking variant removes the CMRR bound at the cost of margin and bulk current, and would need its own compensation, its own input widths and its own floorplan before it can be signed off.
