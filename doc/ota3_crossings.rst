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

Review case R2.1 therefore asks for these ten cases:

1. ss at -20 C with both passives high, 0.8 V.
2. ff at 85 C with both passives low, 0.76 V.
3. ss and ff, each at -20 C and at 85 C, with high R against low capacitors and with low R against high capacitors (eight cases), 0.8 V.

Every case runs at VCM and again with INP at 0.55 V, the top of the input-range rows.

The study configuration
=======================

``study/ota3_crossings.toml`` includes ``signoff/ota3.toml`` and adds the ten cases as ``[[corner]]`` entries with ``res`` and ``cap``. It takes the locked limits, the op, ac and loop benches with their post scripts, and the ota3 cell from the sign-off configuration, so the study always runs the benches that sign-off runs. ``signoff validate`` accepts it, and nothing in it was refused. Corners of included files add up, so the study holds 25 corners and every run must name its case with ``--corner``. The file is meant for ``signoff sim`` only. A ``signoff run`` of it would repeat the whole sign-off, faults included.

The cases are named after process, temperature, the supply where it is not 0.8 V and the two passives, for example ``ff_cold_rhigh_clow`` for ff at -20 C with ``res = "wcs"`` and ``cap = "bcs"``.

Runs
====

The runs were made outside CI on 25 December 2026 from 02:48 to 02:49 UTC. They ran in a copy of the project at commit 4cfeae6, under signoff 1.6c and ngspice-45. Each run is on the schematic and has an output folder of its own:

.. code-block:: sh

   for corner in ss_cold_rhigh_chigh ff_hot_0v76_rlow_clow \
                 ss_cold_rhigh_clow ss_cold_rlow_chigh ss_hot_rhigh_clow ss_hot_rlow_chigh \
                 ff_cold_rhigh_clow ff_cold_rlow_chigh ff_hot_rhigh_clow ff_hot_rlow_chigh; do
       signoff sim study/ota3_crossings.toml op ac loop --schematic --corner $corner -j 3 --out "$(mktemp -d /tmp/crossings/run.XXXX)"
       signoff sim study/ota3_crossings.toml op ac loop --schematic --corner $corner --at vinp=0.55 -j 3 --out "$(mktemp -d /tmp/crossings/run.XXXX)"
   done

Without ``--at`` each command also runs the input-range rows at INP of 0.4, 0.5 and 0.55 V, so the second command repeats the 0.55 V point of the first. The two gave equal figures. The twenty commands took 69 s in all.

With ``--at vinp=0.55`` the ``systematic_offset`` row is moved to 0.55 V as well, where it judges the follower's output error (-18.3 to -38.8 mV) against 5 mV. Every second command therefore reports that row as missed and exits with 1. The row itself holds at VCM and tt only, and at VCM every case reads within 0.08 mV.

Results
=======

The table gives every case at VCM (VDD / 2) and with INP at 0.55 V. GM is the gain margin and Crossings the count of unity crossings of the loop gain. The last column is ``vos_sys_mv``, OUT less INP in the follower.

.. csv-table::
   :header: Corner, Process, Temp (C), VDD (V), res, cap, INP (V), DC gain (dB), GBW (MHz), PM (deg), GM (dB), Crossings, Ringing (mV), IDD (uA), OUT less INP (mV)

   ss_cold_rhigh_chigh, ss, -20, 0.8, wcs, wcs, 0.4, 65.23, 2.101, 78.2, 7.6, 1, 0, 17.66, -0.064
   ss_cold_rhigh_chigh, ss, -20, 0.8, wcs, wcs, 0.55, 62.40, 1.350, 97.1, 8.6, 1, 0, 14.30, -18.4
   ff_hot_0v76_rlow_clow, ff, 85, 0.76, bcs, bcs, 0.38, 60.47, 2.327, 55.2, 16.7, 1, 0, 19.19, -0.013
   ff_hot_0v76_rlow_clow, ff, 85, 0.76, bcs, bcs, 0.55, 53.54, 1.665, 77.7, 19.5, 1, 0, 15.76, -38.8
   ss_cold_rhigh_clow, ss, -20, 0.8, wcs, bcs, 0.4, 65.23, 2.469, 73.9, 6.2, 1, 0, 17.66, -0.064
   ss_cold_rhigh_clow, ss, -20, 0.8, wcs, bcs, 0.55, 62.40, 1.652, 95.3, 7.0, 1, 0, 14.30, -18.4
   ss_cold_rlow_chigh, ss, -20, 0.8, bcs, wcs, 0.4, 63.67, 2.228, 68.3, 13.6, 1, 0, 17.66, -0.076
   ss_cold_rlow_chigh, ss, -20, 0.8, bcs, wcs, 0.55, 60.12, 1.475, 90.6, 15.7, 1, 0, 14.34, -23.0
   ss_hot_rhigh_clow, ss, 85, 0.8, wcs, bcs, 0.4, 62.41, 2.180, 59.4, 12.3, 1, 0, 18.29, -0.060
   ss_hot_rhigh_clow, ss, 85, 0.8, wcs, bcs, 0.55, 58.31, 1.661, 80.0, 14.4, 1, 0, 15.23, -25.1
   ss_hot_rlow_chigh, ss, 85, 0.8, bcs, wcs, 0.4, 60.34, 1.908, 59.7, 18.7, 1, 0, 18.29, -0.074
   ss_hot_rlow_chigh, ss, 85, 0.8, bcs, wcs, 0.55, 55.68, 1.415, 78.8, 21.2, 1, 0, 15.29, -32.0
   ff_cold_rhigh_clow, ff, -20, 0.8, wcs, bcs, 0.4, 66.00, 2.588, 20.5, 4.2, 3, 0, 18.94, -0.016
   ff_cold_rhigh_clow, ff, -20, 0.8, wcs, bcs, 0.55, 62.81, 1.656, 27.6, 4.8, 3, 0, 15.38, -18.3
   ff_cold_rlow_chigh, ff, -20, 0.8, bcs, wcs, 0.4, 64.47, 2.361, 72.1, 11.8, 1, 0, 18.94, -0.020
   ff_cold_rlow_chigh, ff, -20, 0.8, bcs, wcs, 0.55, 60.55, 1.500, 93.7, 14.0, 1, 0, 15.42, -22.8
   ff_hot_rhigh_clow, ff, 85, 0.8, wcs, bcs, 0.4, 63.16, 2.347, 63.5, 10.6, 1, 0, 19.42, 0.002
   ff_hot_rhigh_clow, ff, 85, 0.8, wcs, bcs, 0.55, 57.83, 1.727, 84.9, 12.7, 1, 0, 16.14, -26.0
   ff_hot_rlow_chigh, ff, 85, 0.8, bcs, wcs, 0.4, 61.17, 2.075, 61.8, 17.0, 1, 0, 19.42, 0.002
   ff_hot_rlow_chigh, ff, 85, 0.8, bcs, wcs, 0.55, 55.45, 1.485, 81.9, 19.8, 1, 0, 16.20, -32.8

Limits are 55 dB of DC gain, 1 MHz of GBW, 45 deg of phase margin, 1 mV of ringing and 40 uA of supply current. Over the cases the least GBW is 1.350 MHz (ss_cold_rhigh_chigh at 0.55 V) and the most current 19.42 uA (ff_hot at 0.8 V). No case rings.

Misses
======

Two cases miss a row. The design is unchanged, and these misses stand as found. The attempts to mend the first are below.

.. list-table::
   :header-rows: 1

   * - Case
     - Row
     - Figure
     - Limit
   * - ff_cold_rhigh_clow at VCM
     - phase_margin
     - 20.5 deg, three crossings
     - 45 deg
   * - ff_cold_rhigh_clow, INP at 0.4, 0.5 and 0.55 V
     - phase_margin_input_range
     - 20.5, 24.0 and 27.6 deg
     - 45 deg
   * - ff_hot_0v76_rlow_clow, INP at 0.55 V
     - dc_gain_input_range
     - 53.54 dB
     - 55 dB

**ff_cold_rhigh_clow.** The loop gain crosses 0 dB downward at 2.59 MHz with 80 deg of margin, comes back up through 0 dB at 6.47 MHz, peaks at +2.7 dB near 7.9 MHz and crosses down again at 9.14 MHz with 20.5 deg. The phase reaches 180 deg at 10.3 MHz, 4.2 dB under 0 dB. We read this as the resistor loop of the sizing study. The rule holds it to 1 with typical passives, and its hand figure peaks at 0.99 at ff_cold, so high R and low CC2 take it to about 1.4. R at res_wcs is 1061 kOhm at 27 C by hand, and in the sizing study some runs with resistors of 1000 kOhm and more fell under 45 deg from a ratio of 1.03 on. With INP at 0.55 V the peak is +1.7 dB and the margin 27.6 deg. The step has settled by 19 us, so the ringing row reads 0 mV and only the margin rows catch this case. The same passives at ss_cold keep 73.9 deg and one crossing, with a gain margin of 6.2 dB, and ff_cold with typical passives reads 75.7 deg in the sign-off run.

**ff_hot_0v76_rlow_clow.** The DC gain is 60.47 dB at VCM, 59.90 dB at 0.4 V, 56.27 dB at 0.5 V and 53.54 dB at 0.55 V. Note that on 0.76 V the level of 0.55 V lies 0.21 V under VDD, against 0.25 V on 0.8 V. To tell the share of the supply from that of the passives, the ac bench was also run at ff_hot with typical passives at 0.76 V (02:49 UTC):

.. code-block:: sh

   signoff sim signoff/ota3.toml ac --schematic --corner ff_hot --at vdd=0.76 -j 3 --out "$(mktemp -d /tmp/crossings/run.XXXX)"

.. list-table::
   :header-rows: 1

   * - ff, 85 C
     - DC gain at VCM (dB)
     - DC gain at 0.55 V (dB)
   * - 0.8 V, typical passives (sign-off run)
     - 62.37
     - 56.87
   * - 0.76 V, typical passives
     - 61.66
     - 54.88
   * - 0.76 V, low passives
     - 60.47
     - 53.54

The low supply costs 0.7 dB at VCM and 2.0 dB at 0.55 V, and low rhigh a further 1.2 and 1.3 dB. The capacitors do not enter the DC gain, as ss_cold_rhigh_chigh and ss_cold_rhigh_clow show with 65.23 dB each. So at 0.76 V the top of the input range misses 55 dB even with typical passives, and the passives alone cost less than the 2.2 dB that DR9 estimated. At VCM the case keeps 5.5 dB.

Two other cases come close at 0.55 V. ss_hot_rlow_chigh reads 55.68 dB and ff_hot_rlow_chigh 55.45 dB, both low R at 85 C on 0.8 V.

Attempts at ff_cold_rhigh_clow
==============================

Three compensation capacitors were tried against this case on 25 December 2026 from 03:07 to 03:10 UTC. Each trial set ``cc1_f`` and ``cc2_f`` in a copy of ``elect/sizing/ota3.toml``, rebuilt the block netlist with ``python3 -m elect build`` and ran ``signoff sim study/ota3_crossings.toml op ac loop --schematic -j 6`` over all 25 corners. The capacitor array rounds each capacitor to whole 4.595 um units, so the counts are given as well. The design point has 28 units for CC1 and 23 for CC2.

.. list-table::
   :header-rows: 1

   * - Trial
     - CC1 (units)
     - CC2 (units)
     - ff_cold_rhigh_clow at VCM
     - Least PM over the 25 corners
     - Least GBW at 0.55 V
   * - A
     - 900 fF (28)
     - 1040 fF (32)
     - 39.5 deg, three crossings
     - 39.5 deg (ff_cold_rhigh_clow)
     - 1.200 MHz (ss_hot_rlow_chigh)
   * - B
     - 900 fF (28)
     - 1300 fF (40)
     - 59.1 deg, three crossings, GM 8.7 dB
     - 57.0 deg (ff_hot_0v76_rlow_clow)
     - 1.076 MHz (ss_hot_rlow_chigh)
   * - C
     - 1040 fF (32)
     - 1040 fF (32)
     - 37.4 deg, three crossings
     - 37.4 deg (ff_cold_rhigh_clow)
     - 1.129 MHz (ss_cold_rhigh_chigh)

Only B meets every margin row at every case, and even B leaves the loop gain coming back up to 0 dB near the resistor loop's frequency at ff_cold_rhigh_clow, so the resonance is damped but not removed. B also breaks a sizing rule. Above 890 fF of CC2 the zero of (8c) moves into the right half plane at ss_hot (``doc/ota3_sizing.rst``), which the sizing rules forbid, so the sizer can reach none of the three trials, and a rule that holds the resistor loop at the high-R, low-C corner finds no point at all while the zero rule stands. The 0.76 V gain miss at 0.55 V is untouched by the capacitors, as expected (53.54 dB in every trial). B also costs 17 MIM units, about 360 um2.

The design is unchanged. The mend that this points to is in the sizing rules (the resistor loop judged at the passive corners, and the zero rule weighed against the simulated margin) or in the resistor's own capacitance, whose ratio to CC2 sets the loop. Both misses are listed as ``roadmap:study:crossings`` in ``signoff/pending`` until then.

The extracted netlist
=====================

These are schematic figures. The layout of OTA3 does not exist yet, and its extraction adds wire resistance and capacitance to every node of the resistor loop. The study must be repeated on the extracted netlist once the layout exists, with the same commands less ``--schematic``.
