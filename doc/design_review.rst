==================
OTA3 design review
==================

OTA3 is a bulk-driven three-stage class-AB OTA on SG13G2, running from 0.8 V into a 10 pF load. The input pair M1 and M2 is driven through its n-wells and has no tail device. The resistors R1 and R2 join the first-stage drains to the gate node G34 of M3 and M4, so the gain of the first stage is set by R against the output resistance of the pair. CC1 closes the outer loop from OUT through the M3-M4 current buffer, and CC2 is a Miller capacitor around the output device M7. Most findings of the plan review concern how R, CC2 and the loop gain interact, and how the layout and the planted faults can be judged.

Findings of the plan review
===========================

Each finding is listed with its failing case, its severity, the fix taken into the plan and the test or run that covers it. Where that test needs a part that is not built yet, the last column gives the key in ``signoff/pending`` that it waits under.

.. list-table::
   :header-rows: 1
   :widths: 6 7 27 24 18 18

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Today
   * - DR1
     - high
     - With the thesis sizes (L = 1 um, CC2 = 30 fF) the loop gain comes back above 0 dB after its first crossing and crosses again with the phase beyond -180 deg. The follower rings, and a margin read from the unwrapped phase at the highest crossing passes it.
     - Every margin is wrapped into -180 to 180 deg and the smallest over all downward crossings is reported, from at least 200 points a decade. The ringing row bounds the follower output after a 10 mV step.
     - A pytest case at CC2 = 30 fF that must read under the margin limit and fail the ringing row, and the ringing row at every corner.
     - ``tests/test_stability.py`` builds the block with CC2 = 30 fF, and the loop bench reads -15.2 deg and 35.4 mV of ringing at tt at today's point (-11.6 deg and 25.1 mV at the point before the mismatch repair, -22.7 deg and 38.9 mV at the earlier one). The loop bench wraps every margin and takes the least over all downward crossings at 200 points a decade (``elect/post.py``, ``tests/test_post.py``). The ringing row runs at every corner on the extracted netlist of the block layout and reads 0 mV everywhere (``doc/ota3_benches.rst``).
   * - DR2
     - high
     - R near 1 MOhm with CC2 = 100 fF oscillates at 15.8 MHz at -20 C, in the follower and in open loop, while the AC probe shows one crossing with a comfortable margin.
     - CC2 is sized together with R, within a capacitor budget of about 2.5 pF, and the ringing row of DR1 catches what the AC probe misses.
     - The ringing row, and a sizing test that rejects the 100 fF point.
     - The hand sizing rejects R = 1 MOhm with CC2 = 100 fF by its resistor-loop rule (``tests/test_sizing.py``), and the simulated window that now sizes the point rejects it by its margin floor (``tests/test_window.py``, ``doc/ota3_sizing.rst``). The rule was first set on a study netlist with each resistor as one rhigh, whose model lumps its capacitance at the ends. On the block netlist, with 16 segments, the loop rang far more (13.6 deg at ff_cold for the earlier point), so the study now runs the block netlist and the rule holds the resistor loop to 1. The ringing row runs at every corner on the extracted netlist and reads 0 mV everywhere.
   * - DR3
     - high
     - The thesis R of 250 kOhm lies below the output resistance of the pair in SG13G2 (ro1 near 580 kOhm), so the first stage gains about 1 and the DC gain misses its limit at 10 of the 15 corners, worst at ss_hot.
     - R is sized against ro1 at 85 C, and a first-stage gain below 2 is rejected. R near 1 MOhm reached 58.1 dB at the worst corner.
     - The sizing test of the design point, and dc_gain at every corner.
     - The sizing holds the first-stage gain at 2 or more with R at 85 C, and the DC gain of (8a) at 57.5 dB or more at every 85 C corner (``elect/sizing/ota3.py``, ``doc/ota3_sizing.rst``). The design point is now sized by the simulated window, whose gain floor of 56.2 dB is held at every process at 85 C on 0.76 V with low passives and INP 0.15 V above VCM. The dc_gain row is met on the extracted netlist at all 23 corners, least 60.69 dB at ss_hot_0v76_rlow_chigh (the sign-off run from 16:19 to 16:28 UTC on 25 December 2026), and at all 405 crossings of the grid on the extracted netlist.
   * - DR4
     - high
     - With MR and M6 in one VCM well, a layout patch can only tie both bodies to VDD. M6 then keeps its ratio to MR, the supply current hardly moves and mr_body_vdd survives. An op bench that probes inner nets is void under a layout fault.
     - MR gets a VCM n-well of its own, and the signed-off benches print figures of the ports only.
     - The mr_body_vdd fault, which should raise the supply current to 62 to 74 uA.
     - MR and M6 are separate devices of the input group ``ota3_input``, each in a VCM well of its own, and the benches probe port nets only. mr_body_vdd ties MR's well to VDD in the netlist and the layout alike and is caught by the supply-current row on the extracted netlist, 42.99 to 57.82 uA over the 21 corners (``doc/ota3_benches.rst``). The layout half, mr_body_vdd_layout, draws MR's well on VDD and leaves the netlist as it is, and LVS of the block catches it.
   * - DR5
     - medium
     - Tables against current density miss the model's dependence on finger width. A 30 um single PMOS finger carries about a fifth of the expected current, and mixed finger widths in the pseudo-mirrors leave about 9 mV of follower offset.
     - Each mirror group is built from one unit finger with whole-count ratios, fingers stay within the model's 10 um, and the systematic offset is held by our own test.
     - The parameter tests of the primitives, and the systematic-offset test at tt.
     - The parameter checks run today in ``tests/test_primitives.py``, with a case just past each limit and the limit itself. The sizing builds each mirror group from one unit finger in whole counts, from tables taken per finger width. The ``systematic_offset`` row holds the follower's offset within 5 mV at tt, -0.040 mV on the schematic, and catches m6_narrow_offset at 29.9 mV.
   * - DR6
     - medium
     - CC1 injects at O1, so the paths from INP and INN differ, and the INN path and the follower are about 2.2 times faster than the INP path. A behavioural model fitted to the INP response predicts the follower far too slow.
     - GBW is taken from the loop bench, the ac bench prints both paths, and the Verilog-A model has two paths that are checked against both and against the loop.
     - The Verilog-A comparison test.
     - The loop bench gives GBW, and the ac bench prints both paths (1.905 MHz through INP and 1.828 MHz through INN at tt, ``doc/ota3_benches.rst``). The Verilog-A model waits under ``roadmap:view:verilog_a``.
   * - DR7
     - medium
     - A lone GuardRing cell holds no device and fails sign-off LVS. An NMOS cell without its own tie fails LU.b when checked alone. Passive arrays can break Magic's resistance extraction.
     - Only cells with devices are signed off alone, every NMOS primitive draws its own substrate tie, and a passive array uses ``parasitics = "c"`` only where Magic's resistance extraction fails on it.
     - DRC and LVS of every cell listed in ``signoff/ota3.toml``.
     - Runs today on the eighteen listed cells, ten of them edge cells at the low end of each primitive's range. GuardRing is signed off only inside the cells that draw their rings through it. The tie of an NMOS Mirror or Pair is checked by the kit's LU.b rule, by ``tests/test_geometry.py`` and by the substrate_ties check of ``python -m elect check``. Magic's resistance extraction ran on both passive arrays of OTA3. ``edge_capacitor_small``, a single MIM unit whose ports are its two plates, has no wire for a resistor, so it alone is extracted with ``parasitics = "c"``.
   * - DR8
     - medium
     - A ring spacing that the ring's own parameter check refuses stops the build, and a stopped build is no catch. A quarter of M6 is not a whole unit count, and one entry cannot target the supply current or the gain.
     - Each fault patches the drawing or netlist code after the parameter check with values the primitive can represent, builds with ``make``, and has one named entry for each target.
     - The fault list of ``signoff/ota3.toml``.
     - guard_ring_spacing runs today and patches the drawing code of ``GuardRing.place`` in ``elect/primitives/guard_ring.py``, after the ring's parameter check, so every ring is drawn 0.4 um inside its spacing. gate_strip_area patches ``rows.gate_strip`` so that the Metal1 strip over a single short gate is never widened, and the kit DRC catches it with M1.d on the edge cells. ``tests/test_faults.py`` checks that every patch still applies to the sources. cc1_quarter and mr_body_vdd patch the block generator, and m6_narrow_current, m6_narrow_gain and m6_narrow_offset the input group's generator, after the parameter checks, in the netlist and the layout alike, and build with ``make views``. cc1_quarter, m6_narrow_offset and mr_body_vdd are caught, and the two others survive as the plan expected and are listed in ``signoff/pending``. r_short_lvs, m6_narrow_layout and mr_body_vdd_layout patch the drawing alone, build with ``make`` and are caught by LVS of the block, and input_ring_gap opens every n+ ring and is caught by ``python3 -m elect check build/gds/ota3.gds``. r_short_gain, the same patch as r_short_lvs, is caught by the DC gain on the extracted netlist of the damaged layout, 38.92 to 40.87 dB.
   * - DR9
     - medium
     - rhigh is 25 % low at res_bcs, which costs about 2.2 dB at 85 C, so ff at 85 C and 0.76 V with low passives misses the gain limit. Crossing runs of op and loop alone would not show it.
     - The crossing runs include the ac bench, and the sizing keeps 57.5 dB at the worst hot corner.
     - The report of the crossing study.
     - The crossing grid on the schematic (``doc/ota3_crossings.rst``) runs op, ac and loop at all 405 crossings. At the earlier point ff at 85 C on 0.76 V with low passives read 53.54 dB with INP at 0.55 V. The window now sizes R so that the gain from INP 0.15 V above VCM holds 56.2 dB at every process at 85 C on 0.76 V with low passives, and the least gain over the input range in the grid on the extracted netlist is 56.22 dB (fs, 85 C, 0.76 V, rhigh bcs). That crossing is a sign-off corner, and ``dc_gain_mismatch`` runs 40 mismatch samples there.
   * - DR10
     - medium
     - The hand noise figures of the TCAS-I paper (0.7-V Three-Stage Class-AB CMOS Operational Transconductance Amplifier, Section III.D) read low. Eq. (12) is 1.7 times under the simulated density at 1 MHz and eq. (13) 2.5 times under, so a tolerance of 1.5 on density fails a correct design while a factor of 2 in power passes.
     - Power densities are compared within 1.5 against a first-stage noise bench, the whole-amplifier ratio is only printed, and the sizing uses simulated noise.
     - The noise cross-check in pytest.
     - The sizing prints (12) at every corner and does not size by it. ``tests/test_ota3_hand.py`` compares the power density of (12) with a first-stage noise bench at 3 MHz and reads 0.542, so the case is a listed miss. The kit's PMOS model sets FNTO to 1.85, and PSP adds induced gate noise. (13) reads 0.214 of the whole amplifier's power at 1 MHz, printed only. The input_noise stretch row is met on the schematic, 203.8 nV/rtHz at ss_hot_0v76_rlow_chigh.
   * - DR11
     - medium
     - Read as the largest current into INP, the bulk-current figure is a tiny positive value at INP = VDD, while more than the limit flows out of INP at the low end of the input range at 85 C. The row would print as met.
     - The figure is the largest magnitude of the INP current.
     - A pytest point against a hand calculation of the junction current.
     - The icmr bench reports the largest magnitude of the INP current over 0.4 V to VDD, 3.33 nA at ff_hot, which meets the stretch row on the schematic. The hand figure of the junction from the kit's saturation currents reads 0.043 of the simulated current at 27 C, because the model passes nearly all of it at the gate edge through its recombination terms, so that pytest case is a listed miss (``tests/test_ota3_hand.py``).
   * - DR12
     - low
     - gm3 ro1 / 2 bounds the first-stage CMRR near 21 dB at L = 1 um however large R is, so a sizer that holds the CMRR row never converges.
     - CMRR is left out of the sizing and listed as a stretch miss from the start.
     - The cmrr bench and its stretch row.
     - The sizing leaves CMRR out. The cmrr bench reads 15.32 to 20.02 dB over the 21 corners, least at ss_hot_0v76_rlow_chigh, and ``stretch:ota3:cmrr`` is listed with it. (2-10) with R // ro1 gives 17.82 dB at tt against 18.15 dB from the bench, within the 3 dB of ``tests/test_ota3.py``. With R alone it gives 25.91 dB, so ro1, not R, bounds the first stage.
   * - DR13
     - low
     - At full forward bias the input junctions pass 0.35 nA per micron at 85 C, so a 12 um input device exceeds the bulk-current limit at the hot corners.
     - The input devices stay at or under 9 um wide and take their matching area from L. M3 and M4 get about 29 um2 of gate for the offset row.
     - The bulk_current and offset_sigma rows.
     - The sizing refuses input devices wider than 9 um. M3 and M4 have 6 um2 of gate each, not 29, because M1 and M2 alone already spread the offset past 5 mV (``doc/ota3_sizing.rst``), and a larger gate on G34 costs phase margin (``doc/ota3_sizing.rst``). The offset bench reads a spread of 8.80 mV over 40 mismatch samples at tt, listed under ``stretch:ota3:offset_sigma``, and the bulk current 3.33 nA at most, which meets its stretch row.
   * - DR14
     - low
     - Our wide-metal check left out M1.f, so two Metal1 lines 10.5 um wide over 15 um at 0.4 um spacing pass it while the kit flags them.
     - M1.f is added, with cases just past 10 um of width and run and just under 0.6 um of spacing.
     - The tests of the wide-metal check.
     - The wide_metal check of ``python -m elect check`` holds M1.f and Mn.f, with cases at and just past 10 um of width and run and just under 0.6 um of space (``tests/cases/m3f_*.toml``), and it fails the two Metal1 lines of the finding at 0.4 um (``tests/cases/m1f_review.toml``). A run of the kit's deck on 24 December 2026, as sign-off runs it, did not flag those two lines, nor any space between two wide lines on Metal1 or Metal5, while it flagged a wide line beside a narrow one. That stands in ``signoff/pending`` as the tool row ``kit:drc:wide_metal``.

Third round: the layout step
============================

One reader took the requirements, the plan and the drafts of the repairs, device-groups and block-layout issues before they were filed, and looked for faults where the parts meet. Both findings were reproduced before the drafts were changed.

.. list-table::
   :header-rows: 1
   :widths: 6 7 27 24 18 18

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Today
   * - DR15
     - high
     - Two VCM wells 1.0 um apart, each with its own tie and a VCM label and no metal between them, pass ``python -m elect check`` ("every NWell is on one net") but fail NW.b1 in the kit's deck, which finds nets by connectivity and ignores labels. MR's and M6's wells in the input group cell are this case, because sign-off checks the group alone before the block joins VCM.
     - The group cell joins the two VCM well ties with metal, or keeps the wells NW.b1 apart. The own checks treat unjoined islands with one label as separate nets, as the deck does.
     - The two-well case in tests/cases, which must fail; DRC of the input group cell.
     - ``ota3_input`` (``BulkGroup``) places the VCM wells of MR and M6 side by side, 1.8 um apart, and joins their ties with a Metal2 track over the p+ ring's lower side. In a copy of the project without that track, the kit's DRC still passed, because the wells are 1.8 um apart, and LVS failed with the cell's VCM port open (08:51 UTC on 25 December 2026). It passed the kit's DRC and LVS, the LEF check and extraction in the sign-off run of 08:51 UTC on 25 December 2026, and all four own checks. ``nwell_separation`` and ``guard_rings`` now key a net by its extracted identity, so ``tests/cases/nwell_vcm_not_joined.toml`` (the case of the finding) fails at 1.000 um, ``nwell_vcm_apart_1795.toml`` fails at 1.795 um, ``rings_vcm_not_joined.toml`` fails with the two VCM wells sharing one hole, and the same wells joined by Metal1 pass (``nwell_vcm_joined.toml``, ``rings_vcm_joined.toml``). The kit's deck, run flat on the two nwell cases on 25 December 2026, gave NW.b1 on the unjoined pair, with NBL.c and NBL.d from the buried layer that it derives from NWell as on the older unlabelled pair, and nothing on the joined one.
   * - DR16
     - medium
     - The block-layout draft adds three faults (m6_narrow_layout, mr_body_vdd_layout, input_ring_gap) and says a survivor stays listed, but the locked pending list had no rows for them, so a survivor would turn SIGNOFF OPEN into FAIL with no legal way to list it.
     - Rows for the three faults added to the locked pending list before the issue was filed.
     - signoff lock
     - The locked list holds ``ota3:faults:m6_narrow_layout``, ``ota3:faults:mr_body_vdd_layout`` and ``ota3:faults:input_ring_gap``, and ``signoff lock`` passed in the sign-off run of 08:51 UTC. The three faults run with the block layout and are caught, so the project's own list does not carry their rows.

The reader also noted, without a run, that CC1's bottom plate is about 1300 um2 of Metal5 and that Metal4 routing under it couples into whichever node the plate carries. ``ota3_compensation`` puts OUT on the Metal5 bottom plate of both capacitors and O1 and N2 on the TopMetal1 top plates, so the plate's parasitic lands on the load. The block layout now puts the MIM array over the devices, and the kit's deck passed it. A layout that fails LVS is still extracted and simulated by sign-off, and r_short_gain reads 38.92 to 40.87 dB of DC gain on it (``doc/ota3_layout.rst``).

Fourth round: the design point against the crossing grid
========================================================

DR17 and DR18 came from runs of a second loop bench (Middlebrook's double injection) and of random parameter draws on the landed project. One reader then took the repair draft with the requirements and the plan, and found DR19 to DR23 with the project's own benches. The last column gives what covers each finding now.

.. list-table::
   :header-rows: 1
   :widths: 6 7 27 24 18 18

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Today
   * - DR17
     - high
     - tt at -20 C with rhigh at res_wcs reads 37.43 deg of phase margin with three unity crossings in the project's loop bench, and ff at -20 C, 0.84 V, res_wcs and cap_bcs reads 16.71 deg. Nine of 66 crossings miss by the second bench, each with rhigh at wcs and the die cold. Both resistors 20 % shorter hold the margin but lose the gain at ff, 85 C, 0.76 V with low passives.
     - Sizing rules judged at the passive corners, the whole 405-case grid run, the mended crossings kept as sign-off corners.
     - The crossing grid; the sign-off corners with res and cap.
     - The hand rules are judged at the passive corners and find no point within 20 uA, and their points within 40 uA miss in simulation (``doc/ota3_sizing.rst``). The design point is now sized by the simulated window of ``python -m elect.sizing.window``, whose follower runs carry the wiring of the block's extracted layout (IB 3 uA, R 900 kOhm, CC1 903 fF, CC2 817 fF, input devices of 1 um, NMOS fingers of 1.5 by 2.5 um). The grid of 405 crossings ran on the extracted netlist from 15:05 to 16:18 UTC on 25 December 2026 and every row held at every case and INP level (``doc/ota3_crossings.rst``). Over the 135 cases at -20 C with rhigh at wcs the least margin is 65.11 deg, and ff at -20 C, 0.84 V, res_wcs, cap_bcs reads 71.50 deg. On the schematic alone the same point reads 23.29 deg there: 4.8 fF of wiring from G34 to O2 lies across R2 and damps the resistor loop, and the point holds the row with three quarters of that coupling but not with half of it (``doc/ota3_sizing.rst``, ``tests/test_window.py``). The finding stays closed on the extracted block, and a drawn capacitor across R1 and R2 that would close it on the schematic as well goes to a design review.
   * - DR18
     - low
     - ``BulkPair(w=6.75, l=2.105, fingers=1, outer_ring=False)`` is clean in the kit's DRC and LVS but fails our own guard_rings check, as does every BulkPair without its outer ring, because the check reads BA and BB as input wells.
     - BulkPair and the check agree on which wells need the n+ ring.
     - A case in tests/cases.
     - BulkPair always draws its n+ ring, and the ``outer_ring`` parameter is gone. ``tests/test_checks.py`` draws the pair of the finding and it passes guard_rings, and ``tests/cases/rings_bulk_pair_no_outer.toml``, the same wells without the n+ ring, must fail with "n+ ring none closed".
   * - DR19
     - high
     - A kept corner at 0.76 V, hot, with rhigh at bcs misses dc_gain_input_range (53.54 dB with INP at 0.55 V). Pending takes only the row's key, so listing the miss would release a row met at all 15 corners. A phase-margin miss kept as a corner would also make cc1_quarter fail without the fault.
     - Only crossings where every row holds become corners. A miss is listed under roadmap:study:crossings with its figure.
     - The sign-off corners; the crossing study's pending row.
     - No crossing misses a row, on the schematic grid before the repair or on the extracted grid of today's point, so eight of the worst crossings are corners of ``signoff/ota3.toml`` (least margin on each grid, least gain over the input range, least gain at VCM and least GBW at VCM, least GBW over the input range, tt at -20 C with rhigh high, the crossing of DR17, most current). The sign-off run from 16:19 to 16:28 UTC on 25 December 2026 met every row there on the extracted netlist, and cc1_quarter was still caught (18.54 deg at ``tt_cold_0v76_rhigh_clow``). The grid has now run on the extracted netlist, so ``roadmap:study:crossings`` is gone from ``signoff/pending``.
   * - DR20
     - medium
     - At 0.84 V the input-range level of 0.4 V lies under VCM (0.42 V) and is the worst point of those rows (37.93 deg against 39.67 at VCM, ss -20 C, res_wcs, cap_bcs).
     - INP levels set from VCM (0, 0.1 and 0.15 V above it), the grid run at every level that the rows use.
     - The input-range rows at every corner.
     - Every bench takes ``inp_above`` and sets INP to ``vdd/2`` plus it, and the input-range rows of ``signoff/ota3.toml`` run at 0, 0.1 and 0.15 V above VCM. The crossing grid ran every bench at the three levels.
   * - DR21
     - high
     - ``cc1_quarter.patch`` holds IB, R, CC1 and CC2 as context, so a new R makes it fail to apply. ``m6_narrow.patch`` looks for ``w=4.5u``, so with M6 at two fingers it changes nothing and m6_narrow_offset survives.
     - Patches renewed at the new point, each failing loudly when its target is missing, every fault run before the point lands.
     - The fault list of signoff/ota3.toml.
     - ``cc1_quarter.patch`` now patches the block generator, which builds CC1 from a quarter of the point's units, so it carries no value of the point. ``m6_narrow.patch`` now narrows the device named M6 in the input group's generator, in its netlist and its drawing, so it carries no value of the point either. Both apply with ``patch --dry-run --fuzz=0`` in ``tests/test_faults.py``, which also builds the patched input group in a copy and checks that M6 alone is narrowed to 1.125 um in both views. The earlier form of the patch, which stopped the build when it found no M6 in the netlist, went with the move to the generator. In the sign-off run of 07:21 UTC at the new point cc1_quarter was caught (30.26 to 42.96 deg over the 21 corners) and m6_narrow_offset was caught (29.94 mV at tt).
   * - DR22
     - medium
     - With IB at 1 uA, mr_body_vdd draws 27.9 to 35.6 uA over the 15 corners, under the 40 uA row, so the fault survives.
     - Every fault checked at the candidate point. A survivor gets an entry aimed at a row it moves, or is listed. The point is never chosen to catch a fault.
     - The fault list at the new point.
     - Every fault ran at the new point in the sign-off run of 07:21 UTC. mr_body_vdd was caught, 43.13 to 58.03 uA over the 21 corners. m6_narrow_current (11.10 to 11.95 uA) and m6_narrow_gain (60.32 to 68.18 dB) survive as before and are listed with these figures in ``signoff/pending``. The point was sized by the window alone, not by the faults.
   * - DR23
     - medium
     - The second bench reads 1 to 3 deg below the project's probe where the loop crosses three times (34.7 against 37.43 deg at tt -20 C res_wcs), and the project compares its probe with a second break only at tt, where the loop crosses once.
     - Figures quoted from the project's bench; a three-crossing case added to the probe comparison, listed as a miss if it fails.
     - The probe comparison test.
     - ``tests/test_ota3.py`` compares Tian's probe with the study's break in the feedback wire at tt, -20 C, res_wcs, on the design point (one crossing, 58.97 against 59.07 deg) and on the earlier point's netlist (``tests/cases/ota3_earlier_point.spice``, three crossings, 37.43 against 37.10 deg), within 5 deg and 5 % of GBW. Both pass, so the case is not a miss.

Fifth round: mismatch at the worst crossings
=============================================

DR24 came from the sign-off command's own mismatch samples on the extracted netlist of the landed block. DR28 to DR31 came from a reading of the drafts of this round's work items together with the plan, the project and the lock. The last column gives what covers each finding now.

.. list-table::
   :header-rows: 1
   :widths: 6 7 27 24 18 18

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Today
   * - DR24
     - high
     - At ss, 85 C, 0.84 V with cap_cmim at bcs, 100 mismatch samples of the loop bench read 43.69 to 48.96 deg (sigma 1.16 deg), 23 of them under 45 deg. At fs, 85 C, 0.76 V with both passives low and INP 0.15 V above VCM, 8 of 100 read under 55 dB (sigma 0.24 dB). The block met every row at its corners with 0.99 deg and 0.29 dB to spare.
     - The design point keeps three sigma of each spread above its limit after extraction, and two rows of our own hold 40 mismatch samples at the worst crossings of phase margin and input-range gain.
     - The rows ``phase_margin_mismatch`` and ``dc_gain_mismatch`` of ``signoff/ota3.toml``; 200-sample runs outside CI.
     - The design point was sized again by the window with floors that hold three sigma of the spreads and with the wiring of the block's layout (NMOS devices of 2.5 um, CC1 903 fF, CC2 817 fF, R 900 kOhm, ``doc/ota3_sizing.rst``). On the extracted block, 200 samples at the crossing of least margin, ``ss_hot_0v84_rlow_clow``, read 48.99 deg with a sigma of 0.997 deg (95 % interval 0.908 to 1.11 deg), 46.00 deg at three sigma, and 200 samples of the input-range gain at ``fs_hot_0v76_rlow_clow`` read 56.24 dB with 0.243 dB, 55.51 dB at three sigma (``doc/ota3_benches.rst``, with tt and the other hot crossings). Both mismatch rows are met in the sign-off run from 16:19 to 16:28 UTC on 25 December 2026, least samples 46.53 deg and 55.71 dB. The same point keeps every row at all 405 crossings on the extracted netlist.
   * - DR28
     - high
     - The two mismatch rows come in failing, but the locked pending list had no ``ota3:spec`` row for them, and the project's copy may only drop or narrow locked rows, so listing them would fail the lock and CI.
     - The locked pending list carries ``ota3:spec:phase_margin_mismatch`` and ``ota3:spec:dc_gain_mismatch`` until the design point holds them.
     - ``signoff lock`` with both rows listed.
     - Both rows were listed while the point was sized again. In the first sign-off run of the work (14:22 to 14:29 UTC on 25 December 2026, a candidate with R of 1 MOhm and NMOS devices of 2 um) ``dc_gain_mismatch`` failed on its row at 54.91 dB (sample 3 of 40), while ``phase_margin_mismatch`` was met and sign-off asked for its row to be removed. Both rows are met at the design point and are gone from ``signoff/pending``. ``signoff lock`` passed with and without them.
   * - DR29
     - high
     - The lock gained ``signoff/iref.limits.toml``, and ``signoff lock`` in the project reads LOCK FAIL until it is copied, so the repair could not end green.
     - The repair copies the lock first.
     - ``signoff lock`` in CI.
     - The lock was copied with ``rsync -rl --exclude pending ../shared/lock/ .`` before any other change, and ``signoff lock`` passed all three locked files. No configuration includes ``signoff/iref.limits.toml`` yet.
   * - DR30
     - medium
     - The repair drew room for larger capacitors from 42 % of GBW to spare, which holds at VCM only. Over the input range the GBW was 1.109 MHz (ss, 85 C, 0.76 V, rhigh low, cap_cmim high), 11 % above its limit, and GBW falls as CC1 grows.
     - The item names 1.109 MHz as the binding figure.
     - The ``gbw_input_range`` row.
     - The window holds a GBW floor of 1.07 MHz at that crossing and at ss, -20 C, 0.76 V, both with INP 0.15 V above VCM, three sigma of the GBW spread over the row. On the extracted block the least GBW over the input range is 1.145 MHz, at ``ss_hot_0v76_rhigh_chigh``, a crossing that the grid on the extracted netlist found and that is now a sign-off corner (1.148 MHz at ``ss_hot_0v76_rlow_chigh``). CC1 grew from 681 to 903 fF, and GBW held because CC2 fell from 1102 to 817 fF.
   * - DR31
     - medium
     - The body-tracking variant splits MR and M6 into halves, but M6 is one unit finger and the input devices may not pass 9 um (DR13).
     - The variant uses a unit of half the width with every count doubled (M1, M2 and MR 4, M6 2).
     - The ota3_tracking body test.
     - ``Ota3(point, name="ota3_tracking", tracking=True)`` halves the input finger to 2.25 um and builds M1 and M2 of four fingers, MR of two halves of two fingers and M6 of two halves of one finger, so every device keeps its width. ``tests/test_block.py`` checks that MRP and M6P sit in wells on INP, MRN and M6N on INN, that M1 and M2 stay 9 um wide and that nothing of the variant takes VCM. Its rows on the schematic are in ``doc/ota3_stretch.rst``.
   * - DR33
     - medium
     - Rows are judged at 10 pF only. At 8 or 12 pF the margin falls under 45 deg, near zero at a few pF.
     - The documents state it.
     - Loop bench, 2 to 12 pF.
     - ``README.md`` and ``doc/ota3_benches.rst``.

What runs today
===============

The library holds seven primitives in ``elect/primitives/``. GuardRing draws a closed p+ or n+ tap ring around a box, and every other primitive draws its rings through it. BulkGroup draws PMOS of one unit finger, each in an n-well that is its body port, inside a p+ ring on VSS and an n+ ring on VDD, with wells of one body joined by metal, diodes joined to the gate and dummies at the outer ends. BulkPair is a BulkGroup of two devices, either as two wells or split into A, BB, A wells. Mirror draws units of one finger under a shared gate, with ratios as whole counts, and an NMOS Mirror closes itself in its own p+ ring as substrate tie. Both reject a finger wider than 10 um, a finger under 0.3 um that is not a multiple of 10 nm, a gate length outside 0.13 to 10 um and any size off the 5 nm grid, and BulkPair rejects wells closer than NW.b1. Pair draws two matched devices of one model, interdigitated in one row or common-centroid in two, with a dummy at each row end, and refuses a placement whose centroids of A and B differ. ResistorArray joins straight rhigh segments of the kit's PCell in series on Metal1, interleaved along one row between two dummies. CapacitorArray places cap_cmim units of one size, 2.4 um or more on a side, in a grid with or without a ring of dummies. Every device group of OTA3 is a signed-off cell drawn from the design point (the cell tables of ``README.md``).

The sizing package ``elect/sizing`` holds the design equations, device tables of both models at every corner, the hand procedure that prints the rules at every corner and the passive corners, and the simulated window that sizes R, CC1 and CC2 of OTA3 into ``elect/sizing/ota3.toml`` (``doc/ota3_sizing.rst``). A schematic study of the design point's follower (``python -m elect.sizing.study``), run on the block netlist, gives the margin over R, CC2, the passive corners and added node capacitance. ``Ota3`` in ``elect/blocks/ota3.py`` builds the amplifier's netlist from one primitive a device group, and the op, ac and loop benches judge every binding row on it at the 15 corners of the specification and six crossings of the passive corners, and over the input range up to 0.15 V above VCM (``doc/ota3_benches.rst``). The cmrr, psrr, noise, icmr and offset benches measure the stretch rows, the step bench gives the slew rate and settling time, and ``doc/ota3_crossings.rst`` runs op, ac and loop at all 405 crossings of process, temperature, supply and the passive corners.

The sign-off run of ``make test`` from 08:51 to 08:56 UTC on 25 December 2026, at the design point of the window, passed the kit DRC, LVS against the committed netlists, the LEF check, the rebuilt check and extraction on the 21 listed cells, seven of them the device groups of OTA3, and the guard_ring_spacing fault was caught by the kit DRC on ``ota3_input`` and the gate_strip_area fault on ``edge_bulk_pair_short``. The ota3 block, listed without a layout, met every binding row and every row of our own on the schematic at the 21 corners, and over the input range with INP 0, 0.1 and 0.15 V above VCM. Of the stretch rows it met psrr_plus, input_noise and bulk_current and missed cmrr and offset_sigma. cc1_quarter, m6_narrow_offset and mr_body_vdd were caught, and m6_narrow_current and m6_narrow_gain survived as the plan expected. Every failed item stood on its row in ``signoff/pending``, so the run ended OPEN. pytest holds seven strict xfail cases, each a listed miss with its figures: GBW by (11) against the loop bench and against the follower at VCM and at 0.6 V, the resistor loop as a divide between runs that hold and runs that miss, the slew rate by the output stage's current, the noise of (12) and the junction current by hand. The margin with 10 fF on G34, a listed miss of the first point of the window, now passes, because the window sizes with that allowance.

The sign-off run of ``make test`` from 10:34 to 10:48 UTC on 25 December 2026 holds the block's own layout, 2010.0 um2 under its MIM array (``doc/ota3_layout.rst``). It passed the kit DRC, LVS, the LEF check and extraction on all 22 cells, and judged every row on the netlist extracted from the block, where all binding rows and our own rows held at the 21 corners and over the input range, the phase margin with 0.99 deg to spare (45.99 deg at ss_hot_0v84_clow, 49.07 deg on the schematic of the same block). The faults cc1_quarter (23.49 deg), m6_narrow_offset, mr_body_vdd, r_short_lvs, r_short_gain, m6_narrow_layout, mr_body_vdd_layout, input_ring_gap, guard_ring_spacing and gate_strip_area were caught, and m6_narrow_current and m6_narrow_gain survived as before.

The sign-off run from 16:19 to 16:28 UTC on 25 December 2026 holds the design point of the mismatch repair in the same 2010.0 um2. It passed the lock, the kit DRC, LVS, the LEF check and extraction on all 22 cells, and every binding row and every row of our own held on the extracted netlist at the 23 corners and over the input range, the phase margin with 3.91 deg to spare (48.91 deg at ss_hot_0v84_rlow_clow) and the input-range gain with 1.22 dB (56.22 dB at fs_hot_0v76_rlow_clow). The two mismatch rows held all 40 samples. The faults cc1_quarter (18.54 deg), m6_narrow_offset, mr_body_vdd, r_short_lvs, r_short_gain, m6_narrow_layout, mr_body_vdd_layout, input_ring_gap, guard_ring_spacing and gate_strip_area were caught, and m6_narrow_current and m6_narrow_gain survived as before.

No finding is covered in full today. DR2, DR3, DR9 and DR13 are covered by the sizing as far as hand figures go, DR5, DR7 and DR8 for the parts that exist, and the stretch row of DR12 is listed. Since then DR1, DR4, DR5, DR6 and DR8 are covered on the extracted netlist of the block as far as the parts exist, and the rest waits for the views. DR10, DR11 and DR12 have their benches and pytest comparisons, and R2.1 and R2.2 have been run on the schematic.

Further cases
=============

A second reading of the plan raised two more cases. Both have since been simulated on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 7 43 32 18

   * - Tag
     - Failing case
     - Rule
     - Waits under
   * - R2.1
     - The crossing study pairs high resistors only with high capacitors and low with low. It never runs high R against low CC2, which is the worst case for the inner loop near 15 MHz, nor low R against high capacitors.
     - Add high R with low capacitors and low R with high capacitors, at ss and ff, -20 C and 85 C, and repeat the study on the extracted netlist.
     - Run on the schematic (``doc/ota3_crossings.rst``). High R against low capacitors at ff and -20 C reads 20.5 deg with three unity crossings, as the case foresaw. Three capacitor trials did not give a point that the sizing rules pass. The miss and the run on the extracted netlist wait under ``roadmap:study:crossings``.
   * - R2.2
     - No bench shows the amplifier over its specified input range of 0.4 to 0.8 V, because op and loop sit at VCM. At INP = 0.7 V the input bodies lose 0.3 V of forward bias while MR and M6 keep theirs. The current and gmb of the pair then fall and the first stage goes out of balance.
     - Run op and loop at several INP levels from VCM up to the highest level that OUT can follow, at every corner. Print the output error, GBW and phase margin, and size for the worst.
     - Done on the schematic: the op, ac and loop benches run at INP of 0.4, 0.5 and 0.55 V at every corner, and the design point was resized for the top level (``doc/ota3_benches.rst``). 0.55 V is the highest level whose DC gain holds 55 dB at every corner. The icmr bench sweeps INP up to VDD at every corner, and the follower's error there reaches 97 to 146 mV at 0.8 V.
