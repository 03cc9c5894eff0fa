# ELECT

ELECT is a Python library of SG13G2 layout primitives and the low-voltage analog blocks built from them. Each primitive is a frozen dataclass that checks its parameters when it is made and writes three views of itself: a SPICE subcircuit, one GDS cell drawn with klayout.db from the kit's SG13_dev PCells, and a LEF macro. The first block is OTA3, the bulk-driven three-stage class-AB OTA of the Seville thesis, ported to sg13_lv_pmos and sg13_lv_nmos at 0.8 V with a 10 pF load. Every row is judged at that load only. With 8 pF or 12 pF the follower fails the 45 deg phase margin at the worst crossings, and with a few pF its loop gain crosses unity three times with almost no margin. The specification of OTA3 is `signoff/ota3.limits.toml`.

## Set-up

The project needs Python 3.11, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, ngspice, KLayout, Magic and Netgen, and the sign-off command `signoff`, which judges what the project builds. Install the package and its test tools once:

    pip install -e '.[test]'

Build every cell and the OTA3 block into `build/gds`, `build/spice` and `build/lef`:

    make

Run the tests and the sign-off run:

    make test

`make test` runs pytest and then `signoff run signoff/ota3.toml`, and fails when either fails. Only a sign-off run whose last line is `SIGNOFF PASS` means signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints after every run.

`make views` copies the built netlists and LEF macros over the committed ones in `cells/` and `lef/`. The sign-off run checks that the two agree. Every build gives the kit's PCell loader a temporary folder of its own, because the loader writes its preprocessed modules under fixed names, so builds can run side by side (the sign-off faults do). `tests/test_pcell_temp.py` checks that the loader writes none of its modules into the system temp folder, and starts 16 builds in rounds of four that share one temp folder and begin their PCell loads together. Without the folder of its own, the second test failed in each of 20 runs on 25 December 2026, with 3 to 10 of the 16 builds failing in the first six.

## The lock

The specification and the list of rows that may stay open are locked in the shared folder beside the project. Copy the lock into the project root with

    rsync -rl --exclude pending ../shared/lock/ .

and never edit the copy. `signoff lock` compares the two. `signoff/pending` is the project's own list. It may drop rows of the locked list and reword their reasons, and it holds only rows under which something still fails.

## Sizing

`elect/sizing` holds the design equations of the thesis and the TCAS-I paper (`equations.py`), the device tables of sg13_lv_nmos and sg13_lv_pmos with their reader (`tables/*.csv`, `devices.py`), the hand design procedure (`ota3.py`) and the simulated window that sets the design point (`window.py`). The design point that the OTA3 netlist reads is `elect/sizing/ota3.toml`. `doc/ota3_sizing.rst` gives the design point, the window that chose it, its hand figures at every corner and the study behind its stability.

    python -m elect.sizing.tables              # sweep both models at every corner into elect/sizing/tables
    python -m elect.sizing.window              # size R, CC1 and CC2 in ngspice at the passive corners, write ota3.toml
    python -m elect.sizing.window --committed  # size only the committed family, and compare
    python -m elect.sizing.window --hand 40    # run the window on the points that the hand rules pass within 40 uA
    python -m elect.sizing.ota3                # hand search, printed, within the 20 uA budget (--budget 40 for more)
    python -m elect.sizing.ota3 --check        # hand figures of the committed design point
    python -m elect.sizing.study               # follower loop gain and step of the design point in ngspice
    python -m elect.sizing.study --inp 0.6     # the same with INP at 0.6 V
    python -m elect.sizing.study --res wcs --cap bcs --vdd 0.84 --corners ff_cold --node-cap G34=30e-15
                                               # at passive corners and another supply, with a capacitor added on G34
    python3 -m elect.parasitics build/signoff/ota3/netlists/ota3.spice VSS VDD INP INN OUT VCM IB O1 O2 N2 N10 G34 \
        --couplings elect/sizing/ota3_wiring.csv --source "..."
                                               # the wiring of the last extracted block, which the window simulates

The window's follower runs carry the capacitance between the block's nets from the last extraction (`elect/sizing/ota3_wiring.csv`), and its floors leave room for the mismatch of a die at its worst crossing. After a change to the layout, write the wiring again from the sign-off run's extracted netlist and run the window on it. The tables, the design point, the wiring and the study's CSV files are generated. Commit them together with any change to their generator, because pytest regenerates slices of the tables and runs the window's cases on the committed point. The printouts of the window and the hand search are kept in `study/` (`ota3_window.txt`, `ota3_search_20ua.txt`, `ota3_search_40ua.txt`).

## OTA3 block

`Ota3` (`elect/blocks/ota3.py`) takes the design point and builds the amplifier from one primitive for each device group. `python -m elect build` writes its netlist, `cells/ota3.spice`, which holds the subcircuit of every group followed by `.subckt ota3 INP INN OUT VCM IB VDD VSS`. The top subcircuit holds instances of the groups and nothing else. Every size comes from `elect/sizing/ota3.toml`, so a resized design point rebuilds the netlist and redraws the groups, and the group cells in the cell list are taken from the block, so that the laid-out groups are always the ones that it simulates. `tests/test_netlists.py` reads `cells/ota3.spice` and checks that every device of the block sits in exactly one group cell that `signoff/ota3.toml` signs off, and that each group's committed netlist holds the same devices, name by name, in model, finger width, length, finger count and nets. It refuses a group with one finger fewer or a length 5 nm off.

| Instance | Group | Primitive | Devices |
|---|---|---|---|
| XINPUT | `ota3_input` | `BulkGroup`, four wells in an n+ ring | MR (diode on IB, well on VCM), M1 (well on INP), M2 (well on INN) and M6 (well on VCM), gates on IB, sources on VDD |
| XLOAD | `ota3_load_pair` | `Pair`, common centroid | M3 and M4 on G34 |
| XSECOND | `ota3_second` | `Mirror` | M5 (N2) and M9 (N10) on O2 |
| XSINK | `ota3_sink` | `Mirror` | M7 on N2 |
| XOUTPUT | `ota3_output_pair` | `Pair` | M8 and the diode M10 on N10 |
| XRESISTORS | `ota3_resistors` | `ResistorArray` | R1 (O1 to G34) and R2 (O2 to G34), 16 segments each |
| XCOMPENSATION | `ota3_compensation` | `CapacitorArray`, no dummies | CC1 (O1 top) and CC2 (N2 top), OUT on both bottom plates |

R is split into 16 equal segments whose length gives the design point's R at tt by the hand figure below, and each capacitor is a whole count of 5.3 um units (42.98 fF), 21 for CC1 (902.6 fF) and 19 for CC2 (816.7 fF), the units in which the window sizes them, so the sizing runs (`elect/sizing`) and the drawn block build the same array. MR's drain and gate are the IB port, which the benches load with an ideal current sink. The block holds no ideal element. Every group is a signed-off cell, and so is the block, whose rows sign-off judges on the netlist that it extracts from the block's layout.

The input group places M1 and M2 side by side, then MR and M6, each in an n-well of its own. MR and M6 form the 2:1 mirror that sets M6's current, so they sit side by side as M1 and M2 do, and they keep wells of their own, so that MR's body can be moved alone (the `mr_body_vdd` fault). A Metal2 track over the p+ ring's lower side joins the ties of the two VCM wells, so that the cell holds VCM as one net when sign-off checks it alone. The kit's deck finds nets by connectivity, so without the track it would see two VCM nets, and LVS would find the cell's one VCM port open (review case DR15). A dummy finger with gate, source and drain on its well sits at each outer end, beside M1 and beside M6, in a diffusion of its own 0.21 um from the device, so that the outer fingers of the group are not the last poly of the row. M5 and M9 hold one unit each, which no row can place on a common centroid, so they share one `Mirror` row (dABd) with joined gates. M7 is a `Mirror` of its own, because its current is set by the output loop and it matches no other device.

The compensation array has no ring of dummy units. The ring would give the outer units the same surroundings as the inner ones, but the kit's cap_cmim model has no term for that, the rows are judged at the capacitor corners, and the ring took 1233 um2 (3250.45 against 2017.92 um2 for the array of 4.595 um units in the sign-off runs of 07:21 and 08:51 UTC on 25 December 2026), more than a quarter of what the groups took with it. Without dummies the array has no VSS port.

The resistor segments matter for stability. The kit's rhigh model puts half of a resistor's substrate capacitance at each end, so one long resistor hides the delay along it, while 16 segments spread it as the layout does. With 16 segments the loop through CC1, R, M5 and CC2 is much less damped: the design point of 24 December (IB 2 uA, R 1150 kOhm, CC1 1300 fF, CC2 520 fF) kept 108.0 deg of phase margin at ff_cold as one resistor (`python -m elect.sizing.study` at 23:13 UTC on 24 December 2026) and 13.6 deg as 16 segments, with three unity crossings (a sign-off run of the block at 01:38 UTC on 25 December 2026, on the schematic). `doc/ota3_sizing.rst` gives the study that now runs on the block netlist.

## Block layout

`Ota3.draw` writes the top cell `ota3` into `build/gds/ota3.gds`, and `Ota3.abstract` its LEF, `lef/ota3.lef`. The top cell holds one instance of each group cell and the wiring between them, and no device of its own. `elect/blocks/ota3_layout.py` places the groups from their drawn sizes, so a resized design point redraws the block as well.

The devices sit under the MIM array. The NMOS groups and the output pair are stacked at the left, from the load pair at the bottom to the output pair at the top, mirrored so that their ports face a channel of Metal3 columns to their right. The resistor array stands on its side to the right of the channel, turned a quarter clockwise, so that its A ends leave at its top and its B ends at its bottom, both at the side that faces the channel. G34 runs from the B ends to the load pair's gate within the channel's lowest micrometres. The input group sits above them, over the channel, and the O1 and O2 columns rise into it and land on its M1 and M2 drain tracks, with the VSS column between them. The input group is placed as near the block's centre line as those two landings allow. Four Metal4 trunks cross the block just above the stack, over the resistor array, and carry O1 to the array's left edge, N2 to the input group's right edge and the array's right edge, and VDD and VSS to the left edge. `doc/ota3_layout.rst` explains the floorplan with a picture, the area split and every row before and after extraction.

The top plates leave the array past its outer columns on TopMetal1, CC1 on the left and CC2 on the right, each from the unit nearest its trunk, and come down through TopVia1, a Metal5 strip and Via4 to Metal4. OUT is taken from the bottom plates by a Via4 in a Metal5 strap between two rows of CC1 and another of CC2, onto a Metal4 line at the height of that gap. The kit's deck has no rule against MIM over devices, and the array covers the whole block but its edges.

| Port | Layer | Edge |
|---|---|---|
| IB, INP, INN, VCM | Metal3 | top |
| VDD, VSS, OUT | Metal4 | left |

The group cells keep their port labels (S, G, DA and so on), which sit on different nets of the block. Our own checks name nets by the top cell's labels alone, so those don't join or rename the block's nets, and sign-off's LVS matches the block with them in place. Sign-off measures the block at 2010.0 um2 (50.0 by 40.2 um) in the run of `signoff run signoff/ota3.toml` from 16:19 to 16:28 UTC on 25 December 2026, against 3067.23 um2 for its seven groups side by side. The array and the two ways down from its top plates set both sides. Every binding row and every row of our own is met on the extracted netlist at the 21 corners of that run and over 40 mismatch samples at the worst crossings, and the stretch rows cmrr and offset_sigma are missed as on the schematic (`doc/ota3_benches.rst`).

## Benches

The benches in `benches/` are plain ngspice decks that instantiate `ota3`, take VDD from `{vdd}` and the load from `{cload}`, sink IB with an ideal source, and print `name = value`. They probe only port nets. `{inp_above}` sets INP above VCM and defaults to 0, so INP sits at VCM unless a row moves it. Sign-off runs the benches of the rows at the 15 corners of the specification and at eight crossings of the passive corners (`doc/ota3_crossings.rst`), `offset.sp` at tt over its mismatch samples, and `loop.sp` and `ac.sp` over 40 mismatch samples at the worst crossings. The rows over the input range run `op.sp`, `ac.sp` and `loop.sp` again with INP 0, 0.1 and 0.15 V above VCM, which is 0.4, 0.5 and 0.55 V at 0.8 V and the same span at any other supply. `step.sp` feeds no row, so it runs only under `signoff sim`. `doc/ota3_benches.rst` describes them with the figures of the last sign-off run.

| Bench | Set-up | Figures |
|---|---|---|
| `op.sp` | unity-gain follower | `idd_ua`, `vos_sys_mv` (OUT less INP) |
| `ac.sp` | open loop, DC held by 1 GH from OUT to INN, INN grounded for AC by 1 F, AC on INP and then on INN | `dc_gain_db` at 1 Hz, `gbw_inp_mhz`, `gbw_inn_mhz` |
| `loop.sp` | follower with Tian's probe in the feedback wire, 200 points a decade from 1 Hz to 1 GHz, then a 10 mV step | `gbw_mhz`, `pm_deg`, `gain_margin_db`, `crossings`, `ring_mv` |
| `cmrr.sp` | open loop with the DC servo of `ac.sp`, AC on both inputs in opposite phase and then in phase | `cmrr_db`, `ad_db`, `acm_db` at 1 Hz |
| `psrr.sp` | follower, AC on VDD and then on the VSS port | `psrr_plus_db`, `psrr_minus_db` at 1 Hz |
| `noise.sp` | open loop with the DC servo, `.noise` on OUT referred to INP | `vn_1mhz_nv` |
| `icmr.sp` | follower, INP swept from VDD less `{icmr_span}` to VDD in 10 mV steps | `ibulk_max_na` (largest magnitude of the INP current), `follow_max_mv` |
| `offset.sp` | follower `.op`, run by sign-off over 40 mismatch samples at tt | `vos_mv`, signed |
| `step.sp` | unity-gain inverter with 100 kOhm input and feedback resistors, IN stepped 400 mV up and back around VCM | `sr_plus_vus`, `sr_minus_vus`, `settle_plus_ns`, `settle_minus_ns` (1 %) |

`python3 -m elect.post ac`, `loop` and `step` are the benches' post scripts. The first two read the complex gains that the decks write into the run folder and find every unity crossing. GBW is the lowest downward crossing, the phase margin is the least over every downward crossing with the phase wrapped into -180 to 180 deg and negative when the phase passes 180 deg above 0 dB, and the gain margin is the least distance under 0 dB where the phase passes 180 deg. Where there is no crossing the figure is taken at the end of the sweep, so a run always gives a number. `step` reads the two edges of the inverter's output, each from the sample before its input edge to the last sample before the next, and gives the 10 to 90 % slew rate and the 1 % settling time. A missing or garbled file fails the run.

To run one bench on the schematic while designing:

    signoff sim signoff/ota3.toml loop --corner ff_cold --schematic --at inp_above=0.15

`signoff/ota3_benches.toml` holds the eight crossings, the benches and our own rows, and `signoff/ota3.toml` includes it beside the locked limits, so that a study configuration can judge another block by the same benches. Our own rows hold the binding limits over the input range (`dc_gain_input_range`, `gbw_input_range`, `phase_margin_input_range`, `ringing_input_range`, `supply_current_input_range`) and the follower's offset at VCM within 5 mV at tt (`systematic_offset`). `phase_margin_mismatch` and `dc_gain_mismatch` hold the phase margin at the crossing of least margin and the gain with INP 0.15 V above VCM at the crossing of least input-range gain over 40 fixed mismatch samples, each of which must hold, because a die at the worst corner carries its mismatch as well (review finding DR24). `python3 study/mismatch.py DIR` prints the spread of every row with samples in a `signoff sim` run, with sigma's 95 % interval, and `--figure offset.vos_mv` reads the samples of a row that keeps only its sigma from the run logs. The faults `cc1_quarter`, `m6_narrow_current`, `m6_narrow_gain`, `m6_narrow_offset` and `mr_body_vdd` are patches in `tests/faults/` that change both the netlist and the layout, built with `make views`, so sign-off judges their rows on the extracted netlist of the damaged block. The layout faults `r_short_lvs` (Metal1 over every resistor segment), `m6_narrow_layout` (M6 drawn at half its finger width) and `mr_body_vdd_layout` (MR's well drawn on VDD) change the drawing alone and are built with `make`, so LVS compares the damaged layout with the committed netlists and must fail on `ota3`. `r_short_gain` plants the resistor short again and must fail the DC gain, which sign-off measures on the extracted netlist of the damaged layout. `input_ring_gap` draws every n+ ring without its right side, and `python3 -m elect check build/gds/ota3.gds` must fail on the block. `tests/test_faults.py` builds the generators patched by `m6_narrow`, `m6_narrow_layout`, `mr_body_vdd_layout` and `r_short` in a copy and checks that each changes what its header says and leaves the other devices as they are. The other patches are judged by the sign-off faults alone.

## Stretch rows and the body-tracking variant

The stretch rows `cmrr` and `offset_sigma` are missed, and `doc/ota3_stretch.rst` records the attempts at each, on the schematic at every corner, with the analysis of why the thesis topology does not reach them. `python -m elect.sizing.window --family nmos_l_um=5` sizes another family of the design point and writes nothing. `Ota3(point, name="ota3_tracking", tracking=True)` builds the body-tracking variant, in which MR and M6 are split into halves with their wells on INP and INN, and `python -m elect build` writes its netlist, `cells/ota3_tracking.spice`, without a layout. `study/ota3_tracking.toml` runs the OTA3 benches on it:

    signoff sim study/ota3_tracking.toml cmrr --corner tt --schematic

## Cells

The group cells of OTA3 are drawn from the design point. The areas in this section are from the sign-off run of `signoff run signoff/ota3.toml` from 16:19 to 16:28 UTC on 25 December 2026.

| Cell | Primitive | Stands for | Ports | Area (um2) |
|---|---|---|---|---|
| `ota3_input` | `BulkGroup(finger=4.5, l=1, wells=M1 2, M2 2, MR 2, M6 1, dummies=True)` | M1, M2, MR and M6 with a dummy at each end | O1 O2 N2 IB VDD INP INN VCM VSS | 315.11 |
| `ota3_load_pair` | `Pair(sg13_lv_nmos, finger=1.5, l=2.5, units=(2, 2), pattern="common_centroid", joined=True)` | M3 (A) and M4 (B), gates on G34, placed dABd over dBAd | DA DB G S VSS | 121.58 |
| `ota3_second` | `Mirror(sg13_lv_nmos, finger=1.5, l=2.5, ratios=(1, 1))` | M5 (D1) and M9 (D2), placed dABd | D1 D2 G S VSS | 63.15 |
| `ota3_sink` | `Mirror(sg13_lv_nmos, finger=1.5, l=2.5, ratios=(4,))` | M7, placed dAAAAd | D1 G S VSS | 90.54 |
| `ota3_output_pair` | `Pair(sg13_lv_pmos, finger=2, l=1, units=(4, 1), joined=True)` | M8 (A) and the diode M10 (B), placed dAABAAd | DA DB G S VDD | 51.97 |
| `ota3_resistors` | `ResistorArray(w=0.5, l=17.27, segments=16, resistors=2)` | R1 and R2, 899.9 kOhm each at tt | A1 B1 A2 B2 VSS | 537.89 |
| `ota3_compensation` | `CapacitorArray(w=5.3, l=5.3, counts=(21, 19), rows=6, space=1.44, dummies=False)` | CC1 (0.903 pF) and CC2 (0.817 pF) at tt | T1 B1 T2 B2 | 1887.00 |

The seven groups take 3067.23 um2 side by side, 1180.23 um2 of it without the capacitor array, which lies over the devices in the block. Four more cells draw primitives between their edges in arrangements that the block does not use (a BulkPair on its own, a split BulkPair, a Mirror of three outputs and a PMOS Mirror), so that those are signed off as well.

| Cell | Primitive | Variant | Area (um2) |
|---|---|---|---|
| `bulk_pair_two_fingers` | `BulkPair(w=9, l=1, fingers=2)` | two wells of two fingers | 163.68 |
| `bulk_pair_abba` | `BulkPair(w=9, l=1, fingers=4, split=True)` | A, BB, A wells, the layout that trades area for matching | 206.05 |
| `mirror_nmos_three_outputs` | `Mirror(sg13_lv_nmos, finger=2, l=1, ratios=(1, 1, 2))` | three outputs in one row | 60.88 |
| `mirror_pmos_one_to_four` | `Mirror(sg13_lv_pmos, finger=2, l=1, ratios=(1, 4))` | a PMOS mirror in one shared VDD well | 51.97 |

The edge cells draw each primitive at the low end of its range, where its spaces and areas are tightest: the shortest gate (0.13 um), the narrowest finger that still holds the cell's Metal2 tracks (0.895 um for two tracks, 1.395 um for three), the fewest fingers or units, the shortest and narrowest rhigh segment and the smallest MIM unit. Each is a signed-off cell like the others, so that a change to a primitive that breaks its range shows up in the kit's DRC and LVS of every run. The upper ends draw the same spaces around larger shapes and have no cell of their own.

| Cell | Primitive | Edge | Area (um2) |
|---|---|---|---|
| `edge_bulk_pair_short` | `BulkPair(w=0.895, l=0.13, fingers=1)` | one finger a well at the shortest gate | 76.84 |
| `edge_bulk_pair_abba_short` | `BulkPair(w=2.79, l=0.13, fingers=2, split=True)` | one-finger A wells in ABBA, three tracks | 112.59 |
| `edge_pair_nmos_short` | `Pair(sg13_lv_nmos, finger=1.395, l=0.13, units=(2, 1))` | fewest units of an interdigitated row, dABAd | 31.80 |
| `edge_pair_pmos_short` | `Pair(sg13_lv_pmos, finger=1.395, l=0.13, units=(2, 2), pattern="common_centroid", joined=True)` | fewest units in two rows | 39.15 |
| `edge_mirror_nmos_short` | `Mirror(sg13_lv_nmos, finger=0.895, l=0.13, ratios=(1,), dummies=0)` | a single gate in its ring | 10.61 |
| `edge_mirror_pmos_short` | `Mirror(sg13_lv_pmos, finger=0.895, l=0.13, ratios=(1,), dummies=0)` | a single gate in its well | 3.87 |
| `edge_resistor_short` | `ResistorArray(w=0.5, l=0.96, segments=1, resistors=1)` | one segment at the kit's rhigh minimum | 19.27 |
| `edge_resistors_short` | `ResistorArray(w=0.5, l=0.96, segments=2, resistors=2)` | the shortest segments with their links | 30.94 |
| `edge_capacitor_small` | `CapacitorArray(w=2.4, l=2.4, counts=(1,), rows=1, space=1.76, dummies=False)` | one unit of the smallest side | 12.96 |
| `edge_capacitors_small` | `CapacitorArray(w=2.4, l=2.4, counts=(2, 1), rows=2, space=1.76)` | the smallest units at the least space, with dummies | 258.57 |

`edge_capacitor_small` is extracted without wire resistance (`parasitics = "c"`), because each of its ports is a whole plate with no wire on it, and Magic writes no resistor for it.

Sizes are in um. The cells are listed in `signoff/ota3.toml`, which runs the kit's DRC, LVS against the committed netlists, the LEF check and the `guard_ring_spacing` and `gate_strip_area` faults on them, and `make test` runs the geometry checks below on every built cell. Every cell but `edge_capacitor_small` is extracted with wire resistance (`parasitics = "rc"`).

## Primitives

`BulkGroup` draws sg13_lv_pmos of one unit finger and one gate net, each device in an n-well of its own that is also its body. Its wells are given from left to right as (device, fingers, drain, body), with the gate and source nets of the group, and its ports are named after those nets, so a group cell can carry the nets of its block. Each well holds its own n+ well tie and sits inside a p+ substrate ring on VSS, with a ring bar between neighbouring wells, which are at least 1.8 um apart (NW.b1). A second ring, n+ in an n-well on VDD, always closes around the p+ ring as the thesis does against latch-up, with its well 1.8 um from the wells inside (NW.b1). It adds 1.6 um on each side. Wells that share a body are joined by a Metal2 track over the p+ ring's lower side, and the group refuses bodies whose wells overlap along the row, because they would need that track twice. A device whose drain is the gate net is a diode, and its drain climbs to the gate track inside the cell. A source on VDD is joined to the n+ ring. With `dummies=True` a single finger with gate, source and drain on its well sits at the outer end of the first and the last well. Source, drains and gate leave on Metal2 tracks over the devices: the source and gate at both cell edges, each drain at the edge nearer the middle of its wells (the left one on a tie), and drains whose tracks don't overlap share a track. A diode's drain takes the track above every other track over its wells, so that its climb to the gate track crosses none. A body on the source net is strapped up to the source track. The group refuses a finger too narrow for its tracks, the gate or a drain on VDD, a body on VDD unless the source is, and names that differ only in case, which SPICE does not tell apart.

`BulkPair` is a BulkGroup of two devices A and B with the nets DA, DB, G, S, BA and BB, drawn by it. With `split=True` the wells are laid out as A, BB, A: device B keeps one well in the middle, device A is halved into a well at each end, and the two A wells share their body and drain. `fingers_b` gives B a finger count of its own, and each well is then as wide as its device. It can't be combined with `split`. In the sign-off run of `make test` at 00:14 UTC on 25 December 2026, the pair of `bulk_pair_two_fingers` (then named `ota3_input_pair`) measured 163.68 um2 (14.44 by 11.335 um) against 91.44 um2 (11.24 by 8.135 um) for the same pair drawn without the n+ ring, and `bulk_pair_abba` 206.05 um2 against 114.64 um2. The ring was an option until review case DR18 found that every BulkPair drawn without it failed `guard_rings`, which reads the wells BA and BB as input wells. The pair now always draws it, and `tests/cases/rings_bulk_pair_no_outer.toml` keeps the check's side of that case.

`Mirror` draws one row of single-finger units of one width under a shared gate, with output ratios given as whole unit counts such as (1, 4). Half of each branch is placed on either side of the row centre, and a dummy unit sits at each end. An NMOS mirror is closed in its own p+ substrate ring, so that it passes LU.b when it is checked alone. A PMOS mirror gets one n-well with an n+ well tie. The body port of Mirror and Pair is named after the supply that OTA3 ties it to, VSS for NMOS and VDD for PMOS, so that the geometry checks below can tell a supply well from a bulk-driven one.

`Pair` draws two devices A and B of one model from single-finger units, with their own drains (DA, DB) and gates (GA, GB, or one G when `joined`), a shared source S and the body B. An interdigitated pair is one row mirrored about its centre (dABBAd for two units each, dABBAABBAd for four, dAABAAd for four and one). A common-centroid pair is two rows, the upper one the lower turned about the centre (dABd over dBAd), and the tracks of the two rows are joined by Metal3 straps at the left edge. A placement string such as `dABBAd` or `dABd/dBAd` may be given instead, and is refused when the centroids of A and B differ. When both counts are odd a single row can't share a centroid and is refused, and a common-centroid pair refuses any odd count. Where only one count is odd its middle unit sits at the centre of the row. Dummies sit at each row end with gate, drain and source on S. An NMOS pair is closed in its own p+ ring, a PMOS pair gets one n-well with an n+ tie below the first row.

`GuardRing` draws a closed tap ring around a box, either p+ (Activ under pSD) on the substrate or n+ in an n-well of its own, with contacts all round and Metal1 over all of it. Its parameters are the inner box, the ring width, the kind, the spacing from the box to the ring's Activ, the port name, and optional bars that split the hole into windows (BulkPair puts one between each pair of wells). It refuses a width under one contact row (0.3 um), a p+ spacing under Act.b, an n+ spacing under NW.e + NW.f, and for an n+ ring any window narrower than 2 NW.e + NW.b, where the wells around two sides would come too close. Every ring of the other primitives is drawn through it. A lone GuardRing holds no device and fails sign-off LVS, so rings are signed off inside the cells that use them.

`ResistorArray` draws resistors of rhigh from equal straight segments, each one kit PCell with no bends, joined in series by our own Metal1. The segments are interleaved along one row in mirrored groups, ABBA ABBA for two resistors and ABCCBA for three, so that every resistor sees the same gradient, and with an even segment count all have the same centroid. Within a group the links of the inner resistors nest inside those of the outer ones, so every link stays on Metal1. A dummy segment at each end of the row has both ends tied to the p+ substrate ring, which is the VSS port and the body of every segment. The A end of each resistor leaves on a Metal2 track at the left edge and the B end at the right edge.

A segment of width w and length l (in um) is 1360 l / (w - 0.08) + 160 / w ohm at tt by hand: the kit's rhigh narrows the body by 0.08 um and adds 80 ohm um at each end. For `ota3_resistors` that is 53.12 kOhm a segment and 849.87 kOhm a resistor, and an ngspice `.op` of the netlist (the deck of `tests/test_resistor_array.py`, run at 02:27 UTC on 25 December 2026) gives 849.87 kOhm for each. Note that sign-off LVS merges the segments of each resistor into one device before it compares sizes, and it drops the dummies on both sides, so only `tests/test_resistor_array.py` checks them.

`CapacitorArray` places cap_cmim units of one size, drawn by the kit's cmim PCell, in a grid of `rows` rows. The capacitors take the grid column by column in snake order, up one column and down the next, so that the units of each capacitor are neighbours. A ring of dummy units closes the grid, and any slots left at the end of the grid are dummies too. `dummies=False` leaves both out. Neighbouring units of one capacitor are joined by 2 um straps on TopMetal1 for the top plates and on Metal5 for the bottom plates. The dummies have both plates on VSS, tied by a TopVia1 in every strap between two dummies. Each capacitor's ports are labelled over its first unit, the top plate (T1, T2, ...) on TopMetal1 and the bottom plate (B1, B2, ...) on Metal5. VSS is labelled on both plates of a corner dummy.

The kit allows MIM sides from 1.14 um, but below 2.4 um the PCell draws a top plate 1.26 um wide, which fails TM1.a. So `CapacitorArray` refuses a side under 2.4 um or over 1000 um, a unit over the PCell's 8 pF and more MIM than the 174800 um2 of MIM.gR. The spacing between units must be at least `least_space(w, l)`, which keeps the bottom plates of neighbouring capacitors Mn.e apart (Mn.f once a unit's Metal5 is 10 um wide) and their top plates TM1.b apart. For the 5.3 um unit of `ota3_compensation` this is 1.44 um, and for a 2.4 um unit, whose top plate overhangs the MIM by 0.06 um on each side, it is 1.76 um.

The transistor primitives refuse a finger wider than 10 um or narrower than 0.15 um, a finger under 0.3 um that is not a multiple of 10 nm, a length outside 0.13 to 10 um and any value off the 5 nm grid, with a `ValueError` that names the parameter, its value and the allowed range. Source, drain and gate leave each cell on Metal2 tracks that run over the devices and end at the cell edge, so a finger must hold its tracks: 0.895 um for two tracks and 0.5 um more for each further one. The gate strip above a row is one contact row under a Metal1 strip 0.29 um tall. Over a single gate of 0.31 um or less that strip would hold less than the 0.09 um2 of M1.d, so it is widened about the gate until it holds that area (to 0.32 um for any gate up to 0.3 um), in BulkPair, Mirror and Pair alike. ResistorArray refuses a width outside 0.5 to 10 um, a length outside 0.96 to 100 um (the lower ends are the kit's rhigh minimum), either off the 5 nm grid, and a segment count outside 1 to 64 or a resistor count outside 1 to 4.

## Geometry checks

Extraction can't see a missing ring, and the kit's deck misses some spacings, so four checks of our own run on the drawn GDS:

    python -m elect check build/gds/*.gds

`make test` runs it on every built cell between pytest and the sign-off run, and `make check` runs it alone. It prints one line for each cell and check with the figure it measured, and exits non-zero on any failure, on a missing, empty, garbled or non-GDS file, a file with no top cell or in a database unit other than 1 nm, and a shape on a layer that the kit's layer tables don't name.

| Check | Rule | Figure |
|---|---|---|
| `guard_rings` | every n-well that holds a bulk-driven PMOS lies in the hole of a closed p+ ring on VSS, with no well of another net in the same hole; an input well (INP, INN, or BA, BB of a BulkPair cell) also lies inside a closed n+ ring on VDD | least distance from a well to its p+ and n+ ring |
| `nwell_separation` | n-wells of different nets are at least 1.8 um apart (NW.b1) | least distance and the two nets |
| `substrate_ties` | every point of N+ Activ outside NWell lies within 20 um of a p+ tie in the substrate (LU.b) | largest distance, to 1 nm |
| `wide_metal` | beside a line wider than 0.3 um on Metal1 (0.39 um on Metal2 to Metal5) the space is at least 0.22 um (0.24 um) over a parallel run above 1 um, 0.6 um on Metal1 to Metal5 where width and run both pass 10 um, and 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um | least space for each layer and class |

Nets come from the drawn connectivity (n-well, taps, contacts, metals and vias) and the labels on the metals, never from a cell's name. Two islands that carry the same label but have no drawn path between them are two nets, as they are to the kit's deck, so two VCM wells 1.0 um apart with a tie each and no metal between them fail `nwell_separation` (`tests/cases/nwell_vcm_not_joined.toml`, review case DR15). A well is bulk-driven when it holds a PMOS gate and its net is not VDD, which is why Mirror and Pair name the body of a PMOS cell VDD. `--inputs`, `--vdd` and `--vss` change the net names. A ring counts as closed only when its Activ is, and corners that only touch don't close it.

Nets are named by the labels of the checked top cell alone, as in LVS, so the port labels of a block's group cells don't name the block's nets. The checks are stricter than the kit's deck in two places. The kit flags LU.b only for an N+ shape with no part within 20 um of a tie, while ours wants every point within 20 um. The kit also misses the space between two wide lines (M1.e, Mn.e, M1.f, Mn.f), which ours flags. Both are listed in `signoff/pending` as rows of the kit's deck. The test cases are TOML descriptions in `tests/cases/`, drawn by `tests/cases/draw.py`, and `python tests/cases/draw.py OUTDIR` writes them all as GDS for a run of the kit's deck.
