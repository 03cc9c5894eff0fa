============
OTA3 benches
============

Three benches judge the binding rows of OTA3 on its netlist: ``op`` for the supply current and the follower's offset, ``ac`` for the open-loop gain, and ``loop`` for the gain-bandwidth, the phase margin and the ringing. Five more measure the stretch rows (``cmrr``, ``psrr``, ``noise``, ``icmr`` and ``offset``), and ``step`` gives the slew rate and settling time for the datasheet. Each is a plain ngspice deck in ``benches/`` that instantiates ``ota3`` by name, so that sign-off can run it on the schematic today and on the extracted layout later. Sign-off supplies the corner models, ``.temp``, ``vdd``, ``cload`` and ``icmr_span``, and the cells. The decks add the bias: VCM at VDD/2 and an ideal sink of ``ib`` (3 uA, the design point's IB) from the IB port, which is the diode node of MR. These two sources are bench elements. The block holds no ideal element.

Only port nets are probed. Under a layout fault sign-off can reach only the nets labelled in the top cell, and a figure that reads an inner node would then be void.

Every deck takes ``vinp``, the level of INP, which is VCM unless a row sets it. The input-range rows run each bench again at 0.4, 0.5 and 0.55 V.

The benches
===========

``op`` closes the amplifier as a unity-gain follower (INN on OUT, 10 pF on OUT) and runs ``.op``. It prints ``idd_ua``, the current drawn from VDD with IB included, and ``vos_sys_mv``, OUT less INP. With matched devices the second figure is the systematic offset that the mirror ratios leave. Our ``systematic_offset`` row holds it within 5 mV at tt.

``ac`` runs the amplifier in open loop. A 1 GH inductor from OUT to INN closes the loop at DC, so the operating point is the follower's, and 1 F from INN to a source grounds INN for AC from a few uHz up. A first sweep puts AC on INP and a second on INN, each from 1 Hz to 1 GHz at 200 points a decade. ``dc_gain_db`` is the INP gain at 1 Hz. ``gbw_inp_mhz`` and ``gbw_inn_mhz`` are the lowest downward unity crossings of the two paths. They differ because CC1 feeds back into O1, which only the INP path drives (review finding DR6), and the INN path is the one that the follower closes.

``loop`` measures the loop gain of the follower with Tian's probe, a voltage source in the feedback wire from OUT to INN and a current source into INN. Two AC runs, one with each source driving, give the return ratio

    T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)),

where v is the voltage at INN and i the current through the voltage source in each run. Unlike a break at INN with an ideal source, the probe keeps the loading of INN on OUT and every path from inside the amplifier to INN. The deck then steps INP by 10 mV at 1 us and prints ``ring_mv``, the peak-to-peak output from 19 to 20 us. A follower that still oscillates there fails the ringing row, whatever its Bode plot showed (DR1, DR2).

``python3 -m elect.post ac`` and ``python3 -m elect.post loop`` run after the two decks and read the gains that they write. The phase is unwrapped along the sweep, each unity crossing is interpolated in log f, and each margin is wrapped into -180 to 180 deg. ``gbw_mhz`` is the lowest downward crossing, ``pm_deg`` the least margin over every downward crossing, made negative when the phase passes 180 deg while the gain is still above 0 dB, ``gain_margin_db`` the least distance under 0 dB where the phase passes 180 deg, and ``crossings`` the count of every unity crossing. Where a figure has no crossing it is read at the end of the sweep, so that a run always prints a number. A missing, empty or garbled file stops the script with an error, and the run fails.

Checks of the figures
=====================

``tests/test_ota3.py`` runs the benches at tt and 27 C and compares them with hand figures from an ``.op`` of the design, through the equations of ``elect/sizing/equations.py``. On 25 December 2026 at 02:31 UTC it gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - By hand
     - Bench
     - Held within
   * - DC gain, TCAS-I paper (8a)
     - 63.85 dB
     - ac 63.62 dB
     - 3 dB
   * - GBW, gmb / CC1, TCAS-I paper (11)
     - 2.788 MHz
     - loop 2.266 MHz (INP path 2.405, INN path 2.266)
     - 30 %
   * - IDD, the mirror ratios
     - 18.00 uA
     - op 18.51 uA
     - 10 %
   * - loop gain, a second break (1 GH from OUT to INN, INN driven through 1 F)
     - 2.266 MHz, 67.1 deg
     - loop 2.266 MHz, 67.0 deg
     - 5 %, 5 deg

The stretch benches and the step bench are compared in ``tests/test_ota3.py`` and ``tests/test_ota3_hand.py``. At 03:18 UTC the same day they gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - By hand or second run
     - Bench
     - Held within
     - Result
   * - CMRR, thesis (2-10) with R // ro1
     - 17.62 dB (26.36 dB with R alone)
     - cmrr 17.96 dB
     - 3 dB
     - passes
   * - slew rate and settling, ngspice ``meas`` on the same run
     - 1.509 and 1.229 V/us, 771 and 641 ns
     - step, the same to four digits
     - 2 %
     - passes
   * - slew rate, the output stage's 6 uA over CL
     - 0.600 V/us
     - step 1.509 (rising) and 1.229 V/us (falling)
     - 30 %
     - listed miss
   * - input noise power, TCAS-I paper (12)
     - 105.9 nV/rtHz
     - first-stage bench at 3 MHz, 145.2 nV/rtHz
     - a factor of 1.5 in power
     - listed miss, power ratio 0.53
   * - pair noise, TCAS-I paper (13)
     - 74.4 nV/rtHz
     - noise 167.2 nV/rtHz at 1 MHz
     - printed only
     - power ratio 0.20
   * - INP current at 0.4 V, M1's source junction from the kit's JUNCAP2 saturation currents
     - 0.00133 nA
     - op 0.0307 nA
     - a factor of 2
     - listed miss, ratio 0.043

The first-stage noise bench cuts the second and third stages out of the netlist in code, moves the drain of M6 to VDD so that it carries no current, and reads the noise at O2 referred to INP. At 3 MHz the PSP flicker noise is 7 % of the power at O2 and the gain to O2 is flat within 0.01 dB.

The three listed misses stay in the tests as strict xfail cases with their figures. The slew rate is not set by the output stage (see the step response below). Equation (12) takes the channel noise of every device as 2/3 of 4kT gm, but the kit's sg13_lv_pmos model sets FNTO to 1.85 and gives M1 about 1.32 of 4kT gm, and PSP adds induced gate noise, 22 % of the power at O2. Its resistor term agrees with the simulation, about 1330 against 1430 nV2/Hz. The junction hand figure counts the ideal bottom and STI-edge currents of M1's source, 1.33 pA, which the model matches with 1.38 pA, but the model passes 29.3 of its 30.7 pA at the gate edge, through the recombination and trap-assisted terms of JUNCAP2, while the kit sets the gate-edge saturation current to 0. The sizing prints (12) but does not size by it, and both rows are judged on the simulation.

The same file checks the signs first. In open loop OUT rises with INP, and the return ratio through CC1 at 100 kHz has a positive real part, so CC1 closes a negative loop through O1. Each comparison is also run on figures off by a factor of 2 or of the wrong sign, which must fail. ``tests/test_stability.py`` builds the block with CC2 of 30 fF, the thesis value, and the loop bench must read a phase margin under 45 deg and more than 1 mV of ringing. At tt it reads -22.7 deg and 38.9 mV. ``tests/test_post.py`` checks the post script on gains with known crossings.

Figures at every corner
=======================

These are the schematic figures of the sign-off run of ``make test`` at 02:30 UTC on 25 December 2026. The layout does not exist yet, so each row is met only in its ``/schematic`` item and stays in ``signoff/pending``. Every corner gave one unity crossing and no ringing.

.. list-table:: At VCM
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - GBW (MHz)
     - PM (deg)
     - Ringing (mV)
     - IDD (uA)
   * - tt
     - 63.62
     - 2.266
     - 67.04
     - 0
     - 18.51
   * - tt_cold
     - 65.01
     - 2.404
     - 73.12
     - 0
     - 18.28
   * - tt_hot
     - 62.01
     - 2.122
     - 60.66
     - 0
     - 18.83
   * - ss
     - 63.22
     - 2.198
     - 65.09
     - 0
     - 17.94
   * - ss_cold
     - 64.62
     - 2.345
     - 70.72
     - 0
     - 17.66
   * - ss_hot
     - 61.58
     - 2.045
     - 59.24
     - 0
     - 18.29
   * - ff
     - 64.05
     - 2.342
     - 69.16
     - 0
     - 19.12
   * - ff_cold
     - 65.4
     - 2.47
     - 75.66
     - 0
     - 18.94
   * - ff_hot
     - 62.37
     - 2.21
     - 62.27
     - 0
     - 19.42
   * - sf
     - 63.76
     - 2.29
     - 66.7
     - 0
     - 18.57
   * - sf_cold
     - 65.09
     - 2.426
     - 72.85
     - 0
     - 18.34
   * - sf_hot
     - 62.23
     - 2.152
     - 60.21
     - 0
     - 18.9
   * - fs
     - 63.52
     - 2.244
     - 67.43
     - 0
     - 18.46
   * - fs_cold
     - 64.95
     - 2.386
     - 73.43
     - 0
     - 18.23
   * - fs_hot
     - 61.79
     - 2.095
     - 61.14
     - 0
     - 18.77

.. list-table:: INP at 0.55 V
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - GBW (MHz)
     - PM (deg)
     - Ringing (mV)
     - IDD (uA)
   * - tt
     - 59.8
     - 1.573
     - 89.05
     - 0
     - 15.25
   * - tt_cold
     - 61.69
     - 1.563
     - 94.61
     - 0
     - 14.84
   * - tt_hot
     - 57.36
     - 1.565
     - 81.4
     - 0
     - 15.69
   * - ss
     - 59.6
     - 1.556
     - 87.1
     - 0
     - 14.77
   * - ss_cold
     - 61.48
     - 1.557
     - 92.96
     - 0
     - 14.31
   * - ss_hot
     - 57.24
     - 1.532
     - 79.47
     - 0
     - 15.25
   * - ff
     - 60.02
     - 1.59
     - 91.06
     - 0
     - 15.75
   * - ff_cold
     - 61.9
     - 1.57
     - 96.25
     - 0
     - 15.39
   * - ff_hot
     - 56.87
     - 1.597
     - 83.41
     - 0
     - 16.16
   * - sf
     - 59.82
     - 1.585
     - 89.01
     - 0
     - 15.28
   * - sf_cold
     - 61.67
     - 1.571
     - 94.62
     - 0
     - 14.88
   * - sf_hot
     - 57.49
     - 1.585
     - 81.22
     - 0
     - 15.72
   * - fs
     - 59.81
     - 1.561
     - 89.14
     - 0
     - 15.23
   * - fs_cold
     - 61.72
     - 1.556
     - 94.65
     - 0
     - 14.81
   * - fs_hot
     - 57.16
     - 1.547
     - 81.61
     - 0
     - 15.67

The least figures over the rows are 61.58 dB of DC gain (ss_hot), 2.04 MHz of GBW (ss_hot), 59.2 deg of phase margin (ss_hot) and 19.42 uA at most (ff_hot) at VCM. Over the input range they are 56.87 dB (ff_hot) and 1.53 MHz (ss_hot) at 0.55 V. The systematic offset at tt is -0.041 mV.

The input range
===============

The specification's input range runs from 0.4 V up to VDD, but the rows over it stop at 0.55 V, the highest level at which OUT still follows INP with the gain that the specification asks for. MR's body stays at VCM while the bodies of M1 and M2 follow the inputs, so as INP rises the pair loses forward bias, current and gmb, and the open-loop gain falls. At 0.55 V the least DC gain is 56.87 dB (ff_hot). At 0.6 V it is 53.57 dB (ff_hot), under the 55 dB row, and it falls to 32.4 dB at 0.8 V.

The pair's current also falls against the fixed current of M6, so the second stage needs a differential input to balance and the follower's output sits below INP. The op bench of the same run printed these output errors:

.. list-table::
   :header-rows: 1

   * - INP (V)
     - OUT less INP, least and most (mV)
   * - 0.4
     - -0.07 (ss) to 0.002 (ff_hot)
   * - 0.5
     - -17.0 (ff_hot) to -12.2 (ff_cold)
   * - 0.55
     - -28.6 (ff_hot) to -20.0 (fs_cold)

Above the range, ``signoff sim`` of the three benches on the schematic at all 15 corners (25 December 2026, 02:28 UTC) gave:

.. list-table::
   :header-rows: 1

   * - INP (V)
     - Least DC gain (dB)
     - Least GBW (MHz)
     - Least PM (deg)
     - OUT less INP (mV)
   * - 0.6
     - 53.57 (ff_hot)
     - 1.286 (fs_cold)
     - 86.1 (ss_hot)
     - -43.4 to -29.4
   * - 0.7
     - 44.10 (ff_hot)
     - 0.873 (ff_cold)
     - 95.8 (ff_hot)
     - -85.9 to -55.9
   * - 0.8
     - 32.42 (ff_hot)
     - 0.629 (ff_cold)
     - 97.9 (ff_hot)
     - -146.4 to -96.7

The design point was resized for the top of the range. CC1 went from 1300 fF to 900 fF, which raised the follower's GBW at 0.55 V to 1.53 MHz, and IB from 2 uA to 3 uA, which the resistor loop and the right-half-plane zero of (8c) left as the only point that the sizing rules pass. The supply current rose from 12.5 uA to 18.5 uA at tt, and CC2 from 520 fF to 750 fF. ``doc/ota3_sizing.rst`` gives the rules and the study behind them.

The stretch benches
===================

``cmrr`` runs the amplifier in open loop with the same DC servo as ``ac``. In a first run INP carries 0.5 V of AC and the source behind the 1 F capacitor carries 0.5 V at 180 deg, so INN sees the opposite half and the gain is read against v(INP) less v(INN). The second run turns that source to 0 deg and reads the gain against the mean of the two inputs. ``cmrr_db`` is the first gain over the second at 1 Hz. Both gains are taken against the voltages that reach the input ports, so the loading of the servo does not enter the ratio.

``psrr`` runs the follower with 1 V of AC first on VDD and then on the VSS port, which the deck drives from a source of its own. ``psrr_plus_db`` and ``psrr_minus_db`` are the supply gains to OUT at 1 Hz, as rejections in dB. VCM and IB stay tied to ground.

``noise`` runs ``.noise`` on OUT in open loop with the DC servo, referred to the INP source, and ``vn_1mhz_nv`` is the input-referred density at 1 MHz. ngspice's ``meas`` does not read a noise plot, so the deck runs a one-point sweep and prints ``inoise_spectrum`` itself. At tt it gave the same 167.19 nV/rtHz as a sweep of 20 points a decade read at 1 MHz.

``icmr`` sweeps INP of the follower from VDD less ``icmr_span`` to VDD in 10 mV steps. ``ibulk_max_na`` is the largest magnitude of the current in the INP source. It is largest at the low end, where the p+ source of M1 at VDD forward-biases its n-well body at INP, and there it flows out of INP (DR11). The deck also prints ``follow_max_mv``, the largest error of OUT against INP over the sweep, and writes both curves to ``icmr.txt``.

``offset`` is the follower's ``.op`` with ``vos_mv``, OUT less INP. Sign-off runs it at tt with the kit's mismatch models, over its 40 fixed samples and seeds, and judges the spread.

These are the figures of the sign-off run of ``make signoff`` at 03:11 UTC on 25 December 2026, on the schematic. ``psrr_minus_db`` and ``follow_max_mv`` come from the logs of the same runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - CMRR (dB)
     - PSRR+ (dB)
     - PSRR- (dB)
     - Noise at 1 MHz (nV/rtHz)
     - INP current (nA)
     - Follower error (mV)
   * - tt
     - 17.96
     - 63.60
     - 88.9
     - 167.2
     - 0.031
     - 106.7
   * - tt_cold
     - 19.04
     - 64.56
     - 86.4
     - 155.1
     - 0.00020
     - 97.5
   * - tt_hot
     - 16.53
     - 62.53
     - 98.1
     - 175.7
     - 3.100
     - 129.2
   * - ss
     - 17.89
     - 62.28
     - 80.9
     - 173.9
     - 0.029
     - 105.8
   * - ss_cold
     - 18.94
     - 63.25
     - 79.9
     - 160.8
     - 0.00018
     - 97.1
   * - ss_hot
     - 16.47
     - 61.17
     - 83.6
     - 184.1
     - 2.903
     - 122.4
   * - ff
     - 18.04
     - 65.02
     - 104.4
     - 160.1
     - 0.033
     - 109.4
   * - ff_cold
     - 19.12
     - 65.93
     - 103.7
     - 149.2
     - 0.00021
     - 97.8
   * - ff_hot
     - 16.54
     - 63.99
     - 90.6
     - 166.8
     - 3.332
     - 146.3
   * - sf
     - 17.97
     - 64.22
     - 96.9
     - 164.4
     - 0.032
     - 107.7
   * - sf_cold
     - 19.04
     - 65.11
     - 91.0
     - 153.0
     - 0.00021
     - 98.3
   * - sf_hot
     - 16.55
     - 63.32
     - 99.1
     - 171.8
     - 3.213
     - 127.4
   * - fs
     - 17.96
     - 63.07
     - 85.0
     - 169.8
     - 0.030
     - 105.9
   * - fs_cold
     - 19.04
     - 64.11
     - 83.6
     - 157.1
     - 0.00019
     - 96.6
   * - fs_hot
     - 16.50
     - 61.85
     - 89.0
     - 179.3
     - 2.996
     - 133.1

.. list-table:: Stretch rows
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Result
   * - cmrr
     - at least 40 dB
     - 16.47 dB at ss_hot
     - missed at every corner
   * - psrr_plus
     - at least 50 dB
     - 61.17 dB at ss_hot
     - met
   * - input_noise
     - at most 400 nV/rtHz
     - 184.1 nV/rtHz at ss_hot
     - met
   * - bulk_current
     - at most 4 nA
     - 3.33 nA at ff_hot
     - met
   * - offset_sigma
     - at most 5 mV
     - 8.12 mV at tt, 40 samples from -16.1 to 20.2 mV
     - missed

The CMRR miss is the one that DR12 foresaw. The common mode reaches O2 through 1 / gm3 of the load, while the differential signal sees R // ro1, so the first stage alone bounds the rejection near gm3 (R // ro1) / 2. By (2-10) of the thesis with R // ro1 in place of R, the ``.op`` at tt gives 17.6 dB, against 17.96 dB from the bench. With R alone it would be 26.4 dB. The CMRR falls when hot because ro1 falls. The offset spread agrees with the hand figure of 7.0 to 9.3 mV from the kit's mismatch constants (``doc/ota3_sizing.rst``), where M1 and M2 alone give 5.8 mV at tt.

The bulk current rises by four decades from -20 C to 85 C, as a forward-biased junction's saturation current does, and at 85 C it takes 3.33 nA of the 4 nA row at ff. Above the range the follower's error grows to 97 to 146 mV at 0.8 V, where OUT stops at 0.65 V at ff_hot. That is the same loss of pair current that limits the input-range rows to 0.55 V.

Step response
=============

``step`` closes the amplifier as a unity-gain inverter with 100 kOhm from IN to INN and 100 kOhm from INN to OUT, INP at VCM and 10 pF on OUT. IN steps by 400 mV around VCM with 1 ns edges, up at 1 us and back down at 21 us, so OUT falls from 0.6 V to 0.2 V and then rises again. The deck writes both waveforms at 2 ns steps. The two resistors are bench elements.

``python3 -m elect.post step`` finds the two input edges and reads each output edge from the sample before the input edge to the last sample before the next one. The slew rate is the 10 to 90 % swing of the output's own step over the time between those levels, in V/us. The settling time runs from the input edge to the last sample outside 1 % of the output step around its final value. The script refuses a file with other than two input edges, two output edges in the same direction, or a second half much shorter than the first, which would mean a run cut short during an edge.

The figures of ``signoff sim signoff/ota3.toml step --schematic`` at 03:12 UTC on 25 December 2026 were:

.. list-table::
   :header-rows: 1

   * - Corner
     - SR+ (V/us)
     - SR- (V/us)
     - Settling, rising (ns)
     - Settling, falling (ns)
   * - tt
     - 1.509
     - 1.229
     - 771
     - 641
   * - tt_cold
     - 1.596
     - 1.299
     - 741
     - 595
   * - tt_hot
     - 1.414
     - 1.172
     - 793
     - 685
   * - ss
     - 1.415
     - 1.208
     - 845
     - 665
   * - ss_cold
     - 1.521
     - 1.281
     - 813
     - 617
   * - ss_hot
     - 1.320
     - 1.149
     - 873
     - 713
   * - ff
     - 1.583
     - 1.252
     - 697
     - 617
   * - ff_cold
     - 1.658
     - 1.318
     - 671
     - 573
   * - ff_hot
     - 1.485
     - 1.181
     - 545
     - 659
   * - sf
     - 1.535
     - 1.250
     - 781
     - 635
   * - sf_cold
     - 1.617
     - 1.317
     - 749
     - 589
   * - sf_hot
     - 1.455
     - 1.199
     - 807
     - 677
   * - fs
     - 1.482
     - 1.208
     - 761
     - 647
   * - fs_cold
     - 1.573
     - 1.282
     - 733
     - 601
   * - fs_hot
     - 1.367
     - 1.142
     - 769
     - 695

The rising edge is the faster one at every corner, 1.32 V/us at ss_hot against 1.14 V/us on the falling edge at fs_hot. The slowest settling is 873 ns on the rising edge at ss_hot. The rising edge overshoots its final value by 26 mV at tt and then settles without ringing.

The output stage is class AB, so it is not what limits the slew. A probe run at tt (03:15 UTC) put 0 V sources in series with the sink group M7, the output group M8 and CC2 in a copy of the netlist. M7 sank up to 20.0 uA on the falling edge and M8 sourced up to 46.1 uA on the rising one, against 4.1 and 6.1 uA at rest (the 2 uA between them flows in RF). The quiescent 6 uA over the load, 0.6 V/us, is therefore 2 to 2.5 times under the measured rates, and the comparison of the output stage's current over CL within 30 % is kept in ``tests/test_ota3.py`` as a listed miss. On the falling edge CC2 carried at most 1.38 uA from N2, close to the 1.5 uA of M6, so the second stage sets that edge.

Faults
======

Each fault is a patch in ``tests/faults/`` that sign-off applies to a copy of the project, rebuilt with ``make views`` so that ``cells/ota3.spice`` carries it. Until the layout exists each one targets the ``/schematic`` item of its row. In the same run:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Target
     - Result
   * - cc1_quarter
     - CC1 of the design point cut to 225 fF
     - phase_margin
     - caught, 28.0 deg at ss_cold
   * - m6_narrow_offset
     - M6 narrowed to a quarter of its one finger
     - systematic_offset
     - caught, 26.1 mV at tt
   * - m6_narrow_current
     - the same patch
     - supply_current
     - survives, the current falls to 11.1 to 12.1 uA
   * - m6_narrow_gain
     - the same patch
     - dc_gain
     - survives, the gain rises to 61.96 to 67.24 dB
   * - mr_body_vdd
     - MR's well on VDD
     - supply_current
     - caught, 55.6 to 67.7 uA over the corners

A narrow M6 can only lower the current and raise the gain, so the two entries that survive are listed in ``signoff/pending``, and the offset entry catches the same patch, as the plan expected. The design point builds M6 from one unit finger, so the patch narrows that finger rather than cutting a unit count.
