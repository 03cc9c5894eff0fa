============
OTA3 sizing
============

OTA3 runs its input pair, M1 and M2, in deep weak inversion at 2 uA each. The pair's bodies sit at VCM, 0.4 V below their sources, so each input junction is forward biased by 0.4 V and the bulk transconductance gmb is close to 11 uA/V at every corner. M3 and M4 are long NMOS devices of 2 um, because the NMOS output conductance, not R, limits the first-stage gain in this kit. The design point below is written by ``python -m elect.sizing.ota3`` into ``elect/sizing/ota3.toml``, which the OTA3 netlist will read. Every figure in this document is a hand figure from the design equations and the device tables unless it says that it was simulated.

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
     - 2.0 (IB)
   * - M1, M2
     - sg13_lv_pmos
     - 4.5 x 0.5
     - 2 each
     - 2.0 each
   * - M6
     - sg13_lv_pmos
     - 4.5 x 0.5
     - 1
     - 1.0
   * - M3, M4
     - sg13_lv_nmos
     - 2 x 2
     - 2 each
     - 2.0 each
   * - M5
     - sg13_lv_nmos
     - 2 x 2
     - 1
     - 1.0
   * - M7
     - sg13_lv_nmos
     - 2 x 2
     - 4
     - 4.0
   * - M9
     - sg13_lv_nmos
     - 2 x 2
     - 1
     - 1.0
   * - M10
     - sg13_lv_pmos
     - 2 x 1
     - 1
     - 1.0
   * - M8
     - sg13_lv_pmos
     - 2 x 1
     - 4
     - 4.0

R1 and R2 are 1150 kOhm each at 27 C (355 um of 0.5 um rhigh), CC1 is 1300 fF and CC2 is 520 fF. Each mirror group is built from one unit finger, so every current is a whole-count ratio of IB. M5 takes half the current of M4 and matches M6, and M8 gives exactly the current that M7 sinks, so no systematic offset is designed in. The input devices are 9 um wide, the limit that keeps their bulk current in range (review finding DR13).

How the point is found
======================

The procedure in ``elect/sizing/ota3.py`` keeps the unit counts above fixed and searches the input length and the NMOS length over the table lengths (0.5, 1 and 2 um) and IB from 1 to 4 uA in steps of 0.5 uA. For each candidate it reads the small-signal values at all 15 corners from the tables, with every node at its quiescent voltage (O1, O2, G34 and N2 one VGS of M3 above VSS, OUT at VCM). It then takes, in this order:

1. CC1 from (11) so that the lowest gmb over the corners gives 1.3 MHz, rounded down to 10 fF.
2. The least R, in steps of 50 kOhm, for which the first-stage gain of (2-8) with R // ro1 is at least 2 and the DC gain of (8a) at least 57.5 dB at every 85 C corner. R is taken 12.6 % lower there, as the kit's rhigh temperature coefficients give.
3. The least CC2, in steps of 10 fF, that meets the stability rules below.

Of the candidates that meet every rule, the one with the least capacitor and resistor area wins. The search prints every candidate with its area or the reason that it failed. Input devices of 2 um lose gmb per uA and mostly cannot reach the first-stage gain, and those of 1 um need more R and twice the CC2. NMOS devices shorter than 2 um have too much output conductance for any R up to 4 MOhm, or push z1 into the right half plane.

.. list-table:: Sizing rules
   :header-rows: 1
   :widths: 40 18 42

   * - Rule
     - Limit
     - Source
   * - GBW by (11), lowest over the corners
     - at least 1.3 MHz
     - 30 % over the gbw row
   * - DC gain by (8a) at 85 C
     - at least 57.5 dB
     - the gain row plus the 2.5 dB that low resistors cost at 85 C (DR9)
   * - first-stage gain by (2-8) with R // ro1 at 85 C
     - at least 2
     - DR3
   * - resistor loop gm5 R C_R / CC2
     - at most 2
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

C_R is the capacitance of one rhigh resistor to the substrate, 29 fF for 1 MOhm, from the area and edge terms of the kit's rhigh model. The CMRR row is left out of the sizing (DR12), and offset and noise are printed but do not steer the search.

Stability
=========

The paper chooses CC2 from the damping of (10). In this port that equation does not predict the margin, because (9a) and (9b) hold neither R nor the path from O2 through M9, M10 and M8 to OUT, and a large R brings a loop of its own. The current from CC1 enters O1, the resistors turn it into a voltage at O2, and M5 with CC2 closes the loop back to OUT. We describe that loop by the ratio of its unity-gain frequency gm5 / CC2 to the resistor's own corner 1 / (R C_R), where R C_R grows with the square of R. This ratio is the resistor loop of the rules table, and the study below shows that it follows the margin where the damping does not.

``python -m elect.sizing.study`` builds a schematic of the design point from kit devices, closes it as a follower, and runs its loop gain and a 10 mV step over a grid of R and CC2. The run of 24 December 2026 at 23:13 UTC covered R of 1150, 1500 and 2000 kOhm and CC2 of 200 to 800 fF at tt and at the cold and hot corners (90 runs, ``elect/sizing/study.csv``). Every run with a resistor loop of at most 2 kept at least 79 deg of phase margin, every run up to 3 kept at least 46 deg, and from 3.4 on some runs fell under 45 deg. The damping of (10) ran from 0.24 to 0.42 over the same runs without following the margin, so it is kept only as a floor.

The same tool ran the design point itself at all 15 corners at 23:13 UTC (``elect/sizing/study_point.csv``). It gave one unity crossing at every corner, a phase margin of at least 88 deg (ss_hot), a GBW of at least 1.57 MHz (fs_cold), no ringing after the step, and a loop gain of at least 63.1 dB at 100 Hz (ss_hot). These are schematic runs of a study netlist with ideal IB and straight resistors, not the signed-off benches. At tt the hand figures sit close to that follower, 64.1 against 65.2 dB of gain and 1.39 against 1.64 MHz of GBW, and ``tests/test_study.py`` holds them within 3 dB and 30 %.

Hand figures
============

``python -m elect.sizing.ota3`` of 24 December 2026 at 23:13 UTC printed these figures at VCM. R is the resistor at the corner's temperature, Ad1 the first-stage gain, RL the resistor loop, and the noise density is (12) at the corner's temperature. The offset is the spread of the first stage alone, from the kit's threshold and mobility mismatch constants, with M1-M2 reaching the input through gm1 / gmb and M3-M4 through gm3 / gmb.

.. list-table::
   :header-rows: 1

   * - Corner
     - gmb (uA/V)
     - ro1 (kOhm)
     - R (kOhm)
     - Ad1
     - A0 (dB)
     - GBW (MHz)
     - z1 (MHz)
     - Damping
     - RL
     - CMRR (dB)
     - Noise (nV/rtHz)
     - Offset (mV)
   * - tt
     - 11.37
     - 672
     - 1150
     - 2.41
     - 64.1
     - 1.39
     - 3.70
     - 0.34
     - 1.36
     - 26.4
     - 125
     - 8.5
   * - tt_cold
     - 12.05
     - 631
     - 1280
     - 2.55
     - 65.9
     - 1.48
     - 4.30
     - 0.34
     - 1.95
     - 28.6
     - 116
     - 9.3
   * - tt_hot
     - 11.07
     - 627
     - 1005
     - 2.14
     - 60.2
     - 1.36
     - 3.10
     - 0.35
     - 0.87
     - 23.7
     - 131
     - 7.4
   * - ss
     - 11.08
     - 687
     - 1150
     - 2.38
     - 63.9
     - 1.36
     - 3.66
     - 0.34
     - 1.34
     - 26.3
     - 128
     - 8.7
   * - ss_cold
     - 11.80
     - 635
     - 1280
     - 2.50
     - 65.5
     - 1.44
     - 4.26
     - 0.34
     - 1.93
     - 28.5
     - 118
     - 9.4
   * - ss_hot
     - 10.69
     - 724
     - 1005
     - 2.25
     - 61.6
     - 1.31
     - 3.08
     - 0.35
     - 0.86
     - 23.6
     - 134
     - 7.6
   * - ff
     - 11.73
     - 646
     - 1150
     - 2.43
     - 64.1
     - 1.44
     - 3.74
     - 0.34
     - 1.37
     - 26.5
     - 122
     - 8.3
   * - ff_cold
     - 12.35
     - 622
     - 1280
     - 2.59
     - 66.2
     - 1.51
     - 4.35
     - 0.34
     - 1.97
     - 28.7
     - 114
     - 9.1
   * - ff_hot
     - 11.54
     - 562
     - 1005
     - 2.08
     - 59.3
     - 1.41
     - 3.12
     - 0.35
     - 0.87
     - 23.7
     - 127
     - 7.1
   * - sf
     - 11.52
     - 688
     - 1150
     - 2.48
     - 64.4
     - 1.41
     - 3.68
     - 0.34
     - 1.35
     - 26.3
     - 123
     - 8.4
   * - sf_cold
     - 12.17
     - 636
     - 1280
     - 2.58
     - 66.0
     - 1.49
     - 4.28
     - 0.34
     - 1.94
     - 28.6
     - 115
     - 9.2
   * - sf_hot
     - 11.28
     - 675
     - 1005
     - 2.28
     - 61.2
     - 1.38
     - 3.09
     - 0.35
     - 0.86
     - 23.6
     - 128
     - 7.2
   * - fs
     - 11.24
     - 655
     - 1150
     - 2.35
     - 63.8
     - 1.38
     - 3.72
     - 0.34
     - 1.36
     - 26.4
     - 127
     - 8.6
   * - fs_cold
     - 11.95
     - 624
     - 1280
     - 2.51
     - 65.8
     - 1.46
     - 4.32
     - 0.34
     - 1.96
     - 28.7
     - 118
     - 9.4
   * - fs_hot
     - 10.89
     - 590
     - 1005
     - 2.02
     - 59.3
     - 1.33
     - 3.11
     - 0.35
     - 0.87
     - 23.7
     - 134
     - 7.5

The hand figures leave margin where the rows bind. The lowest DC gain is 59.3 dB (ff_hot and fs_hot), the lowest GBW by (11) is 1.31 MHz (ss_hot), and the first-stage gain is at least 2.02 (fs_hot). GBW by (11) reads lower than the follower's loop gain in the study (1.39 against 1.64 MHz at tt). The plan review also found the follower faster than the INP path, because CC1 injects at O1 (DR6).

Three figures point at rows that this point will miss. The CMRR of (2-10) is 24 to 29 dB against the stretch row of 40 dB, as DR12 expects. The offset spread is 7.1 to 9.4 mV against the stretch row of 5 mV. M1 and M2 alone spread 5.8 mV at tt and M3 and M4 6.2 mV, so larger M3 and M4, as the plan suggested, cannot bring it under 5 mV, and longer input devices lose the gmb that the first-stage gain needs. The noise density of (12) is 114 to 134 nV/rtHz, and the plan review found (12) 1.7 times low against simulation, which would still leave it under the 400 nV/rtHz of its stretch row.

The input range is the weak side of this point. MR and M6 keep their bodies at VCM while the input bodies follow INP, so as INP rises the pair loses its forward bias at a fixed gate voltage. By (11), with the gate of M1 held at MR's, GBW falls to 0.46 MHz with INP at 0.6 V (ss_hot) and to 0.13 MHz at 0.8 V. The rows over the input range are judged by the op and loop benches of the next part, which must either raise the pair's current at the top of the range or bound the range that OUT follows.

Supply current
==============

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Branch from VDD
     - Current (uA)
   * - MR (IB)
     - 2.0
   * - M1 and M2
     - 4.0
   * - M6
     - 1.0
   * - M10
     - 1.0
   * - M8
     - 4.0
   * - Total
     - 12.0

These are the mirror ratios at VCM. The study's follower runs are not an op bench, and the supply current is first measured by the op bench of the next part.

Area
====

CC1 and CC2 together are 1820 fF, which is 1213 um2 of cap_cmim at 1.5 fF/um2. They can sit over the devices. The two resistors are 355 um of 0.5 um rhigh each, about 710 um2 at a pitch of 1 um. The device gates add 66 um2, so the layout should stay well under the plan's 5000 um2.

Device tables
=============

``python -m elect.sizing.tables`` sweeps a single finger of sg13_lv_nmos and sg13_lv_pmos in ngspice at all 15 corners, at L of 0.5, 1 and 2 um, finger widths of 2 and 4.5 um, |VDS| of 0.15 to 0.75 V in steps of 0.15 V, and forward body bias of 0, 0.2 and 0.4 V on the PMOS. Each block is read onto a grid of drain current per finger, six points a decade from 10 nA to 14.7 uA, with VGS, gm, gmb and gds in each row. The tables are ``elect/sizing/tables/sg13_lv_nmos.csv`` and ``sg13_lv_pmos.csv``. The tests regenerate two slices of them and compare them row by row, and they check gm, gmb and gds at one point of each model against finite differences of a second simulation.

The equations are checked in ``tests/test_equations.py``, which also prints the thesis values through them. GBW by (11) reads 3.47 MHz against the 3.6 MHz quoted in the NEWCAS 2015 paper, and A0 by (8a) reads 63.5 dB against the 61 dB of the thesis. These comparisons are printed and not asserted.
