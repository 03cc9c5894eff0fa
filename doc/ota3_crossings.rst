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

The run
=======

The grid ran outside CI on 25 December 2026 from 06:48:04 to 07:20:10 UTC (32.1 min with six parallel runs), under signoff 1.6c and ngspice-45, on the working tree of this repair with the design point of ``python -m elect.sizing.window`` (IB 3 uA, R 900 kOhm, CC1 681 fF, CC2 1102 fF, ``doc/ota3_sizing.rst``). It ran on the schematic:

.. code-block:: sh

   out=$(mktemp -d)
   signoff sim study/ota3_crossings.toml op ac loop --schematic \
       --corner "$(python3 study/crossings.py names)" -j 6 --out "$out"
   python3 study/crossings.py worst "$out"
   python3 study/crossings.py misses "$out"

``worst`` and ``misses`` read the run's ``spec/values.csv`` and the limits of ``signoff/ota3.limits.toml`` and ``signoff/ota3.toml``, which also tell ``worst`` whether a row's worst is its least, its greatest or its largest magnitude. ``misses`` printed "0 of 8505 values past their limits". The ``systematic_offset`` row, which sign-off judges at tt only, was judged here at every case and read -0.099 to +0.017 mV.

An earlier grid, from 05:50 to 06:21 UTC the same day, ran the point of 950 kOhm that the window chose before it carried an allowance for wiring on G34 (``doc/ota3_sizing.rst``). It also held every row at every case, with least figures within 0.3 dB, 0.06 MHz and 0.3 deg of those below.

Results
=======

Every row holds at all 405 cases and, for the input-range rows, at all 1215 cases and levels. The worst value of each row, as ``worst`` printed it:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Case
   * - dc_gain
     - at least 55 dB
     - 59.56 dB
     - ss, 85 C, 0.76 V, rhigh bcs (cap_cmim does not enter)
   * - dc_gain_input_range
     - at least 55 dB
     - 55.31 dB
     - fs, 85 C, 0.76 V, rhigh bcs, INP 0.15 V above VCM
   * - gbw
     - at least 1 MHz
     - 1.481 MHz
     - ss, 85 C, 0.76 V, rhigh bcs, cap_cmim wcs
   * - gbw_input_range
     - at least 1 MHz
     - 1.148 MHz
     - the same case, INP 0.15 V above VCM
   * - phase_margin and phase_margin_input_range
     - at least 45 deg
     - 48.74 deg
     - ss, 85 C, 0.84 V, rhigh typ, cap_cmim bcs, at VCM
   * - ringing and ringing_input_range
     - at most 1 mV
     - 0.0001 mV
     - tt, -20 C, 0.76 V, rhigh and cap_cmim bcs, INP 0.15 V above VCM
   * - supply_current and supply_current_input_range
     - at most 40 uA
     - 19.13 uA
     - ff, 85 C, 0.84 V, typical passives, at VCM

The least phase margin now lies hot, with ss or sf transistors and low capacitors, and it is the margin at the first unity crossing. The region of DR17 is closed. Over the 45 cases at -20 C with rhigh at wcs the least margin is 54.18 deg (ss, 0.76 V, cap_cmim bcs), and ff at -20 C on 0.84 V with rhigh wcs and cap_cmim bcs, where the earlier point read 16.71 deg, reads 58.14 deg. With typical transistors at -20 C and rhigh at wcs the margin is 55.81 to 61.73 deg over the supplies and capacitors. The least margin by temperature and rhigh corner:

.. list-table::
   :header-rows: 1

   * - Temperature
     - rhigh bcs
     - rhigh typ
     - rhigh wcs
   * - -20 C
     - 51.26 deg
     - 52.36 deg
     - 54.18 deg
   * - 27 C
     - 50.20 deg
     - 50.55 deg
     - 51.60 deg
   * - 85 C
     - 49.21 deg
     - 48.74 deg
     - 49.15 deg

The DC gain at the top of the input range keeps only 0.31 dB over its row at fs, 85 C, 0.76 V with rhigh low, and the GBW there 0.148 MHz. The margins come from the window of ``python -m elect.sizing.window``, whose floors of 55.25 dB, 50 deg and 1.05 MHz sit just inside the rows. The margin floor was held at its cases with 10 fF added on G34, every process at -20 C on 0.84 V with rhigh wcs and cap_cmim bcs and ss at 85 C on 0.76 V. The grid's least margin, 48.74 deg, lies at a case that the window did not run.

Sign-off corners
================

Six crossings of the grid are corners of ``signoff/ota3.toml``, so that every run judges every row there, on the schematic now and on the extracted netlist once it exists:

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - Why
   * - ``ss_hot_0v84_clow``
     - ss, 85 C, 0.84 V, cap_cmim bcs
     - the least phase margin, 48.74 deg
   * - ``fs_hot_0v76_rlow_clow``
     - fs, 85 C, 0.76 V, rhigh and cap_cmim bcs
     - the least DC gain over the input range, 55.31 dB
   * - ``ss_hot_0v76_rlow_chigh``
     - ss, 85 C, 0.76 V, rhigh bcs, cap_cmim wcs
     - the least DC gain at VCM, 59.56 dB, and the least GBW, 1.481 and 1.148 MHz
   * - ``tt_cold_0v76_rhigh_clow``
     - tt, -20 C, 0.76 V, rhigh wcs, cap_cmim bcs
     - the least margin of typical transistors at -20 C with rhigh high, 55.81 deg
   * - ``ff_cold_0v84_rhigh_clow``
     - ff, -20 C, 0.84 V, rhigh wcs, cap_cmim bcs
     - the case where the earlier point fell to 16.71 deg, and where the window is bound
   * - ``ff_hot_0v84``
     - ff, 85 C, 0.84 V
     - the most supply current, 19.13 uA

No crossing misses a row, so none is listed under ``roadmap:study:crossings``. That row stays for the repeat of the grid on the extracted netlist.

The extracted netlist
=====================

These are schematic figures. The layout of OTA3 does not exist yet, and its extraction adds wire resistance and capacitance to every node. G34 matters most. At ff, -20 C, 0.84 V with rhigh wcs and cap_cmim bcs the design point keeps 59.8 deg with 10 fF more on G34 and falls to 46.8 deg with 20 fF, where the loop crosses 0 dB downward twice (``doc/ota3_sizing.rst``). The grid must run again on the extracted netlist once the layout exists, with the same commands less ``--schematic``.

The earlier design point
========================

The earlier point (IB 3 uA, R 850 kOhm, CC1 900 fF, CC2 750 fF) was run on 25 December 2026 from 02:48 to 02:49 UTC at the ten cases of R2.1, in a copy of the project at commit 4cfeae6. Two rows missed. ff at -20 C on 0.8 V with rhigh wcs and cap_cmim bcs read 20.5 deg with three unity crossings: the loop gain crossed 0 dB downward at 2.59 MHz, came back up through it at 6.47 MHz, peaked at +2.7 dB near 7.9 MHz and crossed down again at 9.14 MHz. ff at 85 C on 0.76 V with both passives bcs read 53.54 dB of DC gain with INP at 0.55 V. Three compensation trials from 03:07 to 03:10 UTC (CC1 and CC2 of 900 and 1040 fF, 900 and 1300 fF, and 1040 and 1040 fF) mended the margin only with CC2 of 1300 fF, which put z1 of (8c) in the right half plane and left the loop touching 0 dB twice more. A second loop bench then found nine of 66 crossings under 45 deg (DR17), and the project's loop bench confirmed 37.43 deg at tt, -20 C, 0.8 V, rhigh wcs, and 16.71 deg at ff, -20 C, 0.84 V, rhigh wcs, cap_cmim bcs. The design point was sized again, as ``doc/ota3_sizing.rst`` describes.
