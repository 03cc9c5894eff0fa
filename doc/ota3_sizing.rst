============
OTA3 sizing
============

OTA3 runs its input pair, M1 and M2, in deep weak inversion at 3 uA each. With INP at VCM the pair's bodies sit 0.4 V below their sources, so each input junction is forward biased by 0.4 V and the bulk transconductance gmb is 12.1 to 13.9 uA/V over the corners by hand. M3 and M4 are long NMOS devices of 2 um, because the NMOS output conductance, not R, limits the first-stage gain in this kit. The design point below is written by ``python -m elect.sizing.window`` into ``elect/sizing/ota3.toml``, which the OTA3 block reads. The window sizes R, CC1 and CC2 from ngspice runs of the block netlist at the crossings of the passive corners, because the hand rules of ``python -m elect.sizing.ota3`` do not track the follower's margin there (see below). Every figure in this document is a hand figure from the design equations and the device tables unless it says that it was simulated.

Design point
============

.. list-table::
   :header-rows: 1
   :widths: 22 18 22 12 14

   * - Device
     - Model
     - Unit finger W x L (um)
     - Fingers
     - Current (uA)
   * - MR
     - sg13_lv_pmos
     - 4.5 x 1
     - 2
     - 3.0 (IB)
   * - M1, M2
     - sg13_lv_pmos
     - 4.5 x 1
     - 2 each
     - 3.0 each
   * - M6
     - sg13_lv_pmos
     - 4.5 x 1
     - 1
     - 1.5
   * - M3, M4
     - sg13_lv_nmos
     - 1.5 x 2
     - 2 each
     - 3.0 each
   * - M5
     - sg13_lv_nmos
     - 1.5 x 2
     - 1
     - 1.5
   * - M7
     - sg13_lv_nmos
     - 1.5 x 2
     - 4
     - 6.0
   * - M9
     - sg13_lv_nmos
     - 1.5 x 2
     - 1
     - 1.5
   * - M10
     - sg13_lv_pmos
     - 2 x 1
     - 1
     - 1.5
   * - M8
     - sg13_lv_pmos
     - 2 x 1
     - 4
     - 6.0

R1 and R2 are 900 kOhm each at 27 C (278 um of 0.5 um rhigh), CC1 is 681 fF and CC2 is 1102 fF. The block draws each resistor as 16 rhigh segments of 17.27 um. The window sized the capacitors in steps of 32.4 fF, 21 for CC1 and 34 for CC2, and the sizing runs build them so. The drawn block takes cap_cmim units of 43.0 fF, 16 for CC1 (688 fF) and 26 for CC2 (1118 fF), because 42 of those fill a grid of seven by six with no slot left and save area (``doc/ota3_layout.rst``). Each mirror group is built from one unit finger, so every current is a whole-count ratio of IB. M5 takes half the current of M4 and matches M6, and M8 gives exactly the current that M7 sinks, so no systematic offset is designed in. The input devices are 9 um wide, the limit that keeps their bulk current in range (review finding DR13). The supply current is 18 uA by the mirror ratios, so the plan's budget of 20 uA stands.

The earlier point (IB of 3 uA, R of 850 kOhm, CC1 of 900 fF, CC2 of 750 fF, input fingers of 4.5 by 0.5 um and NMOS fingers of 2 by 2 um) met every row at the 15 corners but lost its phase margin with rhigh at its high corner and the die cold: 16.71 deg with three unity crossings at ff, -20 C, 0.84 V, res_wcs and cap_bcs (review finding DR17). Its netlist is kept as ``tests/cases/ota3_earlier_point.spice``.

How the point is found
======================

The passive corners
-------------------

rhigh moves by 25 % between its corner sections and cap_cmim by 10 % (``doc/ota3_crossings.rst``), and rhigh's temperature coefficients move R by another 11 % up at -20 C and 13 % down at 85 C. R is pressed from both sides. It is largest when cold with rhigh high, where the resistor loop is strongest, and smallest when hot with rhigh low, where the first-stage gain needs it. The hand rules of ``elect/sizing/ota3.py`` are therefore judged at the passive corners: the first-stage gain and the DC gain with R at res_bcs and the corner's temperature (``GAIN_RES``), and the resistor loop with R at res_wcs and CC2 at cap_bcs (``LOOP_RES``, ``LOOP_CAP``). The search keeps the unit counts fixed and searches the input length and the NMOS length over the table lengths (0.5, 1 and 2 um), with NMOS fingers of 1.5 um, and IB from 1 to 6.5 uA in steps of 0.5 uA. For each candidate it takes CC1 from (11), the least R for the gain rules and the least CC2 for the stability rules, in the order and the steps of the rules table below.

Within the plan's 20 uA no candidate passes (``python -m elect.sizing.ota3`` at 06:48 UTC on 25 December 2026, ``study/ota3_search_20ua.txt``). With NMOS devices of 2 um and input devices of 0.5 or 1 um, every IB from 1.5 to 3 uA puts z1 of (8c) in the right half plane at ss_hot for every CC2 that the search tries, and input devices of 2 um leave the resistor loop at 3.83 or more or reach no gain target. Shorter NMOS devices reach no gain target with R up to 4 MOhm, except NMOS devices of 1 um with input devices of 0.5 um, which leave the resistor loop at 1.80 to 3.20 and z1 in the right half plane. With the supply row's 40 uA as the budget (``--budget 40``, ``study/ota3_search_40ua.txt``) ten candidates pass, all with NMOS devices of 2 um and IB of 4 uA or more, the smallest at IB of 4.5 uA with input devices of 0.5 um (R 600 kOhm, CC1 1350 fF, CC2 760 fF, 1777 um2).

``python -m elect.sizing.window --hand 40`` ran the window's cases (below) on those ten points from 06:55 to 06:56 UTC (``study/ota3_window_hand40.txt``), and none of them holds. Every one reads 52.5 to 55.0 dB of DC gain at ss, 85 C, 0.76 V with low passives and INP 0.15 V above VCM, under the window's floor of 55.25 dB and all but one under the row's 55 dB, because the hand gain rule reads the gain at VCM and 0.8 V, where the pair has its full forward bias. The four points with input devices of 1 um, and the one at 6.5 uA with 0.5 um, also cross 0 dB downward twice at ff, -20 C, 0.84 V with rhigh at wcs and cap_cmim at bcs, with 36.6 to 49.1 deg.

So the hand rules at the passive corners neither find a point within the budget nor pick out points that hold in simulation, and the resistor loop does not part the runs that hold from those that miss (the study below). The design point is sized from simulation instead.

The window
----------

``python -m elect.sizing.window`` builds the block netlist of each candidate with ``elect.blocks.Ota3`` and runs the study's follower and an open-loop gain deck at the crossings that bound each row, with a floor a little inside each limit:

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Figure
     - Floor
     - Cases
   * - DC gain from INP, open loop
     - 55.25 dB
     - every process at 85 C and 0.76 V, rhigh and cap_cmim at bcs, INP 0.15 V above VCM
   * - phase margin of the follower, with one unity crossing
     - 50 deg
     - every process at -20 C and 0.84 V with rhigh at wcs and cap_cmim at bcs, and ss at 85 C and 0.76 V with both at bcs, INP at VCM
   * - GBW of the follower
     - 1.05 MHz
     - ss at 85 C and at -20 C, 0.76 V, rhigh at bcs and cap_cmim at wcs, INP 0.15 V above VCM

Every follower run of the window carries 10 fF from G34 to VSS, an allowance for the wiring that the layout will add to that net (see the next section). The DC gain does not move with capacitance, so its floor keeps only 0.25 dB over the row. For a family of IB, input length and NMOS finger the window takes the least R, from 600 kOhm in steps of 50 kOhm, that holds the gain floor, and then for each CC1 of 14 to 32 units the least CC2 of 16 to 64 units that holds the margin, by bisection. The point of least capacitor units wins, then the least current. The run of 25 December 2026 from 06:42 to 06:47 UTC (300 s) gave these families, and a second run from 07:42 to 07:48 UTC (387 s), after the window took its corners from the specification, printed the same figures and wrote the same point (``study/ota3_window.txt``):

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 64

   * - IB (uA)
     - Input L (um)
     - NMOS finger (um)
     - Result
   * - 3.0
     - 0.5
     - 2
     - R 950 kOhm for the gain; no CC1 and CC2 hold the margin and the GBW together
   * - 2.5
     - 0.5
     - 1.5
     - R 1050 kOhm; no CC1 and CC2 hold both
   * - 2.5
     - 1
     - 1.5
     - R 1000 kOhm; no CC1 and CC2 hold both
   * - 3.0
     - 0.5
     - 1.5
     - R 900 kOhm, CC1 18 units, CC2 49 units: 67 units, 18 uA
   * - 3.0
     - 1
     - 1.5
     - R 900 kOhm, CC1 21 units, CC2 34 units: 55 units, 18 uA, 50.2 deg and 1.145 MHz at the floors' cases
   * - 3.5
     - 0.5
     - 1.5
     - R 850 kOhm, CC1 18 units, CC2 51 units: 69 units, 21 uA
   * - 3.5
     - 1
     - 1.5
     - R 850 kOhm, CC1 21 units, CC2 36 units: 57 units, 21 uA

The point at IB of 3 uA with input devices of 1 um and NMOS fingers of 1.5 um is the smallest and draws the least. ``tests/test_window.py`` runs the window's cases on the committed point in every pytest run, and checks that one unit less of CC2 misses the margin and one step less of R misses the gain.

An earlier run of the window, from 05:29 to 05:33 UTC the same day, had no allowance on G34 and a gain floor of 55.5 dB. It chose R of 950 kOhm with CC1 of 20 units and CC2 of 39 units in the same family. That point held every row at all 405 crossings on the schematic (05:50 to 06:21 UTC, ``python3 study/crossings.py``), but 10 fF more on G34 took it to 46.4 deg with two unity crossings at ff, -20 C, 0.84 V, rhigh wcs and cap_cmim bcs (table below), so it was sized again with the allowance.

The second unity crossing
-------------------------

Where the earlier point failed, the loop gain crosses 0 dB downward near GBW, comes back over 0 dB near 7 MHz and falls through it again with little margin. The study tool adds a capacitor from an inner net to VSS with ``--node-cap``. At ff, -20 C, 0.84 V, res_wcs and cap_bcs (``python -m elect.sizing.study --res wcs --cap bcs --vdd 0.84 --corners ff_cold``) the margins were these, for the earlier point and the 950 kOhm point from 06:09 to 06:11 UTC on 25 December 2026 and for the design point from 06:49 to 06:50 UTC. The study counts downward crossings of 0 dB. Where there are two, the loop gain came back over 0 dB after the first, so it crossed 0 dB three times in all, and the figure is the least margin of the two.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Added capacitance
     - Earlier point, 850 kOhm (deg)
     - 950 kOhm, CC2 1264 fF (deg)
     - Design point, 900 kOhm (deg)
   * - none
     - 16.5, two down
     - 57.0
     - 58.2
   * - 5 fF on G34
     -
     - 53.0, two down
     - 59.0
   * - 10 fF on G34
     -
     - 46.4, two down
     - 59.8
   * - 20 fF on G34
     -
     - 38.5, two down
     - 46.8, two down
   * - 30 fF on G34
     -
     - 33.4, two down
     - 38.5, two down
   * - 50 fF on G34
     - 2.6, two down
     - 27.0, two down
     - 29.3, two down
   * - 100 fF on G34
     - -2.7, two down
     - 19.0, two down
     - 18.9, two down
   * - 50 fF on O1
     - 17.8, two down
     - 56.7
     - 58.0
   * - 50 fF on N2
     - 19.0, two down
     - 56.5
     - 57.6
   * - 50 fF on O2
     - 9.5, two down
     - 54.3
     - 55.5

G34 joins R1, R2 and the gates of M3 and M4, so its capacitance is their gate area and the ends of the resistor segments, and the second crossing follows it far more than any other inner net. Smaller gates of M3 and M4 lower it, which is why most of the window's families use NMOS fingers of 1.5 um, and a smaller R moves the second crossing's onset to a larger capacitance. The table sets the budget for the layout. The design point keeps one downward crossing and at least 50 deg up to the window's allowance of 10 fF, and the phase-margin row of 45 deg up to about 20 fF at this crossing. The extracted capacitance of G34 must therefore stay near 10 fF, or the window must run again with it as the allowance and the point move. If no point holds then, the smallest change to the circuit goes to a design review before it is built.

.. list-table:: Hand rules, printed by the search and no longer sizing the point
   :header-rows: 1
   :widths: 40 18 42

   * - Rule
     - Limit
     - Source
   * - GBW by (11) at VCM, lowest over the corners
     - at least 1.3 MHz
     - 30 % over the gbw row
   * - GBW by (11) with INP at 0.6 V and the gate of M1 held at MR's, lowest over the corners
     - at least 1 MHz
     - the gbw row
   * - DC gain by (8a) at 85 C, R at res_bcs
     - at least 57.5 dB
     - the gain row plus the 2.5 dB that low resistors cost at 85 C (DR9)
   * - first-stage gain by (2-8) with R // ro1 at 85 C, R at res_bcs
     - at least 2
     - DR3
   * - resistor loop gm5 R C_R / CC2, R at res_wcs, CC2 at cap_bcs
     - at most 1
     - the earlier stability study
   * - damping by (10)
     - at least 0.25
     - a floor only
   * - z1 by (8c)
     - left half plane
     - TCAS-I paper, Section III.C
   * - width of M1 and M2
     - at most 9 um
     - DR13
   * - supply current
     - at most 20 uA (``--budget``)
     - the plan's budget

C_R is the capacitance of one rhigh resistor to the substrate, 29 fF for 1 MOhm, from the area and edge terms of the kit's rhigh model. That model puts half of it at each end of the resistor, while the block's 16 segments spread it along R, as the layout does. The CMRR row is left out of the sizing (DR12), and offset and noise are printed but do not steer the search.

Stability
=========

The paper chooses CC2 from the damping of (10). In this port that equation does not predict the margin, because (9a) and (9b) hold neither R nor the path from O2 through M9, M10 and M8 to OUT, and a large R brings a loop of its own. The current from CC1 enters O1, the resistors turn it into a voltage at O2, and M5 with CC2 closes the loop back to OUT. The resistor loop of the rules table is the ratio of that loop's unity-gain frequency gm5 / CC2 to the resistor's own corner 1 / (R C_R). It followed the margin in the earlier study at typical passives, and it does not at the passive corners.

``python -m elect.sizing.study`` takes the block netlist of the design point from ``elect.blocks.Ota3``, closes it as a follower, and runs its loop gain and a 10 mV step over a grid of R and CC2. R is the segmented resistor array and CC1 and CC2 are the unit arrays of the block, so CC2 in the grid is rounded to whole units of 32.4 fF. INP sits at VCM unless ``--inp`` gives other levels, ``--res`` and ``--cap`` pick the passive corner sections, ``--vdd`` sets another supply and ``--node-cap`` adds a capacitor on an inner net. Each row of the CSV names its level, and its first line names the passives. The operating point starts from the hand bias of the corner at 0.8 V.

The run of 25 December 2026 from 06:50 to 06:52 UTC covered R of 800, 900 and 1000 kOhm and CC2 of 907 to 1426 fF at tt, tt_cold, ss_cold and ff_cold with rhigh at wcs and cap_cmim at bcs, at 0.8 V (60 runs, ``elect/sizing/study.csv``). At 800 and 900 kOhm every run kept at least 51.9 deg and one unity crossing, CC2 of 907 fF included, where the resistor loop reads 1.44. At 1000 kOhm ff_cold fell to 27.0 deg with CC2 of 907 fF, read 44.7 deg with 1264 fF at a resistor loop of 1.28, and held 52.2 deg only with 1426 fF. The margin follows R far more than CC2, and the ratio does not part the runs that hold from those that miss (a listed miss in ``tests/test_study.py``).

The same tool ran the design point itself at all 15 corners with typical passives, with INP at VCM from 06:48 to 06:49 UTC (``elect/sizing/study_point.csv``) and at 0.55 V and 0.6 V from 06:49 to 06:50 UTC (``elect/sizing/study_range.csv``). Every corner had one unity crossing and no ringing after the step. The worst figures are these.

.. list-table::
   :header-rows: 1

   * - INP
     - GBW (MHz)
     - Phase margin (deg)
     - Ringing (mV)
     - Loop gain at 100 Hz (dB)
   * - 0.4 V (VCM)
     - 1.66 (ss_hot)
     - 52.0 (ss_hot)
     - 0 (every corner)
     - 62.8 (ss_hot)
   * - 0.55 V
     - 1.29 (ss_hot)
     - 64.7 (ss_hot)
     - 0 (every corner)
     - 59.7 (fs_hot)
   * - 0.6 V
     - 1.18 (ss_hot)
     - 69.1 (ss_hot)
     - 0 (every corner)
     - 57.8 (ff_hot)

The margin is least at VCM and grows as INP rises, because the pair's gmb and with it GBW fall. At tt the hand gain sits close to the follower at VCM, 62.5 against 64.6 dB, and ``tests/test_study.py`` holds it within 3 dB. GBW by (11) no longer does: it reads 3.01 MHz against the follower's 1.88 MHz at tt, and 1.36 MHz against 1.28 MHz with INP at 0.6 V, so both comparisons are listed misses. (11) takes GBW as gmb / CC1, and at this point CC2 is larger than CC1. At the earlier point, with CC1 larger than CC2, it held within 30 %.

Hand figures
============

``python -m elect.sizing.ota3 --check`` of 25 December 2026 at 06:48 UTC printed these figures of the committed point at VCM. R is the resistor at the corner's temperature with rhigh typical. Ad1 and A0 take R at res_bcs and RL takes R at res_wcs with CC2 at cap_bcs, as the rules table says. GBWt is GBW by (11) with INP at 0.6 V and MR's gate held, and the noise density is (12) at the corner's temperature. The offset is the spread of the first stage alone, from the kit's threshold and mobility mismatch constants, with M1-M2 reaching the input through gm1 / gmb and M3-M4 through gm3 / gmb.

.. code-block:: text

   corner    VGS3   gmb   gm1   gm3   gm5   gm7   ro1     R  Ad1   A0  GBW GBWt   z1 zeta   RL CMRR noise  Vos
                V  uA/V  uA/V  uA/V  uA/V  uA/V  kOhm  kOhm        dB  MHz  MHz  MHz             dB    nV   mV
   tt       0.326 12.89  51.0  43.4  21.7  87.0   588   900 2.03 62.5 3.01 1.36 -8.21 0.88 0.82 25.8   119  8.7
   tt_cold  0.346 13.48  57.7  50.3  25.1 100.7   542  1001 2.12 64.0 3.15 1.39 -9.50 0.88 1.17 28.0   112  9.5
   tt_hot   0.300 12.63  44.4  36.6  18.3  73.2   643   786 1.94 60.8 2.95 1.33 -6.91 0.88 0.52 23.2   124  7.5
   ss       0.370 12.48  50.4  42.9  21.5  85.9   596   900 1.97 62.1 2.92 1.35 -8.11 0.88 0.81 25.7   122  8.8
   ss_cold  0.390 13.12  57.0  49.7  24.8  99.4   545  1001 2.07 63.6 3.07 1.38 -9.39 0.88 1.16 27.9   114  9.7
   ss_hot   0.344 12.13  43.9  36.2  18.1  72.3   656   786 1.88 60.4 2.84 1.32 -6.83 0.88 0.52 23.1   128  7.7
   ff       0.284 13.36  51.7  44.0  22.0  88.2   549   900 2.02 62.2 3.12 1.37 -8.31 0.88 0.83 25.9   116  8.5
   ff_cold  0.304 13.89  58.5  51.0  25.5 102.3   532  1001 2.16 64.3 3.25 1.40 -9.64 0.88 1.19 28.1   109  9.4
   ff_hot   0.258 13.21  44.9  36.7  18.3  74.2   440   786 1.66 56.4 3.09 1.34 -6.93 0.89 0.53 23.2   122  7.2
   sf       0.348 13.10  51.3  43.2  21.6  86.4   595   900 2.07 62.7 3.06 1.36 -8.16 0.88 0.81 25.8   117  8.5
   sf_cold  0.368 13.65  58.0  50.0  25.0 100.0   545  1001 2.16 64.0 3.19 1.39 -9.44 0.88 1.16 28.0   110  9.4
   sf_hot   0.322 12.89  44.6  36.4  18.2  72.8   651   786 1.99 61.0 3.02 1.33 -6.87 0.88 0.52 23.1   121  7.3
   fs       0.305 12.70  50.8  43.7  21.9  87.6   582   900 1.98 62.4 2.97 1.36 -8.26 0.88 0.82 25.9   121  8.8
   fs_cold  0.325 13.32  57.5  50.7  25.3 101.5   536  1001 2.08 63.9 3.11 1.39 -9.57 0.88 1.18 28.1   113  9.7
   fs_hot   0.279 12.39  44.2  36.6  18.3  73.7   520   786 1.71 57.9 2.90 1.33 -6.92 0.89 0.53 23.2   128  7.7
   GBWt is GBW by (11) with INP at 0.6 V and MR's gate held
   GBW by (11) with INP at 0.6 V: 1.32 MHz at ss_hot, 1.36 MHz at tt
   GBW by (11) with INP at 0.8 V: 0.52 MHz at ff_cold, 0.56 MHz at tt
   hand rules: A0 by (8a) is 56.36 dB at ff_hot, under 57.5 dB; first-stage gain by (2-8) is 1.664 at ff_hot, under 2; resistor loop is 1.19 at ff_cold, above 1; z1 by (8c) lies in the right half plane at ss_hot, -6.83 MHz

The point fails four hand rules, and the last line of the printout names them: A0 by (8a) is 56.36 dB at ff_hot against the rule's 57.5 dB, the first-stage gain 1.66 at ff_hot against 2, the resistor loop 1.19 at ff_cold against 1, and z1 lies in the right half plane at every corner. The window's runs hold the rows that these rules stand for (the gain, the margin and the GBW at the crossings above), and the crossing grid of ``doc/ota3_crossings.rst`` runs the benches of sign-off at every crossing.

Three figures point at rows that this point will miss. The CMRR of (2-10) is 23.1 to 28.1 dB against the stretch row of 40 dB, as DR12 expects. The offset spread is 7.2 to 9.7 mV against the stretch row of 5 mV, and longer input devices lose the gmb that the first-stage gain needs. The noise density of (12) is 109 to 128 nV/rtHz, and the plan review found (12) 1.7 times low against simulation, which would still leave it under the 400 nV/rtHz of its stretch row.

The input range is the weak side of this amplifier. With the gate of M1 held at MR's, GBW by (11) falls from 2.84 MHz at VCM to 1.32 MHz with INP at 0.6 V (ss_hot) and to 0.52 MHz at 0.8 V (ff_cold). The input-range rows stop at 0.15 V above VCM, and the study above still shows a stable follower at 0.6 V, with at least 69.1 deg of margin and 1.18 MHz of GBW.

Supply current
==============

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Branch from VDD
     - Current (uA)
   * - MR (IB)
     - 3.0
   * - M1 and M2
     - 6.0
   * - M6
     - 1.5
   * - M10
     - 1.5
   * - M8
     - 6.0
   * - Total
     - 18.0

These are the mirror ratios at VCM. Above VCM the input pair carries less. The study's follower runs are not an op bench, and the supply current is measured by the op bench.

Area
====

CC1 and CC2 together are 1782 fF, which is 1188 um2 of cap_cmim at 1.5 fF/um2 by the search's hand figure (the block draws 42 units of 28.1 um2 each, 1180 um2), and they can sit over the devices. The two resistors are 278 um of 0.5 um rhigh each, 556 um2 by the same figure. The device gates add 71.5 um2, so the layout should stay well under the plan's 5000 um2. Drawn with their rings, dummies and tracks, the seven group cells take 3033.35 um2 side by side in the sign-off run of ``make test`` from 10:34 UTC on 25 December 2026: 1886.99 um2 for the capacitor array of 42 units of 5.3 um, 537.89 um2 for the resistors and 608.47 um2 for the transistor groups. The block puts the array over the rest and measures 2010.0 um2 (``doc/ota3_layout.rst``).

Device tables
=============

``python -m elect.sizing.tables`` sweeps a single finger of sg13_lv_nmos and sg13_lv_pmos in ngspice at all 15 corners, at L of 0.5, 1 and 2 um, finger widths of 2 and 4.5 um (and 1.5 um for sg13_lv_nmos), \|VDS\| of 0.15 to 0.75 V in steps of 0.15 V, and forward body bias of 0, 0.2 and 0.4 V on the PMOS. Each block is read onto a grid of drain current per finger, six points a decade from 10 nA to 14.7 uA, with VGS, gm, gmb and gds in each row. The tables are ``elect/sizing/tables/sg13_lv_nmos.csv`` and ``sg13_lv_pmos.csv``. The tests regenerate two slices of them and compare them row by row, and they check gm, gmb and gds at one point of each model against finite differences of a second simulation.

The equations are checked in ``tests/test_equations.py``, which also prints the thesis values through them. GBW by (11) reads 3.47 MHz against the 3.6 MHz quoted in the NEWCAS 2015 paper, and A0 by (8a) reads 63.5 dB against the 61 dB of the thesis. These comparisons are printed and not asserted.
