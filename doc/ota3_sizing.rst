============
OTA3 sizing
============

OTA3 runs its input pair, M1 and M2, in deep weak inversion at 3 uA each. With INP at VCM the pair's bodies sit 0.4 V below their sources, so each input junction is forward biased by 0.4 V and the bulk transconductance gmb is 14.5 to 16.7 uA/V over the corners. M3 and M4 are long NMOS devices of 2 um, because the NMOS output conductance, not R, limits the first-stage gain in this kit. The design point below is written by ``python -m elect.sizing.ota3`` into ``elect/sizing/ota3.toml``, which the OTA3 block reads. Every figure in this document is a hand figure from the design equations and the device tables unless it says that it was simulated.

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
     - 4.5 x 0.5
     - 2
     - 3.0 (IB)
   * - M1, M2
     - sg13_lv_pmos
     - 4.5 x 0.5
     - 2 each
     - 3.0 each
   * - M6
     - sg13_lv_pmos
     - 4.5 x 0.5
     - 1
     - 1.5
   * - M3, M4
     - sg13_lv_nmos
     - 2 x 2
     - 2 each
     - 3.0 each
   * - M5
     - sg13_lv_nmos
     - 2 x 2
     - 1
     - 1.5
   * - M7
     - sg13_lv_nmos
     - 2 x 2
     - 4
     - 6.0
   * - M9
     - sg13_lv_nmos
     - 2 x 2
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

R1 and R2 are 850 kOhm each at 27 C (262 um of 0.5 um rhigh), CC1 is 900 fF and CC2 is 750 fF. The block draws each resistor as 16 rhigh segments of 16.3 um and the capacitors from cap_cmim units of 32.4 fF, 28 for CC1 and 23 for CC2. Each mirror group is built from one unit finger, so every current is a whole-count ratio of IB. M5 takes half the current of M4 and matches M6, and M8 gives exactly the current that M7 sinks, so no systematic offset is designed in. The input devices are 9 um wide, the limit that keeps their bulk current in range (review finding DR13).

How the point is found
======================

The procedure in ``elect/sizing/ota3.py`` keeps the unit counts above fixed and searches the input length and the NMOS length over the table lengths (0.5, 1 and 2 um) and IB from 1 to 4 uA in steps of 0.5 uA. For each candidate it reads the small-signal values at all 15 corners from the tables, with every node at its quiescent voltage (O1, O2, G34 and N2 one VGS of M3 above VSS, OUT at VCM). It then takes, in this order:

1. CC1 from (11), rounded down to 10 fF, so that the lowest gmb over the corners gives at least 1.3 MHz with INP at VCM and at least 1 MHz with INP at 0.6 V. Whichever asks for the smaller CC1 sets it.
2. The least R, in steps of 50 kOhm, for which the first-stage gain of (2-8) with R // ro1 is at least 2 and the DC gain of (8a) at least 57.5 dB at every 85 C corner. R is taken 12.6 % lower there, as the kit's rhigh temperature coefficients give.
3. The least CC2, in steps of 10 fF, that meets the stability rules below.

Of the candidates that meet every rule, the one with the least capacitor and resistor area wins. The search prints every candidate with its area or the reason that it failed. One candidate passed in the run of 25 December 2026 at 02:11 UTC: IB of 3 uA with input devices of 0.5 um and NMOS devices of 2 um, at 1625 um2. At 1.5 to 2.5 uA with the same lengths, every CC2 that brings the resistor loop down to 1 also puts z1 of (8c) into the right half plane at ss_hot. At 3 uA there is a window, and CC2 can go from 750 fF to 890 fF before z1 crosses. Input devices of 1 um fail on z1 at every IB, and those of 2 um mostly cannot reach the first-stage gain. NMOS devices shorter than 2 um have too much output conductance for any R up to 4 MOhm, or push z1 into the right half plane.

The second GBW target covers the top of the input range. MR's body stays at VCM while the input bodies follow INP, so as INP rises the pair loses forward bias at a fixed gate voltage, and gmb falls with it. The input-range rows stop at 0.55 V, but the device tables hold forward body bias of 0, 0.2 and 0.4 V only, so the rule reads gmb with INP at 0.6 V, just past the top of the range. The gate of M1 is held at MR's and its drain one VGS of M3 above VSS. The target is the gbw row itself, 1 MHz, because the follower on the block netlist runs 1.22 to 1.38 times faster than (11) at 0.6 V (least at ff_cold, see the study below). At VCM the 1.3 MHz rule would allow a CC1 near 1.78 pF, so the top of the range sets CC1.

.. list-table:: Sizing rules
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
     - the gbw row, with the follower at least 1.22 times faster than (11) at 0.6 V
   * - DC gain by (8a) at 85 C
     - at least 57.5 dB
     - the gain row plus the 2.5 dB that low resistors cost at 85 C (DR9)
   * - first-stage gain by (2-8) with R // ro1 at 85 C
     - at least 2
     - DR3
   * - resistor loop gm5 R C_R / CC2
     - at most 1
     - the stability study below
   * - damping by (10)
     - at least 0.25
     - a floor only, see below
   * - z1 by (8c)
     - left half plane
     - TCAS-I paper, Section III.C
   * - width of M1 and M2
     - at most 9 um
     - DR13
   * - supply current
     - at most 20 uA
     - the plan's budget

C_R is the capacitance of one rhigh resistor to the substrate, 29 fF for 1 MOhm, from the area and edge terms of the kit's rhigh model. That model puts half of it at each end of the resistor, while the block's 16 segments spread it along R, as the layout does. The CMRR row is left out of the sizing (DR12), and offset and noise are printed but do not steer the search.

Stability
=========

The paper chooses CC2 from the damping of (10). In this port that equation does not predict the margin, because (9a) and (9b) hold neither R nor the path from O2 through M9, M10 and M8 to OUT, and a large R brings a loop of its own. The current from CC1 enters O1, the resistors turn it into a voltage at O2, and M5 with CC2 closes the loop back to OUT. We describe that loop by the ratio of its unity-gain frequency gm5 / CC2 to the resistor's own corner 1 / (R C_R), where R C_R grows with the square of R. This ratio is the resistor loop of the rules table, and the study below shows that it follows the margin where the damping does not.

``python -m elect.sizing.study`` takes the block netlist of the design point from ``elect.blocks.Ota3``, closes it as a follower, and runs its loop gain and a 10 mV step over a grid of R and CC2. R is the segmented resistor array and CC1 and CC2 are the unit arrays of the block, so CC2 in the grid is rounded to whole units of 32.4 fF. INP sits at VCM unless ``--inp`` gives other levels (for example ``--inp 0.55,0.6``), and each row of the CSV names its level. The operating point starts from the hand bias of the corner.

The run of 25 December 2026 at 02:12 UTC covered R of 850, 1000 and 1150 kOhm and CC2 of 380 to 1000 fF at tt, tt_cold, tt_hot and ff_cold, with IB of 3 uA and CC1 of 900 fF (72 runs, ``elect/sizing/study.csv``). Every run with a resistor loop of at most 1 kept at least 59.8 deg of phase margin and a single unity crossing. From 1.03 on, some runs came back through 0 dB above GBW and fell under 45 deg, the first at R of 1000 kOhm and CC2 of 1000 fF (37.7 deg at ff_cold). The ratio does not capture R completely. At 850 kOhm every run up to a resistor loop of 1.34 kept at least 59.8 deg, and ff_cold fell to 30.9 deg only at 1.48. The bound of 1 is therefore set by the larger resistors. When each resistor was modelled as one long rhigh, with its capacitance lumped at the ends, the same study had allowed a resistor loop of 2. In this grid the earlier CC2 of 380 fF, which met that bound at 850 kOhm, kept only 16.2 deg at ff_cold. The damping of (10) ran from 0.42 to 0.65 over the grid without following the margin (runs under 45 deg reached 0.64), so it is kept only as a floor.

The same tool ran the design point itself at all 15 corners at 02:12 UTC, with INP at VCM (``elect/sizing/study_point.csv``) and at 0.55 V and 0.6 V (``elect/sizing/study_range.csv``). Every corner had one unity crossing and no ringing after the step. The worst figures are these.

.. list-table::
   :header-rows: 1

   * - INP
     - GBW (MHz)
     - Phase margin (deg)
     - Ringing (mV)
     - Loop gain at 100 Hz (dB)
   * - 0.4 V (VCM)
     - 2.05 (ss_hot)
     - 59.3 (ss_hot)
     - 0 (every corner)
     - 62.9 (ss_hot)
   * - 0.55 V
     - 1.53 (ss_hot)
     - 79.5 (ss_hot)
     - 0 (every corner)
     - 59.5 (ff_hot)
   * - 0.6 V
     - 1.29 (fs_cold)
     - 86.1 (ss_hot)
     - 0 (every corner)
     - 57.1 (ff_hot)

The margin is least at VCM and grows as INP rises, because the pair's gmb and with it GBW fall. At tt the hand figures sit close to the follower at VCM, 63.6 against 64.7 dB of gain and 2.73 against 2.27 MHz of GBW, and ``tests/test_study.py`` holds them within 3 dB and 30 %.

The loop gain of the study is the gain through INN. The gain row is measured from INP, which reads lower above VCM. A run of the ac bench on the block netlist at ff_hot, at 02:13 UTC, gave 56.9 dB from INP at 0.55 V and 53.6 dB at 0.6 V, against 59.5 and 57.1 dB through INN.

Hand figures
============

``python -m elect.sizing.ota3 --check`` of 25 December 2026 at 02:27 UTC printed these figures at VCM, with GBW by (11) also at INP of 0.6 V. R is the resistor at the corner's temperature, Ad1 the first-stage gain, RL the resistor loop, and the noise density is (12) at the corner's temperature. The offset is the spread of the first stage alone, from the kit's threshold and mobility mismatch constants, with M1-M2 reaching the input through gm1 / gmb and M3-M4 through gm3 / gmb.

.. list-table::
   :header-rows: 1

   * - Corner
     - gmb (uA/V)
     - ro1 (kOhm)
     - R (kOhm)
     - Ad1
     - A0 (dB)
     - GBW (MHz)
     - GBW at 0.6 V (MHz)
     - z1 (MHz)
     - Damping
     - RL
     - CMRR (dB)
     - Noise (nV/rtHz)
     - Offset (mV)
   * - tt
     - 15.42
     - 499
     - 850
     - 2.42
     - 63.6
     - 2.73
     - 1.03
     - 25.43
     - 0.56
     - 0.68
     - 26.2
     - 107
     - 8.4
   * - tt_cold
     - 16.23
     - 457
     - 946
     - 2.50
     - 65.0
     - 2.87
     - 1.05
     - 29.50
     - 0.56
     - 0.98
     - 28.4
     - 100
     - 9.2
   * - tt_hot
     - 15.08
     - 475
     - 743
     - 2.18
     - 60.1
     - 2.67
     - 1.02
     - 21.30
     - 0.57
     - 0.44
     - 23.5
     - 112
     - 7.3
   * - ss
     - 14.98
     - 503
     - 850
     - 2.37
     - 63.2
     - 2.65
     - 1.03
     - 25.15
     - 0.56
     - 0.67
     - 26.1
     - 110
     - 8.6
   * - ss_cold
     - 15.84
     - 456
     - 946
     - 2.44
     - 64.5
     - 2.80
     - 1.04
     - 29.17
     - 0.56
     - 0.97
     - 28.3
     - 102
     - 9.3
   * - ss_hot
     - 14.52
     - 554
     - 743
     - 2.30
     - 61.6
     - 2.57
     - 1.01
     - 21.15
     - 0.57
     - 0.43
     - 23.4
     - 115
     - 7.5
   * - ff
     - 15.94
     - 466
     - 850
     - 2.40
     - 63.3
     - 2.82
     - 1.04
     - 25.71
     - 0.57
     - 0.69
     - 26.3
     - 105
     - 8.2
   * - ff_cold
     - 16.69
     - 450
     - 946
     - 2.55
     - 65.3
     - 2.95
     - 1.05
     - 29.88
     - 0.56
     - 0.99
     - 28.5
     - 98
     - 9.0
   * - ff_hot
     - 15.74
     - 389
     - 743
     - 2.01
     - 57.9
     - 2.78
     - 1.03
     - 21.43
     - 0.58
     - 0.44
     - 23.5
     - 109
     - 7.0
   * - sf
     - 15.64
     - 504
     - 850
     - 2.47
     - 63.8
     - 2.77
     - 1.03
     - 25.29
     - 0.56
     - 0.68
     - 26.1
     - 105
     - 8.3
   * - sf_cold
     - 16.41
     - 461
     - 946
     - 2.54
     - 65.1
     - 2.90
     - 1.04
     - 29.34
     - 0.56
     - 0.97
     - 28.3
     - 99
     - 9.1
   * - sf_hot
     - 15.37
     - 545
     - 743
     - 2.42
     - 62.0
     - 2.72
     - 1.02
     - 21.26
     - 0.57
     - 0.43
     - 23.5
     - 109
     - 7.2
   * - fs
     - 15.22
     - 482
     - 850
     - 2.34
     - 63.2
     - 2.69
     - 1.03
     - 25.57
     - 0.57
     - 0.68
     - 26.2
     - 109
     - 8.5
   * - fs_cold
     - 16.07
     - 453
     - 946
     - 2.46
     - 64.9
     - 2.84
     - 1.05
     - 29.70
     - 0.56
     - 0.98
     - 28.5
     - 101
     - 9.3
   * - fs_hot
     - 14.81
     - 426
     - 743
     - 2.00
     - 58.5
     - 2.62
     - 1.02
     - 21.37
     - 0.57
     - 0.44
     - 23.5
     - 115
     - 7.4

The hand figures leave margin where the rows bind. The lowest DC gain is 57.9 dB (ff_hot), the lowest GBW by (11) is 2.57 MHz at VCM and 1.01 MHz at 0.6 V (both ss_hot), and the first-stage gain is at least 2.00 (fs_hot). The resistor loop peaks at 0.99 (ff_cold). At VCM GBW by (11) reads higher than the follower in the study (2.73 against 2.27 MHz at tt), and at 0.6 V it reads lower (1.03 against 1.34 MHz). The plan review also found the follower faster than the INP path, because CC1 injects at O1 (DR6).

Three figures point at rows that this point will miss. The CMRR of (2-10) is 23 to 29 dB against the stretch row of 40 dB, as DR12 expects. The offset spread is 7.0 to 9.3 mV against the stretch row of 5 mV. M1 and M2 alone spread 5.8 mV at tt and M3 and M4 6.1 mV, so larger M3 and M4, as the plan suggested, cannot bring it under 5 mV, and longer input devices lose the gmb that the first-stage gain needs. The noise density of (12) is 98 to 115 nV/rtHz, and the plan review found (12) 1.7 times low against simulation, which would still leave it under the 400 nV/rtHz of its stretch row.

The input range is the weak side of this amplifier. With the gate of M1 held at MR's, GBW by (11) falls from 2.57 MHz at VCM to 1.01 MHz with INP at 0.6 V (ss_hot) and to 0.31 MHz at 0.8 V (sf_cold). The input-range rows stop at 0.55 V, because the gain from INP falls under the 55 dB of the gain row at ff_hot by 0.6 V (53.6 dB in the ac bench run above). At 0.6 V the study still shows a stable follower, with at least 86.1 deg of margin and 1.29 MHz of GBW, so the range is limited by the gain and not by the loop.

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

CC1 and CC2 together are 1650 fF, which is 1100 um2 of cap_cmim at 1.5 fF/um2. They can sit over the devices. The two resistors are 262 um of 0.5 um rhigh each, about 525 um2 at a pitch of 1 um. The device gates add 66 um2, so the layout should stay well under the plan's 5000 um2.

Device tables
=============

``python -m elect.sizing.tables`` sweeps a single finger of sg13_lv_nmos and sg13_lv_pmos in ngspice at all 15 corners, at L of 0.5, 1 and 2 um, finger widths of 2 and 4.5 um, \|VDS\| of 0.15 to 0.75 V in steps of 0.15 V, and forward body bias of 0, 0.2 and 0.4 V on the PMOS. Each block is read onto a grid of drain current per finger, six points a decade from 10 nA to 14.7 uA, with VGS, gm, gmb and gds in each row. The tables are ``elect/sizing/tables/sg13_lv_nmos.csv`` and ``sg13_lv_pmos.csv``. The tests regenerate two slices of them and compare them row by row, and they check gm, gmb and gds at one point of each model against finite differences of a second simulation.

The equations are checked in ``tests/test_equations.py``, which also prints the thesis values through them. GBW by (11) reads 3.47 MHz against the 3.6 MHz quoted in the NEWCAS 2015 paper, and A0 by (8a) reads 63.5 dB against the 61 dB of the thesis. These comparisons are printed and not asserted.
