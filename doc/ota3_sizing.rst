============
OTA3 sizing
============

OTA3 runs its input pair, M1 and M2, in deep weak inversion at 3 uA each. With INP at VCM the pair's bodies sit 0.4 V below their sources, so each input junction is forward biased by 0.4 V and the bulk transconductance gmb is 12.1 to 13.9 uA/V over the corners by hand. M3 and M4 are long NMOS devices of 2.5 um, because the NMOS output conductance, not R, limits the first-stage gain in this kit. The design point below is written by ``python -m elect.sizing.window`` into ``elect/sizing/ota3.toml``, which the OTA3 block reads. The window sizes R, CC1 and CC2 from ngspice runs of the block netlist at the crossings of the passive corners, because the hand rules of ``python -m elect.sizing.ota3`` do not track the follower's margin there (see below). Every figure in this document is a hand figure from the design equations and the device tables unless it says that it was simulated.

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
     - 1.5 x 2.5
     - 2 each
     - 3.0 each
   * - M5
     - sg13_lv_nmos
     - 1.5 x 2.5
     - 1
     - 1.5
   * - M7
     - sg13_lv_nmos
     - 1.5 x 2.5
     - 4
     - 6.0
   * - M9
     - sg13_lv_nmos
     - 1.5 x 2.5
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

R1 and R2 are 900 kOhm each at 27 C (278 um of 0.5 um rhigh), CC1 is 903 fF and CC2 is 817 fF. The block draws each resistor as 16 rhigh segments of 17.27 um. The window sizes the capacitors in whole cap_cmim units of 5.3 um (43.0 fF), 21 for CC1 and 19 for CC2, and the block draws exactly those units, 40 of them in a grid of seven by six with two slots left. Each mirror group is built from one unit finger, so every current is a whole-count ratio of IB. M5 takes half the current of M4 and matches M6, and M8 gives exactly the current that M7 sinks, so no systematic offset is designed in. The input devices are 9 um wide, the limit that keeps their bulk current in range (review finding DR13). The supply current is 18 uA by the mirror ratios, so the plan's budget of 20 uA stands.

The point before this one (R of 900 kOhm, CC1 of 681 fF, CC2 of 1102 fF, NMOS fingers of 1.5 by 2 um, the rest as now) met every row on its extracted layout at the corners of sign-off, with 0.99 deg of phase margin and 0.29 dB of gain over the input range to spare. Local mismatch spreads both figures by more than that (review finding DR24, ``doc/ota3_benches.rst``), so the point was sized again with floors that cover the spread and with the wiring of its layout, as the next section explains. The earlier point (IB of 3 uA, R of 850 kOhm, CC1 of 900 fF, CC2 of 750 fF, input fingers of 4.5 by 0.5 um and NMOS fingers of 2 by 2 um) met every row at the 15 corners but lost its phase margin with rhigh at its high corner and the die cold: 16.71 deg with three unity crossings at ff, -20 C, 0.84 V, res_wcs and cap_bcs (review finding DR17). Its netlist is kept as ``tests/cases/ota3_earlier_point.spice``.

How the point is found
======================

The passive corners
-------------------

rhigh moves by 25 % between its corner sections and cap_cmim by 10 % (``doc/ota3_crossings.rst``), and rhigh's temperature coefficients move R by another 11 % up at -20 C and 13 % down at 85 C. R is pressed from both sides. It is largest when cold with rhigh high, where the resistor loop is strongest, and smallest when hot with rhigh low, where the first-stage gain needs it. The hand rules of ``elect/sizing/ota3.py`` are therefore judged at the passive corners: the first-stage gain and the DC gain with R at res_bcs and the corner's temperature (``GAIN_RES``), and the resistor loop with R at res_wcs and CC2 at cap_bcs (``LOOP_RES``, ``LOOP_CAP``). The search keeps the unit counts fixed and searches the input length over the PMOS table lengths (0.5, 1 and 2 um) and the NMOS length over the NMOS table lengths (0.5, 1, 2 and 2.5 um), with NMOS fingers of 1.5 um, and IB from 1 to 6.5 uA in steps of 0.5 uA. For each candidate it takes CC1 from (11), the least R for the gain rules and the least CC2 for the stability rules, in the order and the steps of the rules table below.

Within the plan's 20 uA no candidate passes (``python -m elect.sizing.ota3`` at 15:09 UTC on 25 December 2026, ``study/ota3_search_20ua.txt``). With NMOS devices of 2 or 2.5 um and input devices of 0.5 or 1 um, every IB from 1.5 to 3 uA puts z1 of (8c) in the right half plane at ss_hot for every CC2 that the search tries, and input devices of 2 um leave the resistor loop at 3.83 or more or reach no gain target. Shorter NMOS devices reach no gain target with R up to 4 MOhm, except NMOS devices of 1 um with input devices of 0.5 um, which leave the resistor loop at 1.80 to 3.20 and z1 in the right half plane. With the supply row's 40 uA as the budget (``--budget 40``, ``study/ota3_search_40ua.txt``) 22 candidates pass, all with NMOS devices of 2 or 2.5 um and IB of 3.5 uA or more, the smallest at IB of 4 uA with input devices of 0.5 um and NMOS devices of 2.5 um (R 600 kOhm, CC1 1200 fF, CC2 650 fF, 1604 um2).

``python -m elect.sizing.window --hand 40`` ran the window's cases (below) on those 22 points from 15:34 to 15:36 UTC (``study/ota3_window_hand40.txt``), and none of them holds. Every one reads 52.1 to 55.7 dB of DC gain at ss, 85 C, 0.76 V with low passives and INP 0.15 V above VCM, under the window's floor of 56.2 dB and all but three under the row's 55 dB, because the hand gain rule reads the gain at VCM and 0.8 V, where the pair has its full forward bias. Five of them also miss the margin floor at ff, -20 C, 0.84 V with rhigh at wcs and cap_cmim at bcs, with 36.5 to 54.5 deg, two of these with two downward crossings.

So the hand rules at the passive corners neither find a point within the budget nor pick out points that hold in simulation, and the resistor loop does not part the runs that hold from those that miss (the study below). The design point is sized from simulation instead.

The window
----------

``python -m elect.sizing.window`` builds the block netlist of each candidate with ``elect.blocks.Ota3`` and runs the study's follower and an open-loop gain deck at the crossings that bound each row, with a floor inside each limit:

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Figure
     - Floor
     - Cases
   * - DC gain from INP, open loop
     - 56.2 dB
     - every process at 85 C and 0.76 V, rhigh and cap_cmim at bcs, INP 0.15 V above VCM
   * - phase margin of the follower, with one unity crossing
     - 49 deg
     - every process at -20 C and 0.84 V with rhigh at wcs and cap_cmim at bcs, and ss and sf at 85 C on 0.76 and 0.84 V with rhigh at bcs or typical and cap_cmim at bcs, INP at VCM
   * - GBW of the follower
     - 1.07 MHz
     - ss at 85 C and at -20 C, 0.76 V, rhigh at bcs and cap_cmim at wcs, INP 0.15 V above VCM

The floors hold the mismatch of a die on top of the corner. On the extracted block of the point before this one, 200 of sign-off's mismatch samples spread the phase margin at ss_hot_0v84_clow with a sigma of 1.08 deg (95 % interval 0.98 to 1.20 deg) and the gain over the input range at fs_hot_0v76_rlow_clow with 0.243 dB (0.221 to 0.270 dB), and the GBW with about 0.02 MHz. Three sigma at the top of each interval put the floors at 48.6 deg and 1.06 MHz, which the window rounds up to 49 deg and 1.07 MHz. The gain spreads with a long low tail. The first candidate of this repair kept 55.87 dB at its worst crossing after extraction and 3.4 sigma over the row, yet one of the 40 fixed samples read 54.91 dB, 0.96 dB under the mean. The gain floor is therefore 1.2 dB over the row.

Every follower run of the window carries the wiring of the last layout. ``python3 -m elect.parasitics NETLIST VSS VDD INP INN OUT VCM IB O1 O2 N2 N10 G34 --couplings elect/sizing/ota3_wiring.csv`` reads the extracted netlist of the block and writes the capacitance between each pair of the block's nets, with every unnamed piece counted as VSS. The window adds those capacitors between the same nets inside the block netlist. The other choice, moving the margin floor down by the 3.1 deg that extraction took at one crossing, would hold only where the loss is that size, while the wiring takes margin when hot and gives it when cold (below). With the wiring of the block before this repair, its schematic read 45.83 deg at ss, 85 C, 0.84 V with cap_cmim at bcs, against 45.99 deg on its extracted block and 48.80 deg without the wiring. At the design point the same crossing reads 50.78 deg with the wiring, 53.54 deg without it and 48.43 deg with twice the wiring, against 50.44 deg on the extracted block (the sign-off run of 14:52 UTC on 25 December 2026). ``tests/test_window.py`` holds the committed point to its extracted margin at that crossing within 1 deg, and twice the wiring or none must miss it. The DC gain does not move with capacitance.

For a family of IB, input length, NMOS length and output units the window takes the least R, from 600 kOhm in steps of 50 kOhm, that holds the gain floor, and then for each CC1 of 14 to 32 units the least CC2 of 10 to 48 units that holds the margin, by bisection. The point of least capacitor units wins, then the least current. The run of 25 December 2026 from 15:00 to 15:06 UTC (385 s, ``study/ota3_window.txt``), with the wiring of the block that this point draws, gave these families, each with input devices of 1 um and NMOS fingers of 1.5 um:

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 64

   * - IB (uA)
     - NMOS L (um)
     - M7 and M8 units
     - Result
   * - 3.0
     - 2
     - 4
     - R 1100 kOhm, CC1 19 units, CC2 23 units: 42 units, 18 uA
   * - 3.0
     - 2.5
     - 4
     - R 900 kOhm, CC1 21 units, CC2 19 units: 40 units, 18 uA, 49.1 deg and 1.149 MHz at the floors' cases
   * - 3.0
     - 3
     - 4
     - R 850 kOhm; no CC1 and CC2 hold the margin and the GBW together
   * - 3.0
     - 2, 2.5 and 3
     - 6
     - R 1100, 900 and 850 kOhm; no CC1 and CC2 hold both
   * - 2.5
     - 2.5
     - 6
     - R 1000 kOhm; no CC1 and CC2 hold both
   * - 3.5
     - 2.5
     - 6
     - R 850 kOhm; no CC1 and CC2 hold both

The family with NMOS devices of 2.5 um is the smallest, and it keeps R at 900 kOhm where the 2 um devices need 1100 kOhm for the same gain. A run from 14:44 to 14:50 UTC with the wiring of the block before this repair chose the same point. Six output units in place of four raised the margin of that block at ss_hot_0v84_clow from 46.0 to 61.4 deg after extraction (``signoff sim signoff/ota3.toml loop`` on a copy, 14:14 UTC), but the stronger output stage also drives the resistor loop when cold, and no CC2 then keeps the GBW. ``tests/test_window.py`` runs the window's cases on the committed point in every pytest run, and checks that one unit less of CC2 misses the margin and one step less of R misses the gain.

The wiring of the layout is not only a loss. 4.8 fF from G34 to O2 lies across R2, and at -20 C with rhigh at wcs it damps the resistor loop that the next section describes. Without it the design point reads 14.2 deg with two downward crossings at ff, -20 C, 0.84 V with cap_cmim at bcs, on the schematic. The window's follower, with the rest of the wiring and a part of the G34-O2 coupling, read these margins (``python3`` runs of ``elect.sizing.study.run_loop`` at 15:11 UTC on 25 December 2026):

.. list-table::
   :header-rows: 1

   * - G34 to O2
     - ff, -20 C, 0.84 V, cap bcs
     - tt, -20 C, 0.8 V, cap typ
     - ss, -20 C, 0.76 V, cap bcs
   * - none
     - 14.2 deg, two down
     - 31.0 deg, two down
     - 67.4 deg
   * - a quarter
     - 25.0 deg, two down
     - 56.6 deg, two down
     - 67.1 deg
   * - a half
     - 37.6 deg, two down
     - 72.5 deg
     - 66.7 deg
   * - three quarters
     - 60.1 deg, two down
     - 72.3 deg
     - 66.4 deg
   * - as extracted, 4.8 fF
     - 72.6 deg
     - 72.0 deg
     - 66.0 deg

So the design point leans on about two thirds of a coupling that the block's routing gives it, where the G34 track leaves the resistors beside O2 in the channel. Sign-off judges the extracted block, whose coupling is there, at ff_cold_0v84_rhigh_clow and tt_cold_0v76_rhigh_clow, and the grid of ``doc/ota3_crossings.rst`` judges it at every crossing. A window that also held the margin without the wiring found no point: at NMOS devices of 2.5 um and R of 900 kOhm it needed 35 or more units of CC2, and the GBW then fell to 0.90 MHz or less (a run stopped at 15:00 UTC). The smallest change to the circuit that would remove the dependence, a drawn capacitor of a few femtofarads across each resistor, goes to a design review before it is built.

The second unity crossing
-------------------------

Where the earlier point failed, the loop gain crosses 0 dB downward near GBW, comes back over 0 dB near 7 MHz and falls through it again with little margin. The study tool adds a capacitor from an inner net to VSS with ``--node-cap``. At ff, -20 C, 0.84 V, res_wcs and cap_bcs (``python -m elect.sizing.study --res wcs --cap bcs --vdd 0.84 --corners ff_cold``) the margins were these, for the earlier point and the 950 kOhm point from 06:09 to 06:11 UTC on 25 December 2026 and for the point before this repair (R 900 kOhm, CC1 681 fF, CC2 1102 fF, NMOS of 2 um) from 06:49 to 06:50 UTC. The study counts downward crossings of 0 dB. Where there are two, the loop gain came back over 0 dB after the first, so it crossed 0 dB three times in all, and the figure is the least margin of the two.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Added capacitance
     - Earlier point, 850 kOhm (deg)
     - 950 kOhm, CC2 1264 fF (deg)
     - Point before the repair, 900 kOhm (deg)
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

G34 joins R1, R2 and the gates of M3 and M4, so its capacitance is their gate area and the ends of the resistor segments, and the second crossing follows it far more than any other inner net. Smaller gates of M3 and M4 lower it, which is why most of the window's families use NMOS fingers of 1.5 um, and a smaller R moves the second crossing's onset to a larger capacitance. The table set the budget for the first layout, whose G34 came out at 13 fF. The window now runs with the extracted wiring of every net in place of an allowance on G34, and the wiring between G34 and O2, which this table did not try, turns out to damp the second crossing (the window above).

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

``python -m elect.sizing.study`` takes the block netlist of the design point from ``elect.blocks.Ota3``, closes it as a follower, and runs its loop gain and a 10 mV step over a grid of R and CC2. R is the segmented resistor array and CC1 and CC2 are the unit arrays of the block, so CC2 in the grid is rounded to whole units of 43.0 fF. INP sits at VCM unless ``--inp`` gives other levels, ``--res`` and ``--cap`` pick the passive corner sections, ``--vdd`` sets another supply and ``--node-cap`` adds a capacitor on an inner net. Each row of the CSV names its level, and its first line names the passives. The operating point starts from the hand bias of the corner at 0.8 V.

The run of 25 December 2026 from 14:54 to 14:55 UTC covered R of 800, 900 and 1000 kOhm and CC2 of 645 to 989 fF at tt, tt_cold, ss_cold and ff_cold with rhigh at wcs and cap_cmim at bcs, at 0.8 V, on the schematic without wiring (60 runs, ``elect/sizing/study.csv``). At 800 kOhm every run kept at least 49.3 deg. At 900 kOhm ff_cold read 15.2 deg with CC2 of 645 fF, 27.2 deg at the design point's 817 fF and 38.5 deg with 989 fF, each with two downward crossings, and at 1000 kOhm it fell to 0.9 to 17.0 deg. So the design point holds its margin there only with the wiring of its layout, as the section on the window shows. The margin follows R far more than CC2, and the resistor loop does not part the runs that hold from those that miss (a listed miss in ``tests/test_study.py``).

The same tool ran the design point itself at all 15 corners with typical passives, with INP at VCM from 14:55 to 14:56 UTC (``elect/sizing/study_point.csv``) and at 0.55 V and 0.6 V from 14:56 to 14:57 UTC (``elect/sizing/study_range.csv``), on the schematic without wiring. Every corner had one unity crossing and no ringing after the step. The worst figures are these.

.. list-table::
   :header-rows: 1

   * - INP
     - GBW (MHz)
     - Phase margin (deg)
     - Ringing (mV)
     - Loop gain at 100 Hz (dB)
   * - 0.4 V (VCM)
     - 1.64 (ss_hot)
     - 57.1 (ss_hot)
     - 0 (every corner)
     - 64.1 (ss_hot)
   * - 0.55 V
     - 1.29 (ss_hot)
     - 73.1 (ss_hot)
     - 0 (every corner)
     - 60.8 (fs_hot)
   * - 0.6 V
     - 1.18 (ss_hot)
     - 78.4 (ss_hot)
     - 0 (every corner)
     - 58.8 (ff_hot)

The margin is least at VCM and grows as INP rises, because the pair's gmb and with it GBW fall. At tt the hand gain sits close to the follower at VCM, and ``tests/test_study.py`` holds it within 3 dB. GBW by (11) holds within 30 % again, 2.27 MHz against the follower's 1.83 MHz at tt, because CC1 is once more larger than CC2, and with INP at 0.6 V the follower lies between (11) and twice it. At the point before this one, with CC2 larger than CC1, both comparisons were listed misses.

Hand figures
============

``python -m elect.sizing.ota3 --check`` of 25 December 2026 at 15:12 UTC printed these figures of the committed point at VCM. R is the resistor at the corner's temperature with rhigh typical. Ad1 and A0 take R at res_bcs and RL takes R at res_wcs with CC2 at cap_bcs, as the rules table says. GBWt is GBW by (11) with INP at 0.6 V and MR's gate held, and the noise density is (12) at the corner's temperature. The offset is the spread of the first stage alone, from the kit's threshold and mobility mismatch constants, with M1-M2 reaching the input through gm1 / gmb and M3-M4 through gm3 / gmb.

.. code-block:: text

   corner    VGS3   gmb   gm1   gm3   gm5   gm7   ro1     R  Ad1   A0  GBW GBWt   z1 zeta   RL CMRR noise  Vos
                V  uA/V  uA/V  uA/V  uA/V  uA/V  kOhm  kOhm        dB  MHz  MHz  MHz             dB    nV   mV
   tt       0.336 12.88  51.0  40.3  20.1  80.7   662   900 2.15 63.7 2.27 1.02 37.30 0.58 1.02 25.2   117  7.6
   tt_cold  0.354 13.47  57.7  46.7  23.3  93.4   604  1001 2.26 65.0 2.38 1.05 43.21 0.58 1.46 27.4   109  8.3
   tt_hot   0.313 12.63  44.4  33.9  16.9  67.8   728   786 2.06 62.0 2.23 1.00 31.38 0.58 0.66 22.5   121  6.6
   ss       0.379 12.47  50.4  39.8  19.9  79.6   667   900 2.09 63.2 2.20 1.02 36.83 0.58 1.01 25.1   120  7.7
   ss_cold  0.397 13.12  57.0  46.1  23.0  92.1   606  1001 2.20 64.6 2.31 1.04 42.64 0.58 1.44 27.3   112  8.4
   ss_hot   0.356 12.13  43.8  33.5  16.7  67.0   741   786 1.99 61.6 2.14 0.99 30.99 0.58 0.65 22.4   125  6.7
   ff       0.295 13.35  51.7  40.8  20.4  81.9   633   900 2.18 63.7 2.35 1.03 37.81 0.58 1.04 25.3   114  7.4
   ff_cold  0.313 13.88  58.5  47.4  23.7  94.9   594  1001 2.30 65.4 2.45 1.05 43.85 0.58 1.49 27.5   107  8.2
   ff_hot   0.272 13.20  44.9  34.0  17.0  68.8   494   786 1.78 57.5 2.33 1.01 31.47 0.59 0.66 22.5   119  6.3
   sf       0.358 13.09  51.3  40.0  20.0  80.1   668   900 2.20 63.8 2.31 1.02 37.06 0.58 1.01 25.1   115  7.4
   sf_cold  0.375 13.65  58.0  46.4  23.2  92.8   606  1001 2.29 65.1 2.41 1.05 42.93 0.58 1.45 27.3   108  8.2
   sf_hot   0.334 12.89  44.6  33.7  16.8  67.4   737   786 2.11 62.2 2.27 1.00 31.18 0.58 0.65 22.4   118  6.4
   fs       0.316 12.69  50.8  40.6  20.3  81.3   655   900 2.11 63.5 2.24 1.02 37.57 0.58 1.03 25.2   119  7.7
   fs_cold  0.333 13.31  57.5  47.0  23.5  94.2   599  1001 2.22 65.0 2.35 1.05 43.53 0.58 1.47 27.4   111  8.4
   fs_hot   0.292 12.38  44.2  34.0  17.0  68.3   639   786 1.90 60.3 2.18 1.00 31.50 0.59 0.66 22.5   124  6.7
   GBWt is GBW by (11) with INP at 0.6 V and MR's gate held
   GBW by (11) with INP at 0.6 V: 0.99 MHz at ss_hot, 1.02 MHz at tt
   GBW by (11) with INP at 0.8 V: 0.39 MHz at ff_cold, 0.42 MHz at tt
   hand rules: GBW by (11) with INP at 0.6 V is 0.992 MHz at ss_hot, under 1 MHz; first-stage gain by (2-8) is 1.776 at ff_hot, under 2; resistor loop is 1.49 at ff_cold, above 1

The point fails three hand rules, and the last line of the printout names them: GBW by (11) with INP at 0.6 V is 0.992 MHz at ss_hot against 1 MHz, the first-stage gain 1.78 at ff_hot against 2, and the resistor loop 1.49 at ff_cold against 1. z1 now lies in the left half plane at every corner, because CC1 is larger than CC2, and A0 by (8a) keeps 57.5 dB at ff_hot. The window's runs hold the rows that these rules stand for (the gain, the margin and the GBW at the crossings above), and the crossing grid of ``doc/ota3_crossings.rst`` runs the benches of sign-off at every crossing.

Three figures point at rows that this point will miss. The CMRR of (2-10) is 22.4 to 27.5 dB against the stretch row of 40 dB, as DR12 expects. The offset spread is 6.3 to 8.4 mV against the stretch row of 5 mV, and longer input devices lose the gmb that the first-stage gain needs. The noise density of (12) is 107 to 125 nV/rtHz, and the plan review found (12) 1.7 times low against simulation, which would still leave it under the 400 nV/rtHz of its stretch row.

The input range is the weak side of this amplifier. With the gate of M1 held at MR's, GBW by (11) falls from 2.14 MHz at VCM to 0.99 MHz with INP at 0.6 V (ss_hot) and to 0.39 MHz at 0.8 V (ff_cold). The input-range rows stop at 0.15 V above VCM, and the study above still shows a stable follower at 0.6 V, with at least 78.4 deg of margin and 1.18 MHz of GBW.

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

CC1 and CC2 together are 1719 fF, which is 1146 um2 of cap_cmim at 1.5 fF/um2 by the search's hand figure (the block draws 40 units of 28.1 um2 each, 1124 um2), and they can sit over the devices. The two resistors are 278 um of 0.5 um rhigh each, 556 um2 by the same figure. Drawn with their rings, dummies and tracks, the seven group cells take 3067.23 um2 side by side in the sign-off run of 14:52 UTC on 25 December 2026: 1887.00 um2 for the capacitor array of seven columns of 5.3 um units, 537.89 um2 for the resistors and 642.34 um2 for the transistor groups. The block puts the array over the rest and measures 2010.0 um2 (``doc/ota3_layout.rst``), as the point before this one did.

Device tables
=============

``python -m elect.sizing.tables`` sweeps a single finger of sg13_lv_nmos and sg13_lv_pmos in ngspice at all 15 corners, at L of 0.5, 1 and 2 um (and 2.5 um for sg13_lv_nmos), finger widths of 2 and 4.5 um (and 1.5 um for sg13_lv_nmos), \|VDS\| of 0.15 to 0.75 V in steps of 0.15 V, and forward body bias of 0, 0.2 and 0.4 V on the PMOS. Each block is read onto a grid of drain current per finger, six points a decade from 10 nA to 14.7 uA, with VGS, gm, gmb and gds in each row. The tables are ``elect/sizing/tables/sg13_lv_nmos.csv`` and ``sg13_lv_pmos.csv``. The tests regenerate two slices of them and compare them row by row, and they check gm, gmb and gds at one point of each model against finite differences of a second simulation.

The equations are checked in ``tests/test_equations.py``, which also prints the thesis values through them. GBW by (11) reads 3.47 MHz against the 3.6 MHz quoted in the NEWCAS 2015 paper, and A0 by (8a) reads 63.5 dB against the 61 dB of the thesis. These comparisons are printed and not asserted.
