=====================================
OTA3 crossings of the passive corners
=====================================

The 15 sign-off corners of OTA3 move the transistors, the temperature and nothing else. R1 and R2 (rhigh) and CC1 and CC2 (cap_cmim) stay typical, yet they set the first-stage gain, the GBW and the resistor loop. The kit gives each kind of passive two corner sections, ``res_wcs`` and ``res_bcs`` in cornerRES.lib and ``cap_wcs`` and ``cap_bcs`` in cornerCAP.lib. In both files wcs is the high side and bcs the low side.

.. list-table::
   :header-rows: 1

   * - Parameter
     - bcs
     - typ
     - wcs
   * - rhigh sheet resistance ``rsh_rhigh`` (Ohm/sq)
     - 1020
     - 1360
     - 1700
   * - MIM area capacitance ``cap_carea`` (fF/um2)
     - 1.35
     - 1.5
     - 1.65

So rhigh moves by 25 % either way and the MIM capacitors by 10 %. The substrate capacitance of rhigh (``ca`` and ``cp`` of its model) is the same in every section.

Why the crossings
=================

Before the corners count as closed, the op, ac and loop benches must run once at these crossings of the passives, outside CI. Two things can go wrong that the typical passives hide. Low rhigh lowers R // ro1 and with it the first-stage gain, and ro1 is least when hot. Review finding DR9 puts the least DC gain at ff and 85 C on the low supply of 0.76 V with both passives low, and it asks that the crossings run the ac bench as well as op and loop. High R against low capacitors goes the other way for stability. The resistor loop of the sizing rules, gm5 R C_R / CC2 (``doc/ota3_sizing.rst``), grows by 1.25 / 0.9 when R is high and CC2 low, while C_R stays put. Low R against high capacitors lowers the GBW and the gain together.

Review case R2.1 first asked for ten of these crossings, and review finding DR17 then showed that the earlier design point lost its margin over a whole region of them (see the last section). The study therefore runs the whole grid: the five processes, -20, 27 and 85 C, rhigh at typ, bcs and wcs, cap_cmim at typ, bcs and wcs, and VDD at 0.76, 0.8 and 0.84 V, which is 405 cases. Each case runs op, ac and loop at VCM and, through the input-range rows, with INP 0, 0.1 and 0.15 V above VCM (DR20).

The study configuration
=======================

``study/ota3_crossings.toml`` includes ``signoff/ota3.toml`` and adds the 405 cases as ``[[corner]]`` entries with ``res`` and ``cap``. It is written by ``python3 study/crossings.py write``, which is committed beside it, and ``tests/test_crossings.py`` checks that the committed file is the script's output. It takes the locked limits, the op, ac and loop benches with their post scripts, and the ota3 cell from the sign-off configuration, so the study always runs the benches that sign-off runs. ``signoff validate`` accepts it. Corners of included files add up, so every run must name its cases with ``--corner``. The file is meant for ``signoff sim`` only. A ``signoff run`` of it would repeat the whole sign-off, faults included.

The cases are named after process, temperature, supply and the two passives, for example ``ff_cold_0v84_rwcs_cbcs`` for ff at -20 C on 0.84 V with ``res = "wcs"`` and ``cap = "bcs"``.

The runs
========

The grid ran outside CI on 25 December 2026, under signoff 1.6c and ngspice-45, with the design point of the mismatch repair (IB 3 uA, R 900 kOhm, CC1 903 fF, CC2 817 fF, NMOS devices of 1.5 by 2.5 um, ``doc/ota3_sizing.rst``). On the netlist that sign-off extracts from the block's layout it ran from 15:05:02 to 16:18:33 UTC, 73.5 min with five parallel runs, while other runs shared the eight cores (the 200-sample runs of ``doc/ota3_benches.rst``). On the schematic of the same block it ran from 16:37 to 16:55 UTC, 18.1 min with six parallel runs:

.. code-block:: sh

   out=$(mktemp -d)
   signoff sim study/ota3_crossings.toml op ac loop --samples 0 \
       --corner "$(python3 study/crossings.py names)" -j 5 --out "$out"
   python3 study/crossings.py worst "$out"
   python3 study/crossings.py misses "$out"

The schematic run adds ``--schematic``. ``--samples 0`` leaves out the two mismatch rows, which sign-off judges at their own crossings. ``worst`` and ``misses`` read the run's ``spec/values.csv`` and the limits of ``signoff/ota3.limits.toml`` and ``signoff/ota3_benches.toml``, which also tell ``worst`` whether a row's worst is its least, its greatest or its largest magnitude. On the extracted netlist ``misses`` printed "0 of 8505 values past their limits". The ``systematic_offset`` row, which sign-off judges at tt only, was judged here at every case and read -0.113 to +0.002 mV.

The grid of the point before this repair (R 900 kOhm, CC1 681 fF, CC2 1102 fF, NMOS of 2 um) ran on the schematic only, from 06:48:04 to 07:20:10 UTC, and held every row at every case, with 48.74 deg of least margin and 55.31 dB of least gain over the input range. Its extracted block then kept 45.99 deg and 55.29 dB at the kept corners, too little for the mismatch of a die (review finding DR24).

Results
=======

On the extracted netlist every row holds at all 405 cases and, for the input-range rows, at all 1215 cases and levels. The worst value of each row, as ``worst`` printed it for both runs:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted
     - Schematic
     - Case of the extracted worst
   * - dc_gain
     - at least 55 dB
     - 60.69 dB
     - 60.71 dB
     - ss, 85 C, 0.76 V, rhigh bcs (cap_cmim does not enter)
   * - dc_gain_input_range
     - at least 55 dB
     - 56.22 dB
     - 56.23 dB
     - fs, 85 C, 0.76 V, rhigh bcs, INP 0.15 V above VCM
   * - gbw
     - at least 1 MHz
     - 1.447 MHz
     - 1.487 MHz
     - ss, 85 C, 0.76 V, rhigh bcs, cap_cmim wcs
   * - gbw_input_range
     - at least 1 MHz
     - 1.145 MHz
     - 1.157 MHz
     - ss, 85 C, 0.76 V, rhigh wcs, cap_cmim wcs, INP 0.15 V above VCM
   * - phase_margin and phase_margin_input_range
     - at least 45 deg
     - 48.91 deg
     - 23.29 deg, at ff, -20 C, 0.84 V, rhigh wcs, cap_cmim bcs
     - ss, 85 C, 0.84 V, rhigh bcs, cap_cmim bcs, at VCM
   * - ringing and ringing_input_range
     - at most 1 mV
     - 0 mV at every case
     - 0.0001 mV
     - none rings
   * - supply_current and supply_current_input_range
     - at most 40 uA
     - 19.00 uA
     - 19.00 uA
     - ff, 85 C, 0.84 V, at VCM

After extraction the least phase margin lies hot, with ss or sf transistors and both passives low, and it is the margin at the first unity crossing. Every case has one unity crossing. The least margin by temperature and rhigh corner, over the processes, supplies, capacitor corners and INP levels:

.. list-table::
   :header-rows: 1

   * - Temperature
     - rhigh bcs
     - rhigh typ
     - rhigh wcs
   * - -20 C
     - 55.89 deg
     - 60.13 deg
     - 65.11 deg
   * - 27 C
     - 52.44 deg
     - 55.20 deg
     - 58.87 deg
   * - 85 C
     - 48.91 deg
     - 50.44 deg
     - 52.77 deg

The schematic tells another story at -20 C with rhigh high. There 21 of the 405 cases miss the phase-margin row, every one of them at -20 C with rhigh at wcs (ff at all nine supplies and capacitor corners, fs, sf and tt at four each, from 0.8 V up), down to 23.29 deg at ff, 0.84 V with cap_cmim bcs, where the extracted block reads 71.50 deg. The layout's 4.8 fF from G34 to O2 lies across R2 and damps the resistor loop (``doc/ota3_sizing.rst``), and the window sized the point with that wiring. The rows are judged on the extracted netlist, where no case misses, so no case is listed under ``roadmap:study:crossings``, and that row is gone from ``signoff/pending``. The dependence on the coupling is written down in ``doc/ota3_sizing.rst``, with the margins at a part of it, and a drawn capacitor across the resistors goes to a design review.

Sign-off corners
================

Eight crossings are corners of ``signoff/ota3_benches.toml``, which ``signoff/ota3.toml`` includes, so that every run judges every row there on the extracted netlist:

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - Why
   * - ``ss_hot_0v84_rlow_clow``
     - ss, 85 C, 0.84 V, rhigh and cap_cmim bcs
     - the least phase margin on the extracted netlist, 48.91 deg, and the crossing of ``phase_margin_mismatch``
   * - ``ss_hot_0v84_clow``
     - ss, 85 C, 0.84 V, cap_cmim bcs
     - the least phase margin of the schematic grid before this repair, 50.44 deg now
   * - ``fs_hot_0v76_rlow_clow``
     - fs, 85 C, 0.76 V, rhigh and cap_cmim bcs
     - the least DC gain over the input range, 56.22 dB, and the crossing of ``dc_gain_mismatch``
   * - ``ss_hot_0v76_rhigh_chigh``
     - ss, 85 C, 0.76 V, rhigh and cap_cmim wcs
     - the least GBW over the input range, 1.145 MHz
   * - ``ss_hot_0v76_rlow_chigh``
     - ss, 85 C, 0.76 V, rhigh bcs, cap_cmim wcs
     - the least DC gain at VCM, 60.69 dB, and the least GBW at VCM, 1.447 MHz
   * - ``tt_cold_0v76_rhigh_clow``
     - tt, -20 C, 0.76 V, rhigh wcs, cap_cmim bcs
     - typical transistors at -20 C with rhigh high, where the resistor loop is strong
   * - ``ff_cold_0v84_rhigh_clow``
     - ff, -20 C, 0.84 V, rhigh wcs, cap_cmim bcs
     - the case where the earlier point fell to 16.71 deg and where the schematic of this point reads 23.29 deg
   * - ``ff_hot_0v84``
     - ff, 85 C, 0.84 V
     - the most supply current, 19.00 uA

The earlier design point
========================

The earlier point (IB 3 uA, R 850 kOhm, CC1 900 fF, CC2 750 fF) was run on 25 December 2026 from 02:48 to 02:49 UTC at the ten cases of R2.1, in a copy of the project at commit 4cfeae6. Two rows missed. ff at -20 C on 0.8 V with rhigh wcs and cap_cmim bcs read 20.5 deg with three unity crossings: the loop gain crossed 0 dB downward at 2.59 MHz, came back up through it at 6.47 MHz, peaked at +2.7 dB near 7.9 MHz and crossed down again at 9.14 MHz. ff at 85 C on 0.76 V with both passives bcs read 53.54 dB of DC gain with INP at 0.55 V. Three compensation trials from 03:07 to 03:10 UTC (CC1 and CC2 of 900 and 1040 fF, 900 and 1300 fF, and 1040 and 1040 fF) mended the margin only with CC2 of 1300 fF, which put z1 of (8c) in the right half plane and left the loop touching 0 dB twice more. A second loop bench then found nine of 66 crossings under 45 deg (DR17), and the project's loop bench confirmed 37.43 deg at tt, -20 C, 0.8 V, rhigh wcs, and 16.71 deg at ff, -20 C, 0.84 V, rhigh wcs, cap_cmim bcs. The design point was sized again, as ``doc/ota3_sizing.rst`` describes.
