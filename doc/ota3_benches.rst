============
OTA3 benches
============

Three benches judge the binding rows of OTA3 on its netlist: ``op`` for the supply current and the follower's offset, ``ac`` for the open-loop gain, and ``loop`` for the gain-bandwidth, the phase margin and the ringing. Five more measure the stretch rows (``cmrr``, ``psrr``, ``noise``, ``icmr`` and ``offset``), and ``step`` gives the slew rate and settling time for the datasheet. Each is a plain ngspice deck in ``benches/`` that instantiates ``ota3`` by name, so that sign-off runs it on the netlist that it extracts from the block's layout, and ``signoff sim --schematic`` on the schematic. Sign-off supplies the corner models, ``.temp``, ``vdd``, ``cload`` and ``icmr_span``, and the cells. The decks add the bias: VCM at VDD/2 and an ideal sink of ``ib`` (3 uA, the design point's IB) from the IB port, which is the diode node of MR. These two sources are bench elements. The block holds no ideal element.

Only port nets are probed. Under a layout fault sign-off can reach only the nets labelled in the top cell, and a figure that reads an inner node would then be void.

Every deck takes ``inp_above``, the level of INP above VCM, which is 0 unless a row sets it. The input-range rows run each bench again with INP 0, 0.1 and 0.15 V above VCM, which is 0.4, 0.5 and 0.55 V at 0.8 V.

The benches
===========

``op`` closes the amplifier as a unity-gain follower (INN on OUT, 10 pF on OUT) and runs ``.op``. It prints ``idd_ua``, the current drawn from VDD with IB included, and ``vos_sys_mv``, OUT less INP. With matched devices the second figure is the systematic offset that the mirror ratios leave. Our ``systematic_offset`` row holds it within 5 mV at tt.

``ac`` runs the amplifier in open loop. A 1 GH inductor from OUT to INN closes the loop at DC, so the operating point is the follower's, and 1 F from INN to a source grounds INN for AC from a few uHz up. A first sweep puts AC on INP and a second on INN, each from 1 Hz to 1 GHz at 200 points a decade. ``dc_gain_db`` is the INP gain at 1 Hz. ``gbw_inp_mhz`` and ``gbw_inn_mhz`` are the lowest downward unity crossings of the two paths. They differ because CC1 feeds back into O1, which only the INP path drives (review finding DR6), and the INN path is the one that the follower closes.

``loop`` measures the loop gain of the follower with Tian's probe, a voltage source in the feedback wire from OUT to INN and a current source into INN. Two AC runs, one with each source driving, give the return ratio

    T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)),

where v is the voltage at INN and i the current through the voltage source in each run. Unlike a break at INN with an ideal source, the probe keeps the loading of INN on OUT and every path from inside the amplifier to INN. The deck then steps INP by 10 mV at 1 us and prints ``ring_mv``, the peak-to-peak output from 19 to 20 us. A follower that still oscillates there fails the ringing row, whatever its Bode plot showed (DR1, DR2).

``python3 -m elect.post ac`` and ``python3 -m elect.post loop`` run after the two decks and read the gains that they write. The phase is unwrapped along the sweep, each unity crossing is interpolated in log f, and each margin is wrapped into -180 to 180 deg. ``gbw_mhz`` is the lowest downward crossing, ``pm_deg`` the least margin over every downward crossing, made negative when the phase passes 180 deg while the gain is still above 0 dB, ``gain_margin_db`` the least distance under 0 dB where the phase passes 180 deg, and ``crossings`` the count of every unity crossing. Where a figure has no crossing it is read at the end of the sweep, so that a run always prints a number. A missing, empty or garbled file stops the script with an error, and the run fails.

Every row is judged at 10 pF only. With 8 pF or 12 pF the follower fails the 45 deg phase margin at the worst crossings, and with a few pF its loop gain crosses unity three times with almost no margin. The loop bench on the extracted block, with ``cload`` the only change and INP at VCM, read at the two crossings of least phase margin (``signoff sim signoff/ota3.toml loop --corner ff_cold_0v84_rhigh_clow,ss_hot_0v84_rlow_clow --at cload=... --samples 0``, 23:24 and 23:25 UTC on 25 December 2026):

.. list-table::
   :header-rows: 1

   * - Load
     - ``ff_cold_0v84_rhigh_clow``
     - ``ss_hot_0v84_rlow_clow``
   * - 2 pF
     - 2.45 deg, three crossings
     - 53.92 deg, three crossings
   * - 5 pF
     - 10.47 deg, three crossings
     - 71.98 deg
   * - 8 pF
     - 36.46 deg, three crossings
     - 56.51 deg
   * - 8.5 pF
     - 44.63 deg, three crossings
     - 54.43 deg
   * - 9 pF
     - 58.55 deg, three crossings
     - 52.47 deg
   * - 10 pF
     - 71.53 deg
     - 48.91 deg
   * - 11 pF
     - 66.99 deg
     - 45.76 deg
   * - 11.5 pF
     - 64.81 deg
     - 44.33 deg
   * - 12 pF
     - 62.70 deg
     - 42.97 deg

A figure without a count is of a loop gain that crosses 0 dB once. Of the loads run, only 9, 10 and 11 pF hold 45 deg at both corners. At the cold fast corner the loop gain peaks again at 5.89 MHz, above its crossover, 1.18 dB under 0 dB at 10 pF, and a smaller load lifts the peak over 0 dB where little phase is left (1.69 dB over it at 8 pF, read from the run's ``loop.txt``). At the hot slow corner a larger load takes margin from the one crossing. The same run with 2 pF and INP 0.15 V above VCM read 0.41 deg and 19.47 mV of ringing from 19 to 20 us.

Checks of the figures
=====================

``tests/test_ota3.py`` runs the benches at tt and 27 C and compares them with hand figures from an ``.op`` of the design, through the equations of ``elect/sizing/equations.py``. On 25 December 2026 at 15:27 UTC, at the design point of ``python -m elect.sizing.window``, it gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - By hand or second run
     - Bench
     - Held within
     - Result
   * - DC gain, TCAS-I paper (8a)
     - 65.08 dB
     - ac 64.83 dB
     - 3 dB
     - passes
   * - GBW, gmb / CC1, TCAS-I paper (11)
     - 2.295 MHz
     - loop 1.828 MHz (INP path 1.905, INN path 1.828)
     - 30 %
     - passes, ratio 1.26
   * - IDD, the mirror ratios
     - 18.00 uA
     - op 18.17 uA
     - 10 %
     - passes
   * - loop gain, a second break (1 GH from OUT to INN, INN driven through 1 F)
     - 1.828 MHz, 63.5 deg
     - loop 1.828 MHz, 63.4 deg
     - 5 %, 5 deg
     - passes
   * - the same at tt, -20 C, rhigh at res_wcs
     - 1.891 MHz, 47.35 deg, three crossings
     - loop 1.891 MHz, 48.18 deg, three crossings
     - 5 %, 5 deg
     - passes
   * - the same on the earlier point's netlist (``tests/cases/ota3_earlier_point.spice``)
     - 2.322 MHz, 37.10 deg, three crossings
     - loop 2.322 MHz, 37.43 deg, three crossings
     - 5 %, 5 deg
     - passes
   * - CMRR, thesis (2-10) with R // ro1
     - 17.77 dB (25.25 dB with R alone)
     - cmrr 18.09 dB
     - 3 dB
     - passes
   * - slew rate and settling, ngspice ``meas`` on the same run
     - 1.246 and 1.075 V/us, 948 and 765 ns
     - step 1.246 and 1.075 V/us, 949 and 765 ns
     - 2 %
     - passes
   * - slew rate, the output stage's 6 uA over CL
     - 0.600 V/us
     - step 1.246 (rising) and 1.075 V/us (falling)
     - 30 %
     - listed miss
   * - input noise power, TCAS-I paper (12)
     - 116.1 nV/rtHz
     - first-stage bench at 3 MHz, 158.7 nV/rtHz
     - a factor of 1.5 in power
     - listed miss, power ratio 0.535
   * - pair noise, TCAS-I paper (13)
     - 82.0 nV/rtHz
     - noise 181.8 nV/rtHz at 1 MHz
     - printed only
     - power ratio 0.204
   * - INP current at 0.4 V, M1's source junction from the kit's JUNCAP2 saturation currents
     - 0.00133 nA
     - op 0.0307 nA
     - a factor of 2
     - listed miss, ratio 0.043

(11) holds within 30 % again, because CC1 is once more larger than CC2. At the point before this repair, with CC2 larger than CC1, it read 3.047 against 1.879 MHz and was a listed miss. The schematic of the design point crosses 0 dB three times at tt, -20 C with rhigh at res_wcs, its loop gain peaking just over 0 dB near 7 MHz, so both netlists of the second-break comparison now hold three crossings (the one-crossing case is the comparison at tt). The ngspice ``meas`` of the settling time takes the last time that the output's distance from its final value crosses the 1 % band, as the post script does. The earlier form looked for a crossing of each side of the band and failed to measure at this point, whose falling edge settles from above without crossing the lower side.

The first-stage noise bench cuts the second and third stages out of the netlist in code, moves the drain of M6 to VDD so that it carries no current, and reads the noise at O2 referred to INP. At the earlier point, at 3 MHz, the PSP flicker noise was 7 % of the power at O2 and the gain to O2 was flat within 0.01 dB.

The listed misses stay in the tests as strict xfail cases with their figures. The slew rate is not set by the output stage (see the step response below). Equation (12) takes the channel noise of every device as 2/3 of 4kT gm, but the kit's sg13_lv_pmos model sets FNTO to 1.85, and PSP adds induced gate noise. At the earlier point M1 showed about 1.32 of 4kT gm, induced gate noise made 22 % of the power at O2, and the resistor term agreed with the simulation (about 1330 against 1430 nV2/Hz); those parts were not measured again at today's point. The junction hand figure counts the ideal bottom and STI-edge currents of M1's source, 1.33 pA, which the model matches with 1.38 pA, but the model passes 29.3 of its 30.7 pA at the gate edge, through the recombination and trap-assisted terms of JUNCAP2, while the kit sets the gate-edge saturation current to 0. The sizing prints (12) but does not size by it, and both rows are judged on the simulation.

The same file checks the signs first. In open loop OUT rises with INP, and the return ratio through CC1 at 100 kHz has a positive real part, so CC1 closes a negative loop through O1. Each comparison is also run on figures off by a factor of 2 or of the wrong sign, which must fail. ``tests/test_stability.py`` builds the block with CC2 of 30 fF, the thesis value, and the loop bench must read a phase margin under 45 deg and more than 1 mV of ringing. At tt it reads -15.2 deg and 35.4 mV at today's point (a run of the same bench at 15:29 UTC on 25 December 2026), -11.6 deg and 25.1 mV at the point before this repair, and -22.7 deg and 38.9 mV at the earlier point. ``tests/test_post.py`` checks the post script on gains with known crossings.

Figures at every corner
=======================

These are the figures of the sign-off run of ``signoff run signoff/ota3.toml`` from 16:19 to 16:28 UTC on 25 December 2026, on the netlist that sign-off extracted from the block's layout with Magic (``parasitics = "rc"``, wire resistance and capacitance), at the 15 corners of the specification and the eight crossings of the passive corners that ``signoff/ota3.toml`` adds (``doc/ota3_crossings.rst``). ``doc/ota3_values.csv`` is the run's ``spec/values.csv``, and ``python3 doc/tables.py`` writes the tables below from it. ``doc/ota3_values_schematic.csv`` holds the same benches on the schematic of the same block (``signoff sim --schematic``, 16:30 UTC), and ``doc/ota3_layout.rst`` sets the two side by side.

.. include:: ota3_corners.inc

.. include:: ota3_range.inc

The least figures over the rows are 60.69 dB of DC gain and 1.447 MHz of GBW (ss_hot_0v76_rlow_chigh), 48.91 deg of phase margin (ss_hot_0v84_rlow_clow) and 19.00 uA at most (ff_hot_0v84) at VCM. Over the input range they are 56.22 dB (fs_hot_0v76_rlow_clow) and 1.145 MHz (ss_hot_0v76_rhigh_chigh) with INP 0.15 V above VCM. No corner rings. The systematic offset at tt is -0.063 mV. Every binding row and every row of our own is met, with 3.91 deg of phase margin and 1.22 dB of DC gain over the input range to spare, and the two mismatch rows below hold every one of their samples. The figure of merit of the thesis, 100 GBW CL / IDD from the least GBW and the most current, is 76.17 (74.33 before the repair).

On the schematic of the same block the hot corners lose less: the layout took 2 to 3 deg of phase margin there, with the wiring of O2, whose pole sits near the unity crossing. At -20 C with rhigh at wcs the schematic reads far less than the layout, 23.3 deg at ff_cold_0v84_rhigh_clow against 71.5 deg after extraction, because 4.8 fF of wiring from G34 to O2 lies across R2 and damps the resistor loop (``doc/ota3_sizing.rst``). The rows are judged on the extracted netlist, and ``doc/ota3_layout.rst`` sets the two netlists side by side.

Mismatch at the worst crossings
===============================

A die at a corner also carries its local mismatch, so the design point keeps three sigma of each spread above its limit at the worst crossing after extraction (review finding DR24). Two rows of ``signoff/ota3.toml`` hold that in every sign-off run, each over the 40 fixed mismatch samples of the sign-off command, where every sample must hold. ``phase_margin_mismatch`` runs the loop bench at ``ss_hot_0v84_rlow_clow``, the crossing of least phase margin in the grid on the extracted netlist (``doc/ota3_crossings.rst``). ``dc_gain_mismatch`` runs the ac bench with INP 0.15 V above VCM at ``fs_hot_0v76_rlow_clow``, the crossing of least input-range gain.

Forty samples leave a sigma with 11 % of standard error, so the spreads were measured again with 200 samples, outside CI, on the extracted netlist of the design point:

.. code-block:: sh

   signoff sim signoff/ota3.toml loop --corner ss_hot_0v84_rlow_clow --samples 200 -j 1 --out DIR
   python3 study/mismatch.py DIR

``study/mismatch.py`` reads the run's ``spec/values.csv`` and prints, for each row and corner, the mean, the sample sigma with its 95 % interval from the chi-square law, the range, and the distance from the mean to the limit in sigma. The runs of 25 December 2026 gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Mean
     - Sigma (95 % interval)
     - Least
     - Mean less 3 sigma
     - Run (UTC)
   * - phase margin
     - ``ss_hot_0v84_rlow_clow``
     - 48.99 deg
     - 0.997 (0.908 to 1.11) deg
     - 46.53 deg
     - 46.00 deg
     - 15:53 to 16:24
   * - phase margin
     - ``ss_hot_0v84_clow``
     - 50.60 deg
     - 1.14 (1.04 to 1.27) deg
     - 47.84 deg
     - 47.18 deg
     - 15:08 to 16:11
   * - phase margin
     - ``fs_hot_0v76_rlow_clow``
     - 50.46 deg
     - 0.987 (0.899 to 1.09) deg
     - 48.02 deg
     - 47.50 deg
     - 15:08 to 16:11
   * - phase margin
     - ``tt``
     - 60.86 deg
     - 1.44 (1.31 to 1.60) deg
     - 57.55 deg
     - 56.54 deg
     - 15:08 to 15:51
   * - DC gain, INP 0.15 V above VCM
     - ``fs_hot_0v76_rlow_clow``
     - 56.24 dB
     - 0.243 (0.221 to 0.269) dB
     - 55.53 dB
     - 55.51 dB
     - 15:08 to 15:30
   * - DC gain, INP 0.15 V above VCM
     - ``ss_hot_0v76_rlow_chigh``
     - 56.26 dB
     - 0.231 (0.210 to 0.256) dB
     - 55.60 dB
     - 55.57 dB
     - 15:08 to 15:30
   * - DC gain, INP 0.15 V above VCM
     - ``tt``
     - 61.15 dB
     - 0.185 (0.168 to 0.205) dB
     - 60.65 dB
     - 60.60 dB
     - 15:08 to 15:51

Every mean keeps more than three sigma over its limit, 4.0 sigma for the phase margin and 5.1 sigma for the gain at the worst crossings, and no sample of the 1400 fell under a limit. With sigma at the top of its interval the phase margin keeps 45.66 deg at ``ss_hot_0v84_rlow_clow``. The margin spreads by about 1 deg at the hot crossings and by 1.44 deg at tt, where the loop crosses 0 dB at a higher frequency. The gain spreads with a low tail. On the block before this repair one of the 40 fixed samples read 0.96 dB under its mean, and the 200 samples here reach 0.71 dB under theirs at ``fs_hot_0v76_rlow_clow``.

The point before this repair did not hold. On its extracted netlist 200 samples at ``ss_hot_0v84_clow`` read a mean of 46.00 deg with a sigma of 1.08 deg, so mean less three sigma was 42.76 deg, and 200 samples of the input-range gain at ``fs_hot_0v76_rlow_clow`` read 55.35 dB with 0.243 dB, 54.62 dB at three sigma (runs from 14:10 to 14:23 UTC). ``doc/ota3_sizing.rst`` gives how the point was sized again.

The input range
===============

The specification's input range runs from 0.4 V up to VDD, but the rows over it stop 0.15 V above VCM, 0.55 V on 0.8 V, where OUT still follows INP with the gain that the specification asks for at every corner and crossing. MR's body stays at VCM while the bodies of M1 and M2 follow the inputs, so as INP rises the pair loses forward bias, current and gmb, and the open-loop gain falls. With INP 0.15 V above VCM the least DC gain is 55.31 dB, at fs, 85 C, 0.76 V with rhigh low.

The pair's current also falls against the fixed current of M6, so the second stage needs a differential input to balance and the follower's output sits below INP. The op bench of the sign-off run of 07:21 UTC printed these output errors over the 21 corners, and the run of 08:51 UTC, with the input group's dummies in the netlist, gave the same figures:

.. list-table::
   :header-rows: 1

   * - INP above VCM (V)
     - OUT less INP, least and most (mV)
   * - 0
     - -0.10 (ss_hot_0v76_rlow_chigh) to 0.02 (ff_hot_0v84)
   * - 0.1
     - -18.7 (ss_hot_0v76_rlow_chigh) to -10.8 (ff_cold_0v84_rhigh_clow)
   * - 0.15
     - -30.5 (ss_hot_0v76_rlow_chigh) to -17.4 (ff_cold_0v84_rhigh_clow)

Above the range, ``signoff sim signoff/ota3.toml op ac loop --schematic`` at the 15 corners of the specification with ``--at inp_above=0.2,0.3,0.4`` (07:27 UTC on 25 December 2026) gave, on 0.8 V:

.. list-table::
   :header-rows: 1

   * - INP (V)
     - Least DC gain (dB)
     - Least GBW (MHz)
     - Least PM (deg)
     - OUT less INP (mV)
   * - 0.6
     - 54.92 (ff_hot)
     - 1.176 (ss_hot)
     - 69.0 (ss_hot)
     - -39.7 to -27.3
   * - 0.7
     - 45.32 (ff_hot)
     - 0.966 (fs_hot)
     - 77.1 (ss_hot)
     - -74.7 to -49.3
   * - 0.8
     - 31.62 (ff_hot)
     - 0.732 (ff_cold)
     - 82.7 (ss_hot)
     - -125.6 to -81.7

At 0.6 V the gain falls under 55 dB at ff_hot on 0.8 V with typical passives, and at 0.76 V with rhigh low the top of the rows, 0.15 V above VCM, keeps only 0.31 dB, so the rows stop there. The design point was sized for that crossing by the window of ``python -m elect.sizing.window`` (``doc/ota3_sizing.rst``).

The stretch benches
===================

``cmrr`` runs the amplifier in open loop with the same DC servo as ``ac``. In a first run INP carries 0.5 V of AC and the source behind the 1 F capacitor carries 0.5 V at 180 deg, so INN sees the opposite half and the gain is read against v(INP) less v(INN). The second run turns that source to 0 deg and reads the gain against the mean of the two inputs. ``cmrr_db`` is the first gain over the second at 1 Hz. Both gains are taken against the voltages that reach the input ports, so the loading of the servo does not enter the ratio.

``psrr`` runs the follower with 1 V of AC first on VDD and then on the VSS port, which the deck drives from a source of its own. ``psrr_plus_db`` and ``psrr_minus_db`` are the supply gains to OUT at 1 Hz, as rejections in dB. VCM and IB stay tied to ground.

``noise`` runs ``.noise`` on OUT in open loop with the DC servo, referred to the INP source, and ``vn_1mhz_nv`` is the input-referred density at 1 MHz. ngspice's ``meas`` does not read a noise plot, so the deck runs a one-point sweep and prints ``inoise_spectrum`` itself. At the earlier point, at tt, it gave the same 167.19 nV/rtHz as a sweep of 20 points a decade read at 1 MHz.

``icmr`` sweeps INP of the follower from VDD less ``icmr_span`` to VDD in 10 mV steps. ``ibulk_max_na`` is the largest magnitude of the current in the INP source. It is largest at the low end, where the p+ source of M1 at VDD forward-biases its n-well body at INP, and there it flows out of INP (DR11). The deck also prints ``follow_max_mv``, the largest error of OUT against INP over the sweep, and writes both curves to ``icmr.txt``.

``offset`` is the follower's ``.op`` with ``vos_mv``, OUT less INP. Sign-off runs it at tt with the kit's mismatch models, over its 40 fixed samples and seeds, and judges the spread.

These are the figures of the sign-off run of ``signoff run signoff/ota3.toml`` from 16:19 to 16:28 UTC on 25 December 2026, on the extracted netlist, from ``doc/ota3_values.csv``:

.. include:: ota3_stretch.inc

The offset bench gave a spread of 7.61 mV over its 40 samples at tt, against the stretch row's 5 mV (6.99 mV on the schematic of the same block at 16:30 UTC). Before this repair it gave 7.50 mV at 10:34 UTC, 9.20 mV at 10:00 UTC on the extracted netlist with the MIM units of 4.595 um, and 8.04 mV on the schematic (08:51 and 10:49 UTC). The fixed samples change with the devices in the netlist, so the spread moves whenever a device is added or moved: 8.80 mV at 07:21 UTC, before the input group gained its dummy fingers and the capacitor array lost its dummy units, 9.35 mV at 08:37 UTC with MR and M6 at the two ends of the input group, and 8.87 mV for that netlist with its two dummy fingers taken out again in a copy of the project (``signoff sim signoff/ota3.toml offset --corner tt --schematic``, 08:43 UTC). A spread taken from 40 samples carries a standard error of about 1 / sqrt(78), 11 %, which covers these moves. Of the stretch rows the run met psrr_plus (least 60.03 dB), input_noise (most 215.8 nV/rtHz) and bulk_current (most 3.31 nA at ff_hot), and missed cmrr (15.12 to 20.04 dB) and offset_sigma. Both misses are listed in ``signoff/pending``, and ``doc/ota3_stretch.rst`` records the attempts at each and the body-tracking variant.

The CMRR miss is the one that DR12 foresaw. The common mode reaches O2 through 1 / gm3 of the load, while the differential signal sees R // ro1, so the first stage alone bounds the rejection near gm3 (R // ro1) / 2. By (2-10) of the thesis with R // ro1 in place of R, the ``.op`` at tt gives 17.77 dB, against 18.09 dB from the bench. With R alone it would be 25.25 dB. The CMRR falls when hot because ro1 falls, and it is least with rhigh low. The offset spread agrees with the hand figure of 6.3 to 8.4 mV from the kit's mismatch constants (``doc/ota3_sizing.rst``).

The bulk current rises by four decades from -20 C to 85 C, as a forward-biased junction's saturation current does, and at 85 C it takes 3.33 nA of the 4 nA row at ff. Above the range the follower's error grows to 82 to 126 mV at 0.8 V (the input range above). That is the same loss of pair current that limits the input-range rows to 0.15 V above VCM.

Step response
=============

``step`` closes the amplifier as a unity-gain inverter with 100 kOhm from IN to INN and 100 kOhm from INN to OUT, INP at VCM and 10 pF on OUT. IN steps by 400 mV around VCM with 1 ns edges, up at 1 us and back down at 21 us, so OUT falls from 0.6 V to 0.2 V and then rises again. The deck writes both waveforms at 2 ns steps. The two resistors are bench elements.

``python3 -m elect.post step`` finds the two input edges and reads each output edge from the sample before the input edge to the last sample before the next one. The slew rate is the 10 to 90 % swing of the output's own step over the time between those levels, in V/us. The settling time runs from the input edge to the last sample outside 1 % of the output step around its final value. The script refuses a file with other than two input edges, two output edges in the same direction, or a second half much shorter than the first, which would mean a run cut short during an edge.

The figures of ``signoff sim signoff/ota3.toml step --schematic -j 8`` from 07:25 to 07:27 UTC on 25 December 2026, at the 21 corners, were:

.. csv-table::
   :header: Corner, SR+ (V/us), SR- (V/us), "Settling, rising (ns)", "Settling, falling (ns)"

   tt, 1.481, 1.055, 931, 631
   tt_cold, 1.645, 1.121, 901, 601
   tt_hot, 1.347, 0.969, 927, 691
   ss, 1.366, 1.037, 1025, 637
   ss_cold, 1.481, 1.101, 991, 609
   ss_hot, 1.275, 0.957, 1047, 699
   ff, 1.610, 1.071, 837, 623
   ff_cold, 1.733, 1.140, 811, 591
   ff_hot, 1.411, 0.964, 675, 671
   sf, 1.514, 1.063, 949, 641
   sf_cold, 1.668, 1.125, 913, 607
   sf_hot, 1.390, 0.985, 969, 703
   fs, 1.443, 1.047, 911, 617
   fs_cold, 1.614, 1.116, 887, 593
   fs_hot, 1.299, 0.949, 735, 537
   ss_hot_0v84_clow, 1.394, 1.075, 1003, 675
   fs_hot_0v76_rlow_clow, 1.297, 0.993, 751, 527
   ss_hot_0v76_rlow_chigh, 1.134, 0.810, 907, 687
   tt_cold_0v76_rhigh_clow, 1.597, 1.232, 895, 587
   ff_cold_0v84_rhigh_clow, 1.853, 1.282, 759, 573
   ff_hot_0v84, 1.468, 0.979, 657, 681

The rising edge is the faster one at every corner. The least slew rate is 0.810 V/us on the falling edge at ss_hot_0v76_rlow_chigh, and the slowest settling 1047 ns at ss_hot. At the earlier point the two edges read 1.509 and 1.229 V/us at tt, against 1.481 and 1.055 V/us now.

The output stage is class AB, so it is not what limits the slew. At the earlier point a probe run at tt (03:15 UTC) put 0 V sources in series with the sink group M7, the output group M8 and CC2 in a copy of the netlist. M7 sank up to 20.0 uA on the falling edge and M8 sourced up to 46.1 uA on the rising one, against 4.1 and 6.1 uA at rest. On the falling edge CC2 carried at most 1.38 uA from N2, close to the 1.5 uA of M6, so the second stage set that edge. That probe was not run again at today's point. The quiescent 6 uA over the load, 0.6 V/us, is 1.8 to 2.5 times under today's rates at tt, and the comparison of the output stage's current over CL within 30 % is kept in ``tests/test_ota3.py`` as a listed miss.

Faults
======

Each fault is a patch in ``tests/faults/`` that sign-off applies to a copy of the project. The patches that change the circuit change the netlist and the layout alike and are rebuilt with ``make views``, so sign-off judges their rows on the extracted netlist of the damaged block. The layout faults change the drawing alone and are rebuilt with ``make``, so LVS compares the damaged layout with the committed netlists. In the sign-off run of ``signoff run signoff/ota3.toml`` from 16:19 to 16:28 UTC on 25 December 2026, at the 23 corners:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Target
     - Result
   * - cc1_quarter
     - the block generator builds CC1 from a quarter of the point's units, 5 in place of 21
     - phase_margin
     - caught, 18.54 to 29.99 deg over the 23 corners, least at tt_cold_0v76_rhigh_clow
   * - m6_narrow_offset
     - M6 narrowed to a quarter of its width, 1.125 um, in the netlist and the layout
     - systematic_offset
     - caught, 29.92 mV at tt
   * - m6_narrow_current
     - the same patch
     - supply_current
     - survives, the current falls to 11.07 to 11.90 uA (17.53 to 19.00 uA without it)
   * - m6_narrow_gain
     - the same patch
     - dc_gain
     - survives, the gain rises to 61.64 to 69.53 dB (60.69 to 67.76 dB without it)
   * - mr_body_vdd
     - MR's well on VDD, in the netlist and the layout
     - supply_current
     - caught, 42.63 to 57.70 uA over the corners
   * - r_short_lvs
     - Metal1 over every resistor segment from end pad to end pad, in the layout alone
     - lvs of ota3
     - caught, no rhigh left in the layout and O1, O2 and G34 one net
   * - r_short_gain
     - the same patch
     - dc_gain
     - caught, 40.29 to 42.16 dB over the 23 corners, as sign-off extracts and simulates the layout that failed LVS
   * - m6_narrow_layout
     - M6 drawn at half its finger width, 2.25 um, in the layout alone
     - lvs of ota3
     - caught, XINPUT/XM6 W=4.5 in the schematic and 2.25 in the layout
   * - mr_body_vdd_layout
     - MR's well drawn on VDD and left out of the VCM join, in the layout alone
     - lvs of ota3
     - caught, a PMOS body moved from VCM to VDD
   * - input_ring_gap
     - every n+ ring drawn without its right side
     - ``python3 -m elect check build/gds/ota3.gds``
     - caught, INP and INN wells with no n+ ring closed around them

Sign-off prints no figures of a fault that survives, so those of m6_narrow_current and m6_narrow_gain come from ``signoff sim signoff/ota3.toml op ac`` on a copy of the project with ``m6_narrow.patch`` applied and built by ``make views`` (16:30 to 16:32 UTC). A narrow M6 can only lower the current and raise the gain, so the two entries that survive are listed in ``signoff/pending``, and the offset entry catches the same patch, as the plan expected. The design point builds M6 from one unit finger, so the patch narrows that finger rather than cutting a unit count. ``cc1_quarter.patch`` patches the block generator and ``m6_narrow.patch`` the input group's generator for the device named M6, so neither carries a value of the design point (review finding DR21).
