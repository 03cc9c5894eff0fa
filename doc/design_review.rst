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
     - ``tests/test_stability.py`` builds the block with CC2 = 30 fF, and the loop bench reads -22.7 deg and 38.9 mV of ringing at tt. The loop bench wraps every margin and takes the least over all downward crossings at 200 points a decade (``elect/post.py``, ``tests/test_post.py``). The ringing row runs at every corner on the schematic (``doc/ota3_benches.rst``) and waits for the layout under ``ota3:spec:ringing``.
   * - DR2
     - high
     - R near 1 MOhm with CC2 = 100 fF oscillates at 15.8 MHz at -20 C, in the follower and in open loop, while the AC probe shows one crossing with a comfortable margin.
     - CC2 is sized together with R, within a capacitor budget of about 2.5 pF, and the ringing row of DR1 catches what the AC probe misses.
     - The ringing row, and a sizing test that rejects the 100 fF point.
     - The sizing rejects R = 1 MOhm with CC2 = 100 fF by its resistor-loop rule (``tests/test_sizing.py``), and CC2 of the design point comes from that rule (``doc/ota3_sizing.rst``). The rule was first set on a study netlist with each resistor as one rhigh, whose model lumps its capacitance at the ends. On the block netlist, with 16 segments, the loop rang far more (13.6 deg at ff_cold for the earlier point), so the study now runs the block netlist and the rule holds the resistor loop to 1. The ringing row runs at every corner on the schematic and waits for the layout under ``ota3:spec:ringing``.
   * - DR3
     - high
     - The thesis R of 250 kOhm lies below the output resistance of the pair in SG13G2 (ro1 near 580 kOhm), so the first stage gains about 1 and the DC gain misses its limit at 10 of the 15 corners, worst at ss_hot.
     - R is sized against ro1 at 85 C, and a first-stage gain below 2 is rejected. R near 1 MOhm reached 58.1 dB at the worst corner.
     - The sizing test of the design point, and dc_gain at every corner.
     - The sizing holds the first-stage gain at 2 or more with R at 85 C, and the DC gain of (8a) at 57.5 dB or more at every 85 C corner (``elect/sizing/ota3.py``, ``doc/ota3_sizing.rst``). The dc_gain row is met on the schematic at every corner, least 61.58 dB at ss_hot, and waits for the layout under ``ota3:spec:dc_gain``.
   * - DR4
     - high
     - With MR and M6 in one VCM well, a layout patch can only tie both bodies to VDD. M6 then keeps its ratio to MR, the supply current hardly moves and mr_body_vdd survives. An op bench that probes inner nets is void under a layout fault.
     - MR gets a VCM n-well of its own, and the signed-off benches print figures of the ports only.
     - The mr_body_vdd fault, which should raise the supply current to 62 to 74 uA.
     - MR and M6 are separate devices of ``ota3_bias``, each in a VCM well of its own, and the benches probe port nets only. The netlist half of mr_body_vdd ties MR's well to VDD and is caught by the supply-current row on the schematic, 55.6 to 67.7 uA over the corners (``doc/ota3_benches.rst``). The layout half waits under ``roadmap:layout:ota3``.
   * - DR5
     - medium
     - Tables against current density miss the model's dependence on finger width. A 30 um single PMOS finger carries about a fifth of the expected current, and mixed finger widths in the pseudo-mirrors leave about 9 mV of follower offset.
     - Each mirror group is built from one unit finger with whole-count ratios, fingers stay within the model's 10 um, and the systematic offset is held by our own test.
     - The parameter tests of the primitives, and the systematic-offset test at tt.
     - The parameter checks run today in ``tests/test_primitives.py``, with a case just past each limit and the limit itself. The sizing builds each mirror group from one unit finger in whole counts, from tables taken per finger width. The ``systematic_offset`` row holds the follower's offset within 5 mV at tt, -0.041 mV on the schematic, and catches m6_narrow_offset at 26.1 mV.
   * - DR6
     - medium
     - CC1 injects at O1, so the paths from INP and INN differ, and the INN path and the follower are about 2.2 times faster than the INP path. A behavioural model fitted to the INP response predicts the follower far too slow.
     - GBW is taken from the loop bench, the ac bench prints both paths, and the Verilog-A model has two paths that are checked against both and against the loop.
     - The Verilog-A comparison test.
     - The loop bench gives GBW, and the ac bench prints both paths (2.405 MHz through INP and 2.266 MHz through INN at tt, ``doc/ota3_benches.rst``). The Verilog-A model waits under ``roadmap:view:verilog_a``.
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
     - guard_ring_spacing runs today and patches the drawing code of ``GuardRing.place`` in ``elect/primitives/guard_ring.py``, after the ring's parameter check, so every ring is drawn 0.4 um inside its spacing. gate_strip_area patches ``rows.gate_strip`` so that the Metal1 strip over a single short gate is never widened, and the kit DRC catches it with M1.d on the edge cells. ``tests/test_faults.py`` checks that every patch still applies to the sources. cc1_quarter, m6_narrow_current, m6_narrow_gain, m6_narrow_offset and mr_body_vdd patch the design point or the block generator after the parameter checks and build with ``make views``. cc1_quarter, m6_narrow_offset and mr_body_vdd are caught, and the two others survive as the plan expected and are listed in ``signoff/pending``. r_short_lvs, r_short_gain and the layout halves wait under ``roadmap:layout:ota3``.
   * - DR9
     - medium
     - rhigh is 25 % low at res_bcs, which costs about 2.2 dB at 85 C, so ff at 85 C and 0.76 V with low passives misses the gain limit. Crossing runs of op and loop alone would not show it.
     - The crossing runs include the ac bench, and the sizing keeps 57.5 dB at the worst hot corner.
     - The report of the crossing study.
     - The sizing keeps 57.5 dB by (8a) at every 85 C corner. The crossing runs on the schematic (``doc/ota3_crossings.rst``) ran op, ac and loop. ff at 85 C on 0.76 V with low passives keeps 60.47 dB at VCM but reads 53.54 dB with INP at 0.55 V, and 54.88 dB with typical passives. The low passives cost 1.3 dB there, less than the 2.2 dB of the finding, and the low supply 2.0 dB. The miss is listed under ``roadmap:study:crossings``.
   * - DR10
     - medium
     - The hand noise figures of the TCAS-I paper (0.7-V Three-Stage Class-AB CMOS Operational Transconductance Amplifier, Section III.D) read low. Eq. (12) is 1.7 times under the simulated density at 1 MHz and eq. (13) 2.5 times under, so a tolerance of 1.5 on density fails a correct design while a factor of 2 in power passes.
     - Power densities are compared within 1.5 against a first-stage noise bench, the whole-amplifier ratio is only printed, and the sizing uses simulated noise.
     - The noise cross-check in pytest.
     - The sizing prints (12) at every corner and does not size by it. ``tests/test_ota3_hand.py`` compares the power density of (12) with a first-stage noise bench at 3 MHz and reads 0.53, so the case is a listed miss. The kit's PMOS model sets FNTO to 1.85, which gives M1 about twice the channel noise that (12) assumes, and PSP adds induced gate noise. (13) reads 0.20 of the whole amplifier's power at 1 MHz, printed only. The input_noise stretch row is met on the schematic, 184.1 nV/rtHz at ss_hot.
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
     - The sizing leaves CMRR out. The cmrr bench reads 16.47 to 19.12 dB over the corners, least at ss_hot, and ``stretch:ota3:cmrr`` is listed with it. (2-10) with R // ro1 gives 17.62 dB at tt against 17.96 dB from the bench, within the 3 dB of ``tests/test_ota3.py``. With R alone it gives 26.36 dB, so ro1, not R, bounds the first stage.
   * - DR13
     - low
     - At full forward bias the input junctions pass 0.35 nA per micron at 85 C, so a 12 um input device exceeds the bulk-current limit at the hot corners.
     - The input devices stay at or under 9 um wide and take their matching area from L. M3 and M4 get about 29 um2 of gate for the offset row.
     - The bulk_current and offset_sigma rows.
     - The sizing refuses input devices wider than 9 um. M3 and M4 have 8 um2 of gate each, not 29, because M1 and M2 alone already spread the offset past 5 mV (``doc/ota3_sizing.rst``). The offset bench reads a spread of 8.12 mV over 40 mismatch samples at tt, listed under ``stretch:ota3:offset_sigma``, and the bulk current 3.33 nA at most, which meets its stretch row.
   * - DR14
     - low
     - Our wide-metal check left out M1.f, so two Metal1 lines 10.5 um wide over 15 um at 0.4 um spacing pass it while the kit flags them.
     - M1.f is added, with cases just past 10 um of width and run and just under 0.6 um of spacing.
     - The tests of the wide-metal check.
     - The wide_metal check of ``python -m elect check`` holds M1.f and Mn.f, with cases at and just past 10 um of width and run and just under 0.6 um of space (``tests/cases/m3f_*.toml``), and it fails the two Metal1 lines of the finding at 0.4 um (``tests/cases/m1f_review.toml``). A run of the kit's deck on 24 December 2026, as sign-off runs it, did not flag those two lines, nor any space between two wide lines on Metal1 or Metal5, while it flagged a wide line beside a narrow one. That stands in ``signoff/pending`` as the tool row ``kit:drc:wide_metal``.

What runs today
===============

The library holds six primitives in ``elect/primitives/``. GuardRing draws a closed p+ or n+ tap ring around a box, and every other primitive draws its rings through it. BulkPair draws two PMOS, each in an n-well that is its body port, inside a p+ ring on VSS, either as two wells or split into A, BB, A wells, and the input pair cells add an n+ ring on VDD around it. Mirror draws units of one finger under a shared gate, with ratios as whole counts, and an NMOS Mirror closes itself in its own p+ ring as substrate tie. Both reject a finger wider than 10 um, a finger under 0.3 um that is not a multiple of 10 nm, a gate length outside 0.13 to 10 um and any size off the 5 nm grid, and BulkPair rejects wells closer than NW.b1. Pair draws two matched devices of one model, interdigitated in one row or common-centroid in two, with a dummy at each row end, and refuses a placement whose centroids of A and B differ. ResistorArray joins straight rhigh segments of the kit's PCell in series on Metal1, interleaved along one row between two dummies. CapacitorArray places cap_cmim units of one size, 2.4 um or more on a side, in a grid with a ring of dummies.

The sizing package ``elect/sizing`` holds the design equations, device tables of both models at every corner, and the procedure that sizes OTA3 from the locked specification into ``elect/sizing/ota3.toml``. Its rules and hand figures are in ``doc/ota3_sizing.rst``. A schematic study of the design point's follower (``python -m elect.sizing.study``), run on the block netlist, backs its stability rule. ``Ota3`` in ``elect/blocks/ota3.py`` builds the amplifier's netlist from one primitive a device group, and the op, ac and loop benches judge every binding row on it at all 15 corners and over the input range up to 0.55 V (``doc/ota3_benches.rst``). The cmrr, psrr, noise, icmr and offset benches measure the stretch rows, the step bench gives the slew rate and settling time, and ``doc/ota3_crossings.rst`` runs op, ac and loop at the crossings of the passive corners.

``make test`` of 25 December 2026 at 03:39 UTC ran 854 pytest cases, 851 passing and 3 strict xfail cases listed as misses (the slew rate by the output stage's current, the noise of (12) and the junction current by hand), then ``python -m elect check`` on the eighteen built cells, which passed all 72 checks, and then the sign-off run. Every cell passed the kit DRC, LVS against its committed netlist, the LEF check, the rebuilt check and extraction, and the guard_ring_spacing and gate_strip_area faults were caught by the kit DRC. The ota3 block, listed without a layout, met every binding row and every row of our own on the schematic at all 15 corners, and over the input range at 0.4, 0.5 and 0.55 V. Of the stretch rows it met psrr_plus, input_noise and bulk_current and missed cmrr and offset_sigma. cc1_quarter, m6_narrow_offset and mr_body_vdd were caught, and m6_narrow_current and m6_narrow_gain survived as the plan expected. Every failed item stood on its row in ``signoff/pending``, so the run ended OPEN.

No finding is covered in full today. DR2, DR3, DR9 and DR13 are covered by the sizing as far as hand figures go, DR5, DR7 and DR8 for the parts that exist, and the stretch row of DR12 is listed. Since then DR1, DR4, DR5, DR6 and DR8 are covered on the schematic as far as the parts exist, and the rest waits for the layout or the views. DR10, DR11 and DR12 have their benches and pytest comparisons, and R2.1 and R2.2 have been run on the schematic.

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
