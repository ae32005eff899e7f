Design review
=============

The table lists every finding of the design review of the plan (R1 to R13), every case of the second review (cases 1 to 3), the findings of the review of the landed clamp (R14 to R17), the finding made while laying out the detector and the block (R18) the findings of the review of the extracted first cut (R19 to R23) and the findings made while drawing the power-on and bounce benches (R24 to R27) the findings of the review of main at commit 37a766d (R28 to R35), the findings made while building the sizing (R36 to R41), the findings made while building the floorplan (R42 to R44), the findings made while building the layout check and the antenna run (R49 to R51), the finding made while writing the LEF (R52), the finding made while fitting the detector's Verilog-A model (R53), the finding made by the CI run of the datasheet on another machine (R54), the findings of the review of the power-on reset's plan (R45 to R48) the findings made while drawing the power-on reset (R55 to R57), the finding made on the sizing's handling of its design file (R58), the finding made while sizing the power-on reset (R59) and the findings on the power-on reset's slow, deep and mid-length ramps and dips (R60 and R61), with the figure that showed it, its fix, and the test or run that covers it. Where the cover is not built yet, the last column names the row of signoff/pending that keeps the finding open. Severity says what the case would do if it were left in: high when a row or check would pass on a broken design or the silicon would fail, medium when a figure would be wrong or a run would fail where it is seen, and low when it costs run time or budget only.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by

   * - R1
     - The kit's Magic layers read the substrate shield from DigiBnd (16/0) and have no mapping for DigiSub (60/0), while the kit's KLayout LVS cuts the p-well at 60/0 only. A two-tap test cell with 60/0 over one tap came out of Magic as one substrate node, so TRIG would merge into VSS and every extracted ramp would put the 0.7 V source across a short.
     - medium
     - First mended by drawing DigiSub and DigiBnd over one region, which both LVS runs accepted but Magic's resistance extraction did not (R14). The clamp is now an isolated p-well (R10), which both extractors split without a marker.
     - Signoff's lvs and "rc" pex of stnmos_clamp and ``make klvs`` in CI fail if TRIG and VSS merge. ``tests/test_layout.py``: ``test_every_gate_lies_in_the_isolated_well``, ``test_no_substrate_marker_is_left``. ``make substrate-split`` (the design notes, section "The study of the trigger node") shows both extractors short TRIG to VSS without nBuLay.

   * - R2
     - With TRIG held at 0 V on the whole block, the 330 mV, 1 ns bounce charged Mtop's drain junction into the source. The design review's decks gave 21 to 30 uA against the 10 uA row, while the detector alone gave 3 to 9 uA, so no detector sizing could meet the row.
     - medium
     - The trigger-current benches instantiate esd_detector and stnmos_clamp with a 0 V sense source between their TRIG ports, as the paper measured in Fig. 6, and take the positive sense current. rail_clamp has no TRIG port and keeps DRC, LVS, standby and area.
     - ``tests/test_schematic.py``, ``test_block_joins_the_two_cells_at_trig``, holds rail_clamp to its three ports with the two cells joined at TRIG. rail_clamp is laid out with TRIG inside it (``tests/test_layout.py``, ``test_block_holds_one_of_each_cell_and_labels_only_its_ports``), and signoff's drc, lvs, "rc" pex, the standby rows and the area row run on it in CI. The esd_ramp bench joins the two cells through Vsense with the hold source on the clamp's side (``tests/test_ramp_bench.py``, ``test_deck_joins_the_two_cells_through_the_sense_source``), and signoff runs it on the extracted cells in CI. The power_on and bounce benches join the cells the same way, with the hold at 0 V, and signoff runs them in CI on the extracted cells (``tests/test_block_benches.py``, ``test_one_copy_holds_the_clamp_side_at_zero_and_one_leaves_it_free``).

   * - R3
     - At ff_cold and sf_cold VDD_L is 1.32 V, which is the limit of Mn1. With gl tied to VDD_L as in the paper, the design review's decks read 1.319997 V in power_on, and the bounce lifted gl to 1.337 V through Mp2 (still 1.322 V with R2 at 100 Ohm), so bounce_stress_lv fails.
     - medium
     - gl is biased below VDD_L by R2 and R3 and filtered by Cgl. At 1 kOhm, 50 kOhm and 1 pF the decks gave 1.294 V DC and a 1.304 V peak and cut the bounce current to 3.7 uA. The divider draws from VDD_L only, and the standby bench prints that current. The departure from the paper is explained in the design notes, section "The circuit".
     - ``tests/test_schematic.py``, ``test_devices_follow_the_plan``, holds R2, R3 and Cgl in the detector's schematic with their nets. The standby bench prints the divider's current as i_vddl_na at every corner (23.50 uA at tt in the CI run on commit 8dbaa1a), and ``tests/test_standby_bench.py``, ``test_standby_supply_currents_at_tt``, holds it within 3 % of VDD_L / (R2 + R3). R2 and R3 are now one material (rhigh, 4.2 and 48.3 kOhm), at a ratio of 0.92 inside the window that ``studies/gl_window.py sweep`` found (0.902 to 0.938; design notes, section "Power-on and bounce"). signoff judges power_on_stress_lv and bounce_stress_lv at every corner on the extracted cells in CI: 1.215 and 1.227 V at sf_cold in the run of commit 746e935, 7.9 and 7.0 % under the limit. ``tests/test_stress.py`` holds the stress table against every MOS of the schematic netlists and the measures against set voltages.

   * - R4
     - While Mp1 is on, its gate capacitance (about 0.15 pF at 100 um) sits between rc and VDDH, so the 7 V edge lifts rc to 1.4 to 1.75 V in 10 ns. At R1 of 1.2 MOhm and C of 0.3 pF, where least area pushes, a model that adds it to C read 29 to 44 % high at tt and 31 to 62 % high at fs_hot, and the design review's ngspice decks gave 202 ns of on-time against 327 ns predicted.
     - medium
     - The model treats rc as a capacitive divider on the edge and relaxes it through R1 (C + Cg). The divider form of the hold-time equation stands beside the specification's, and C stays at four times Cg or more until a test at the sized point holds the model within 15 % of ngspice at the two weakest corners.
     - fosrail/detector.py solves the ramp this way. ``tests/test_detector.py`` holds both hold-time equations to a hand calculation and to t_gate_ns of the hold_time bench on the extracted detector at every corner (the plain one 2 to 14 % short, the divider form within 2 %), and ``test_gap_steps_by_the_divider`` holds the edge's step to 7 V C / (C + Cg). signoff judges the rows predicted_on_time and predicted_trigger_current on the extracted block at every corner in CI (the design notes, section "The ESD ramp"). The sizing applies the rule on C of four times Cg at every corner (design/rail_clamp.inputs.toml, c_over_cg), and ``tests/test_size.py``, ``test_the_model_holds_within_15_percent_at_the_two_weakest_corners_of_the_sized_point``, holds the model's peak and on-time within 15 % of the schematic bench at the sized point. The rule stays applied; it does not bind at the sized point, where C is 4.7 times Cg at ff_cold.

   * - R5
     - The bounce current is mostly displacement current through Mp2's drain junction (4.1, 8.0 and 11.9 uA at tt for 50, 100 and 150 um in the design review's decks), which the tables did not hold. Mp2's source falls 5.2 V below its n-well, past the tables' 2 V, Mn1 had no table, and the plan named fs_hot as the weakest corner where ss_hot is (24 against 30 mA).
     - medium
     - The tables add junction capacitance per area and perimeter and extend the pMOS source-bulk axis to 6 V with a one-point test at 3 V. Mn1 is sized by a direct sweep, the worst-corner function picks corners, and ``fosrail size`` ends with schematic-level runs of every bench at all five corners that fail on any miss.
     - The tables are built in CI by ``make lut`` at all five corners, with the drain junction per area, per perimeter and per gate edge, and the pMOS's source-bulk axis to 6 V. ``tests/test_lut_tables.py``, ``test_interpolated_point_against_direct_operating_point``, holds an off-grid point of each device at every corner within 1 % of a direct ngspice operating point, the pMOS's at Vbs = 3 V, and ``test_junction_against_the_kit_values`` holds the junction to the kit's values. Mn1 is sized by fosrail/mn1.py, one transient run per corner (``tests/test_mn1.py`` holds its pick in both orders of corners and a hand calculation of TRIG's rise within 30 %). Every worst corner is picked by fosrail/worst.py (``tests/test_worst.py``, unequal figures in both orders), and the fault worst_case_swap must fail that test under signoff's faults check in CI. ``fosrail size`` ends with the closing runs of every bench at every corner and fails on a miss; CI runs it in ``make``.

   * - R6
     - With Mp1 at a quarter width the design review's decks gave 9.1 mA at ss_hot, so the 10 mA crossing never happened and the run was voided, and signoff counts a crash as no catch. t_gate_ns probed the inner net rc, which a layout fault cannot reach unless it is labelled, and the error post script would divide by zero.
     - medium
     - The crossing measures are listed under may_fail, and t_on_ns reads 0 for a peak under 10 mA and the window length for a current that never falls back. t_gate_ns moves to a hold_time bench that no fault uses, probed nets are labelled on metal, and the post script prints a failing 100 % for a missing figure.
     - ``tests/test_layout.py``, ``test_ports_and_probes_are_labelled_on_metal`` and ``test_detector_ports_and_probes_are_labelled_on_metal``, hold the clamp's probes gtop and mid_n and the detector's rc, gl and mid_p on metal. ``tests/test_ramp_bench.py``, ``test_on_time_crossings``, runs the esd_ramp deck with stand-in cells that drive a set current into TRIG: a current just under 10 mA gives 0, one just over gives its short crossing, and one that never falls back gives the 20 us window. t_gate_ns is in the hold_time bench, which no fault uses. ``tests/test_ramp_post.py`` holds the post step to 100 % for a missing, zero or garbled figure and a missing log. The faults mp1_quarter_width and r1_five_percent patch the code that reads the design file, and signoff's faults check plants them in CI, where signoff's spec check misses trigger_current and on_time on measured figures: 8.56 mA at ss_hot and 12.70 ns at fs_hot in the run of commit a33608c (the design notes, section "The ESD ramp").

   * - R7
     - The kit's sg13g2.lvs logs that the netlists don't match and returns normally, and run_lvs.py then exits 0. A target that trusted the exit code would pass the mp1_gate_to_vddh short.
     - high
     - ``make klvs`` judges the deck's log with ``fosrail klvs-check`` and fails unless the log holds the deck's line for matching netlists, and on a missing log or run folder. mp1_gate_to_vddh names this target as well as signoff's lvs.
     - ``make klvs`` in CI on all three cells, and ``tests/test_klvs.py``, which covers a mismatch log, a log with both verdicts, a missing, empty, cut-off, unreadable or foreign log, a log of two runs or of another cell, and the command's exit code. The fault mp1_gate_to_vddh (``tests/faults/mp1_gate_to_vddh.patch``, a Metal1 short from Mp1's gate to the VDDH tap ring) is planted by signoff's faults check in CI, once for signoff's lvs of esd_detector and once for ``make klvs-esd_detector``, and both catch it.

   * - R8
     - ``make views`` wrote ``lef/*.lef``, the committed path, before ``[[rebuilt]]`` compared ``lef/rail_clamp.lef`` with itself, so a stale LEF would never fail.
     - high
     - The LEF is written to ``build/lef``, the library's lef points at the committed ``lef/rail_clamp.lef``, and ``[[rebuilt]]`` compares ``lef/*.lef`` with ``build/lef/*.lef``.
     - ``make lef`` writes ``build/lef/rail_clamp.lef``, ``signoff/rail_clamp.toml`` names the committed ``lef/rail_clamp.lef`` for the block and compares ``lef/*.lef`` with ``build/lef/*.lef``, and signoff's lef and rebuilt checks pass in CI. The planted fault stale_lef widens the VDDL pin's run in the layout script and leaves the committed LEF as it was, and signoff's rebuilt must fail on it.

   * - R9
     - Tables at 25 mV steps and five lengths took 150 s each (25 core-minutes, 3.3 GB as float64), power_on at a 1 ns step took 104 s and 800 MB a run, and high-first about 240 s, in the design review's runs. The first work unit held about four units of work.
     - low
     - Tables at 50 mV and 0.25 V steps with four lengths in float32 (about 270 MB), millisecond benches at 1 us steps away from the edges, standby at other temperatures by direct operating points, and a budget per step within 40 minutes on 8 cores and 55 on 2, measured with taskset. The first unit was cut to the scaffold, the schematics and the stacked clamp's layout with the substrate split.
     - ``.ci/run`` and the Makefile print the time of every step, and the design notes, section "Run times", record the CI time on 8 and 2 cores. The tables are built as the fix sets them, 50 mV and 0.25 V steps, four lengths, float32. Their run time and size are in the design notes, section "Run time and size". The millisecond benches are not drawn yet (fosrail:bench:power_on and fosrail:bench:power_on_high_first).

   * - R10
     - With the rings in the first layout's order (row, p+ guard ring on VSS, n-well ring on VDDH) and nBuLay under the n-well ring's hole, the kit's LVS derives one p-well holding both the trigger taps and the guard ring and joins TRIG to VSS. The isolated p-well study would then end in a false 'tool:' row, and in silicon the well would not be isolated.
     - high
     - The n-well ring goes directly round the row, nBuLay fills its hole and ends 0.5 um short of the ring's outer edge, and the guard ring lies outside the n-well ring, 1.1 um from nBuLay. The nBuLay junction (about 0.85 pF) is not extracted as a device, so the power_on bench must watch TRIG for coupling from VDDH.
     - ``tests/test_layout.py``, ``test_guard_ring_lies_outside_the_nwell_ring_and_closes_round_it`` (with the 0.5 um of NBL.f), and both LVS runs and the "rc" extraction of stnmos_clamp in CI.

   * - R11
     - Nothing in the model depends on Cgl, which costs about 670 um2 at 1 pF, so least-area sizing would remove it. With one material at a ratio of 0.93, the design review's decks put gl's bounce peak at sf_cold at 1.241 V with 1 pF, 1.278 V with 0.1 pF and 1.295 V with 6 fF, so the tool would ship 1.9 % of margin while the design file states 5 %.
     - medium
     - Cgl and the divider's ratio stay inputs until the model holds gl's coupled step, the closing runs hold every row to the stated margin, and the ratio stays between about 0.901 and 0.94.
     - The gl divider is one material at a ratio of 0.92, and Cgl stays at 1 pF: at 0.1 pF ``studies/gl_window.py point 4200 48300 --cgl=1e-13`` (commit 1f3da92) put gl's bounce peak at 1.2695 V at sf_cold, short of the 5 % margin. The bounce model (``fosrail.detector.predict_bounce``) holds gl's coupled step, within 3 % of the schematic's held bounce (``tests/test_bounce_model.py``), but Cgl and the ratio stay inputs of the sizing (design/rail_clamp.inputs.toml), and the closing runs of ``fosrail size`` hold every binding row, bounce_stress_lv among them, to the inputs' margin with its allowance (7.4 % at sf_cold in the CI run of commit eb24951).

   * - R12
     - Patches of ``design/rail_clamp.toml`` carry the first cut's lines in their hunks, so the first re-sizing makes them fail to apply, and a fault that cannot be planted fails CI.
     - medium
     - The faults on Mp1's width and R1 patch the code that reads the design file, and the sizing step is done only when every fault patch applies.
     - ``tests/faults/mp1_quarter_width.patch`` and ``tests/faults/r1_five_percent.patch`` change fosrail/design.py, not the design file, and signoff's faults check applies and plants both in CI. After the sizing rewrote the design file, every fault patch still applied and signoff's faults check caught all five on the sized design (CI run of commit eb24951, 5 of 5).

   * - R13
     - A sweep of all eleven sized variables at three values each is 177,147 ramp runs, about 12 hours on 8 cores.
     - low
     - The benchmark sweeps a slice outside CI (Mp1's width, Mp2's width and R1 at 8 values each, 512 runs, about 2 minutes on 8 cores) and compares it with the tables' sizing of the same slice.
     - ``studies/benchmark_slice.py`` runs the slice outside CI, and the README records its run. A benchmark is not a row of the specification, so it has no pending row of its own.

   * - Case 1
     - With the clamp side of the sense source free, most of what the detector pushes into TRIG can leave through Mn1 instead of the sense source. In the bounce at tt (``python3 studies/run.py studies/free_trigger_node.sp`` on commit bb7feb8 on 2026-12-22), a fault current of 100 uA into TRIG left the largest sense current at 6.52 uA against the 10 uA row, while the node held at 0 V showed 104.0 uA.
     - high
     - The power_on and bounce benches measure itrig_max_ua with the clamp side of TRIG held at 0 V, and keep the free-node runs for v_trig_max_mv and the stress figures.
     - The power_on and bounce benches hold one copy's clamp side at 0 V for itrig_max_ua and leave a second copy free for v_trig_max_mv and the stress figures (``tests/test_block_benches.py``; design notes, section "Power-on and bounce"). signoff judges both rows in CI: 0.28 uA at ff_cold and 9.86 uA at ss_hot in the run of commit a33608c. The study is in the design notes, section "The second review's cases".

   * - Case 2
     - No row limits the current that the gl divider draws from VDD_L or how far below VDD_L it sets gl. In ``python3 studies/run.py studies/gl_divider.sp`` on commit bb7feb8 on 2026-12-22, cutting R3 from 50 kOhm to 1 kOhm raised the VDD_L current at tt from 21.5 uA to 606 uA and cut Mn1's pull-down at 0.1 V from 2.83 mA to 0.30 mA, and no row noticed.
     - high
     - A rule on R2 + R3 and on gl for the sizing and its closing runs, given in the design notes, section "The second review's cases".
     - The divider of one material that replaced the first cut's holds both (52.5 kOhm, gl at 91.8 % of VDD_L or more; design notes, section "Power-on and bounce"). The sizing that must keep the rule is not built yet, and the pending row fosrail:sizing:rail_clamp points to the rule in its reason. The study is in the design notes, section "The second review's cases".

   * - Case 3
     - A divider of VDD_H into a Schmitt trigger of 3.3 V devices trips where the divided voltage reaches an nMOS threshold, which moves with temperature and process. Scaled to trip at 2.75 V at tt (``python3 studies/run.py studies/por_threshold.sp`` on commit bb7feb8 on 2026-12-22), the rising threshold runs from 2.18 V at fs_hot to 3.10 V at sf_cold, a spread of 0.92 V against the window of 0.40 V (2.55 to 2.95 V).
     - medium
     - Resizing cannot mend this. The divided VDD_H is compared with a temperature-compensated reference built from the kit's bipolar devices (VBE plus a scaled delta-VBE) within the 2 uA quiescent limit, and the hysteresis is made in the comparator.
     - Built: the power-on reset compares its divided VDD_H with its own reference of two pnpMPA at 1 to 8, and its comparator switches the divider's tap for the hysteresis (design notes, section "The power-on reset"). VREF moves by 0.9 to 4.0 mV from -40 to 125 C at every corner (studies/por_budget.py on the tree of commit a091230), and the sized design releases at 2.726 to 2.766 V over the five corners (tree of commit b11d3d0). signoff runs the rows at every corner and over 20 mismatch samples in every CI run, and ``fosrail stretch-check por`` fails on a miss. The study of the plain divider is in the design notes, section "The second review's cases".

   * - R14
     - A review of the landed clamp: with parasitics = "rc", Magic's resistance extraction of the marker layout joined TRIG and VSS through resistors of 0.05 and 0.64 Ohm, lvs reported that Magic changed the circuit, and no netlist was written, so no bench could run on resistance.
     - high
     - The isolated p-well of R10. signoff/rail_clamp.toml sets parasitics = "rc" for every cell, so every bench runs on resistance and capacitance.
     - Signoff's pex of stnmos_clamp with "rc" in CI, and ``make substrate-split``.

   * - R15
     - A review of the landed clamp: R1 simulated at 274 kOhm against 250 kOhm and R3 9.5 % high, because the length formula counted half of rhigh's width offset (the r3_cmc model's xw was left out). rppd had the same fault in the other sense, 1.1 % low on Rg.
     - medium
     - The formula counts the subcircuit's offset and the model's xw (the design notes, section "The circuit").
     - ``tests/test_passives.py``: ``test_every_passive_within_one_percent_at_tt``, and ``test_old_width_offset_misses``, which shows the old formula 9.5 % off on R1 and just past the 1 % limit on Rg.

   * - R16
     - A review of the landed clamp: each drain had one contact column on 2.16 um of diffusion and a 0.26 um Metal1 column, and the VDDH and VSS Metal2 bands were fed from the right end only (the VDDH band alone about 12 squares of Metal2, about 1 Ohm end to end).
     - medium
     - Two contact columns a drain under 0.62 um of Metal1, Metal2 and Via1 along every column, Metal3 bands, and Metal4 supply straps whose pins cover the whole row (the design notes, section "Current paths").
     - ``make wiring`` in CI prints the resistance from each port to the nearest and farthest finger, and ``tests/test_wiring.py``, ``test_supply_spread_against_hand_count``, holds the VDDH spread to a count of squares. ``tests/test_layout.py``, ``test_supply_pins_run_along_the_whole_row``.

   * - R17
     - A review of the landed clamp ran a layout probe, a seeded draw of 20 single-shape changes to the clamp's GDS, each run through signoff's drc and lvs. It found five changes that pass every check: a drain's SalBlock removed, every SalBlock removed, one trigger tap removed, a trigger tap's pSD removed, and one side of the guard ring removed. The probe's drawing script is kept outside the repository, so only the replanting of those five is here.
     - medium
     - ``fosrail layout-check`` holds the clamp to a closed, contacted p+ guard ring on VSS and n-well ring on VDDH round every gate, SalBlock of at least 0.6 um across every drain's finger on both sides, and a p+ trigger tap on TRIG within 0.5 um of each side of every group (the design notes, section "The layout check"). Each of the five is a patch of the clamp's layout script under tests/faults.
     - ``make layout-check`` runs on every cell in CI, and signoff's faults check plants each of the five (salblock_one_drain_side, salblock_every_drain, trigger_tap_missing, trigger_tap_psd_missing, guard_ring_side_missing) and the check fails on each (CI run of commit 27487f0, 18 of 18 faults). ``make layout-survivors``, outside CI, draws the five from their patches, where signoff's drc, lvs and "rc" pex and the KLayout LVS still pass every one and the layout check fails every one (run on commit 5e662cc in this checkout). ``tests/test_layout_check.py`` holds each limit one grid step past it.

   * - R18
     - The block's standby figure at tt moved between 0.0116 and 0.0124 nA over six sign-off runs in this checkout on 2026-12-22, all on the layout committed as 8dbaa1a. Magic's resistance extraction writes the same devices, resistors and capacitors on the same nets each run but orders each net's network differently, and ngspice gives each netlist its own figure to four digits.
     - medium
     - None needed for the rows, which hold by three orders of magnitude or more. A comparison with the figure must allow a few per cent. The design notes, section "The figure's resolution", record it.
     - ``tests/test_standby.py``, ``test_estimate_against_extracted_signoff_figure``, holds the hand estimate within a factor of 1.5 of each CI run's figure, wide enough for the spread and narrow enough for a factor of 2.

   * - R19
     - A third simulation ran every bench of the first cut on the landed cells extracted with resistance and capacitance (the CI build of commit 8c6d89c, five corners) beside the schematic netlists. At ss_hot the held bounce current was 4.42 uA on the schematic and 9.05 uA on the "rc" netlist, against the 10 uA row. TRIG's wiring in the detector has 17 fF to mid_p, 4 fF to gl and 3.5 fF to VDDH, and with those capacitors deleted the figure returned to 4.3 uA. A sizing that closes at schematic level would report 55 % of margin on a row that holds by 9.5 %.
     - high
     - The floorplan routes TRIG away from mid_p and VDDH and shields it with VSS where it must pass them, and the design file carries an extraction allowance for each row, measured from each sign-off run, which the sizing's margins include.
     - The bounce bench runs on the extracted cells in every sign-off run. On the floorplan, TRIG runs along the top of the devices to a riser beside the p+ ring and under the VSS plate, and its wiring in the detector's rc netlist has 6.07 fF to mid_p, 2.71 fF to gl and 0.66 fF to VDDH, against 12.82, 3.03 and 2.89 fF beside the clamp (``make wiring``, fosrail.wiring.couplings). The bounce current is 4.40 uA at ss_hot and at most that at every corner (CI run of commit eadcbf1), against 7.13 uA on the first sizing, and extraction adds 1.41 uA to it against 5.19 uA on the first cut. The sizing's inputs carry the allowances measured on that floorplan by ``studies/allowance.py`` (R39). ``tests/test_wiring.py`` holds the reader with hand-written netlists, and its plate count against the rc netlist at VDDH and VSS within 20 %.

   * - R20
     - The isolated p-well is the kit's isolbox device, which neither extractor writes (the kit's KLayout LVS needs its recognition marker, and Magic has no such device). At the first cut's n-well ring (75.5 by 21 um outside) it is 0.79 pF from TRIG to VDDH at 3.3 V and 27 C and draws 1.7 nA from VDDH to the substrate at 3.6 V and 125 C, so the standby, power-on and bounce benches left out a junction that moves with VDDH. Drawing it into the schematic would break signoff's lvs. Sized from the well's own box (73 by 18 um) the model read 16 % low, because it takes the outer box of the isolation.
     - medium
     - Every bench that holds the clamp adds the kit's isolbox between TRIG, VDDH and VSS, sized by one function from the outer edge of the drawn n-well ring.
     - The standby bench holds the isolbox, sized by ``fosrail.isolation.isolbox_size`` (the design notes, section "Standby current"). ``tests/test_isolation.py``: ``test_isolbox_is_the_outer_box_of_the_drawn_ring`` holds the size to the NWell ring of the built GDS, ``test_every_bench_deck_ties_an_isolbox_to_the_clamp`` fails a bench deck in build/benches that holds the clamp without it, with three failing cases in ``test_check_fails``, and ``test_first_cut_ring_alone`` reproduces the 0.79 pF and 1.7 nA. ``tests/test_standby_bench.py``, ``test_isolbox_share_against_the_isolbox_alone``, holds the bench's isolbox share at ff_cold and 125 C within 5 % of the isolbox alone. The ESD ramp, power-on and bounce benches get it when they are drawn (fosrail:bench:esd_ramp, fosrail:bench:power_on, fosrail:bench:bounce), and the same test fails them without it.

   * - R21
     - The block is 6997 um2, and the detector takes 4618 um2 of it, mostly C and Cgl beside the clamp with empty space round them. The kit's own I/O clamp spends 5903 um2 on its clamp parts. The MIM lies above everything the clamp draws, and no rule of the kit's deck keeps it off active or thick-oxide devices. A first draft of the floorplan kept the pins for abutment in the pad ring, but the kit's ring cells carry their buses on Metal3 to TopMetal2 across every cell, where the plates would lie.
     - low
     - C and Cgl stand over the clamp's row on a Metal5 plate at VSS, the detector's devices stand in a short row beside it, the area model counts the block's outline, and the block is placed inside the pad ring on its core side with the LEF blocking the plates' layers.
     - Built: the block is 3484 um2 in the CI run of commit eadcbf1, with drc, lvs and "rc" pex passing for every cell and the kit's KLayout LVS matching (design notes, section "The block"). ``tests/test_area.py`` holds the model on the outline against the drawn first cut, a recorded variant and signoff's area of every cell, and holds that R1 and C cost area only once they pass the rows. ``tests/test_layout.py``, ``test_detector_lands_on_the_clamps_straps_and_covers_the_clamp``, holds the plate and the legs. The LEF that blocks the plates' layers stays open as rail_clamp:lef.

   * - R22
     - Three checks could not fail. ``make`` rendered the cell schematics into the committed xschem/ folder before pytest ran, so the staleness test compared two fresh renders. ``corners.Corner.lib_lines`` left out cornerMOSlv.lib, so a deck with Mn1 written through it had no model for Mn1, beside two other ngspice runners. And when an operating point fails Newton, gmin and source stepping, ngspice 45 falls back to a transient operating point and reports success: the standby bench on the "rc" netlist at sf_cold and -40 C printed -27.7 uA that way, and signoff only notes the fallback and judges the figure.
     - high
     - The build renders into build/xschem and never over the committed sheets, and CI fails when it leaves xschem/ changed. One ngspice runner with one writer of the .lib lines, which fails on the fallback and names the run. The standby bench converges without the fallback at every corner and temperature on the schematic and "rc" netlists.
     - ``tests/test_schematic.py``: ``test_committed_schematics_are_the_built_ones`` compares xschem/ with build/xschem, and ``test_a_stale_sheet_is_reported`` shows the comparison failing on a stale sheet (tests/cases/stale_schematic). ``.ci/run`` fails when the build leaves xschem/ changed. fosrail/spice.py is the one runner, of the tables, the passives, the standby estimate, the studies and the tests, and ``spice.corner_lines`` the one writer of the .lib lines (``tests/test_spice.py``, ``test_corner_lines``, and ``tests/test_scripts.py``, ``test_study_decks_take_the_corner_lines_from_the_one_writer``). ``tests/test_spice.py``, ``test_transient_operating_point_fallback_fails``, shows the runner failing on the fallback (tests/cases/transient_op_fallback.sp). ``tests/test_standby_bench.py``, ``test_bench_converges_at_every_corner_and_temperature``, runs the standby bench at the five corners at 27, 125 and -40 C on the schematic and "rc" netlists of each CI build and fails on a fallback. The study of eleven extractions behind the bench's iteration limit is in the design notes, section "Standby current".

   * - R23
     - A second layout probe (a seeded draw of 20 changes on the flattened detector, and directed cases) found three changes that pass signoff's drc and lvs and the kit's KLayout LVS: the left side of the detector's p+ ring round Mn1 and Mn2 removed, the left side of its n+ ring round Mp1 and Mp2 removed, and C's TopMetal1 plate removed inside the kit's capacitor cell, which leaves 840 of its 841 Vmim landing on nothing. A layout check that took ring widths and SalBlock offsets from the layout scripts' constants would pass when a fault changes one of them (SALBLOCK_GAP = 0.5 draws no ballast at all).
     - high
     - ``fosrail layout-check`` covers every ring of every cell, the drains' SalBlock, the trigger taps, nBuLay and every Vmim under TopMetal1, with limits of its own stated once in the design notes and written once in fosrail/layout_check.py, never read from the layout scripts. Each probe survivor is a patch of its layout script and a fault in signoff/rail_clamp.toml.
     - signoff's faults check in CI plants detector_pring_side_missing, detector_nring_side_missing and mim_top_plate_missing, and the layout check fails on each (CI run of commit 27487f0, 18 of 18 faults). ``tests/test_layout_check.py`` takes each ring of each cell away whole and cuts each with a slit of one grid step, and ``test_salblock_short_by_one_step_fails`` fails a SalBlock 0.595 um long, which a check that read SALBLOCK_GAP back would not.

   * - R24
     - The bounce's operating point at vdd did not converge at sf_cold on signoff's deck of the extracted cells: Newton, gmin stepping and source stepping failed, ngspice fell back to a transient operating point and reported success, and the two copies' mid_p settled at 1.31 and 2.06 V. signoff only notes that fallback, so the rows would have been judged on an unsettled node.
     - high
     - Every bench's post step (``fosrail post BENCH``) fails the run when its log shows the fallback or is missing. The bounce bench puts rshunt = 1e14 Ohm from every node to ground, the largest decade that converged in all 50 trials of ``studies/bounce_op_trials.py``; it pulls mid_p down at the cold corners and moves the bounce current by 0.54 % at sf_cold (design notes, section "Power-on and bounce").
     - ``tests/test_settled.py`` fails a log with the fallback or no log for every bench's post step. ``tests/test_block_benches.py``, ``test_bounce_starts_settled``, runs the operating point on the extracted cells at all five corners and holds TRIG, gl and the two copies' mid_p. signoff runs every bench with its post step in CI.

   * - R25
     - With both supplies at 0 V, the power_on deck's operating point settled with the free TRIG at -1.2 V and 32 mA circling through Mn1's drain junction and the isolbox, with no current from either supply. The held sense current was unaffected, so power_on_current would have passed on the false state.
     - medium
     - The power_on and VDDH-first benches start every inner net at 0 V with .nodeset.
     - ``tests/test_block_benches.py``, ``test_power_on_starts_at_rest``, runs the operating point on the extracted cells at all five corners and fails when any probed net lies 1 mV or more from 0 V or the free copy's sense current reaches 1 nA.

   * - R26
     - The bounce current depends on the time step on the edge. Resolved to 0.01 ns at ss_hot on the extracted cells (``studies/bounce_edge.py``, commit 324ec9d), it jumps to 10.85 uA 3 ps after the ramp's corner, past the 10 uA row, and reads 9.00 uA a quarter of the way up, against the bench's 9.07 uA with steps of 1 ns.
     - medium
     - Taken further in R29: a largest step alone does not resolve the peak, which moves with the step and the method, and the bench now resolves the edge's corners with breakpoints.
     - See R29. ``tests/test_block_benches.py``, ``test_bounce_current_on_ten_picosecond_steps``, keeps the 10 ps run as a listed miss (expected to fail), with the converged figure in its reason.

   * - R27
     - While VDD_L is low, nothing holds TRIG, and the free node rises until Mbot's source junctions carry the current from VDDH: 464 mV at sf_cold in power_on and up to 546 mV in VDDH-first (sign-off run of commit 746e935). That forward-biases the emitters of the stack's lateral NPN at nanoamperes, and the kit has no model of that bipolar device, so its collector current is not simulated. No row judges v_trig_max_mv.
     - medium
     - None yet. A path from TRIG to VSS that works without VDD_L would close it; the plan has none, and no row asks for it. The figure is printed by all three benches and written down in the design notes, section "Power-on and bounce".
     - Not covered by a check: v_trig_max_mv is printed by power_on, bounce and power_on_high_first in every sign-off run, and no test or row holds it.

   * - R28
     - signoff refused the esd_ramp deck for trigger_current, on_time, predicted_on_time and predicted_trigger_current, because the deck never uses {vdd}, and asked for a reason in each row. The locked rows gave none, so they went on pending as 'tool:' rows and a judge of our own (``make esd-ramp``, fosrail/rows.py) stood in for them and for the faults on Mp1 and R1. signoff was right: the gap was the locked file's.
     - medium
     - The locked rows carry the reason (the ramp strikes an unpowered chip, so no supply of the corner feeds the circuit), copied into signoff/ from the lock. The 'tool:' rows, the stand-in, its judge and their tests are removed. mp1_quarter_width and r1_five_percent are faults with fails = "spec:trigger_current" and "spec:on_time". ``fosrail bench`` only runs a bench at the corners and prints its figures.
     - signoff judges all five esd_ramp rows at every corner in CI, 14 of 14 spec items met in the run of commit a33608c (22.09 mA at ss_hot, 263.2 ns at fs_hot, prediction errors 0.63 % and 12.2 % at sf_cold), and its faults check catches mp1_quarter_width at 8.56 mA and r1_five_percent at 12.70 ns. ``tests/test_ramp_post.py``, ``test_bench_prints_each_corner_figures_and_judges_no_row``, holds ``fosrail bench`` to printing a 19.9 mA peak at every corner without a verdict, and ``test_bench_fails_when_a_run_fails`` to failing on a broken run.

   * - R29
     - The bounce bench stepped at most 1 ns across its 1 ns edge and read 9.065 uA at ss_hot on the extracted cells. The largest current comes 3 ps after the ramp's lower corner, an overshoot of some 10 ps, and bounded only by a largest step that peak moved with the step and the method (trap 10.85, 10.03 and 9.87 uA at 10, 2 and 0.5 ps; gear 10.36, 10.57 and 9.97 uA). The row held by 1.4 %, not by the 9.4 % that the bench reported.
     - high
     - The bench keeps the specification's linear 1 ns edge with sharp corners and writes it as PWL breakpoints, every 0.25 ps for 50 ps after each corner and every 10 ps along the edge and for 1 ns after it (``fosrail.bounce.edge_pwl``). The rest of the 5 us is unchanged.
     - ``studies/bounce_edge.py`` on commit feb2fcb at ss_hot on the extracted cells: 9.8556 uA at 0.25 ps and 9.8554 uA at 0.1 ps with trap, 9.8555 and 9.8552 uA with gear, within 0.003 %; it fails beyond 0.5 %. signoff's run of commit a33608c reads 9.856 uA at ss_hot, and ``tests/test_block_benches.py``, ``test_signoff_bounce_figure_is_resolved``, holds signoff's figure within 1 % of a run of the same netlists at 0.1 ps in every CI run. ``test_the_bounce_edge_is_linear_with_breakpoints_at_its_corners`` holds the deck's edge, and ``tests/test_bounce_edge.py`` the breakpoints and blends of ``edge_points``. The bounce model reads 11 to 17 % low against the resolved figure; ``tests/test_bounce_model.py`` keeps the resolved comparison as a listed miss.

   * - R30
     - A fourth layout draw (seed 20261224, 20 single-shape changes per cell on the layouts of commit 37a766d) caught 6 of 20 on the clamp, 5 of 20 on the detector and 2 of 5 directed detector cases. Two new survivors matter: the pSD over the top side of the detector's p+ ring round Mn1 and Mn2 deleted, and the nSD or the EXTBlock over one contact head of R2 deleted inside the kit's rhigh cell.
     - high
     - The two survivors go on signoff/pending as fosrail:layout_check rows, replanted by ``make layout-survivors``. The layout check must cover each ring side's implant and compare each kit PCell that the layout holds with a fresh draw of the same parameters.
     - The layout check requires pSD over every part of a p+ ring, and compares each kit PCell cell of the file with the kit's draw of its stored parameters. signoff's faults check plants detector_pring_psd_missing and rhigh_head_implant_missing and the check fails on each (CI run of commit 27487f0, 18 of 18 faults). Neither extractor changes R2 without its head implant (rhigh w=0.5u l=1.2u in both), so its electrical effect is not measured.

   * - R31
     - KLayout stores each PCell's parameters in the GDS, and an editable layout that reads the file with the kit's library loaded rebuilds those cells. A check that reads the layout that way finds C's TopMetal1 plate and the rhigh head's implant again after they were deleted inside the PCell's cell, so the two survivors could never leave the list.
     - high
     - The layout check reads the GDS as stored, in a layout of its own that restores no PCell, and draws the references into a second layout. A test case deletes one shape inside a PCell cell of a written file and must fail. The survivor script plants such cases inside the PCell's own cell.
     - The layout check reads the file with klayout.db in the project's venv, where no kit library is loaded, and refuses to run where one is; fosrail/pcell_reference.py draws the references under klayout -zz and refuses to run without the library. ``tests/test_layout_check.py``: ``test_a_shape_deleted_inside_a_kit_cell_fails`` deletes one nSD shape inside R2's rhigh cell of a written file, ``test_a_kit_cell_made_plain_shapes_fails`` makes that cell a plain cell, and ``test_the_reference_refuses_a_reader_without_the_kit_library`` runs the reference under klayout -b. The faults mim_top_plate_missing and rhigh_head_implant_missing delete inside the PCell's cell in the layout script and keep it the kit's PCell with its parameters, and the check fails on both (CI run of commit 27487f0, 18 of 18 faults).

   * - R32
     - About half of the extracted bounce current at ss_hot is TRIG's wiring capacitance to mid_p, gl and VDDH, which neither the design file nor the tables hold, so a Verilog-A model fed from them alone reads about 50 % low. Mn1 has no table, and OpenVAF compiles closed-form laws that cannot read tables.
     - medium
     - ``fosrail model`` fits closed-form laws for Mp1 and Mp2 per corner to the tables and for Mn1 to a direct ngspice sweep, takes TRIG's couplings from signoff's extraction of the detector, and is compared with the extracted detector at every corner.
     - ``make model-check`` in CI runs the ESD ramp, bounce and power-on benches with the model in place of the extracted detector at every corner and fails on any miss that signoff/pending does not list (run named in the design notes, section "The detector's Verilog-A model"); ``tests/test_model.py`` holds the compiled laws to the fitted ones and the committed cards to the built ones.

   * - R33
     - ``signoff sim`` rewrites spec/values.csv and spec/table.md but leaves report.json, so a datasheet made after a partial run prints its figures under the last full run's commit and verdict. A committed datasheet that nothing compares with a later run goes stale while CI stays green.
     - medium
     - Every figure and the verdict come from one run, and the generator fails where report.json and values.csv disagree. CI renders the datasheet on every run, and a test fails when the committed copy's figures differ from the render by more than 1 %.
     - ``make datasheet`` in CI after sign-off; ``tests/test_datasheet.py``: ``test_a_report_and_values_that_disagree_fail``, ``test_the_runs_commit_must_be_recorded_after_the_run`` (the commit that ``make signoff`` records beside the run must be newer than its report) and ``test_the_committed_datasheet_holds_the_renders_figures``.

   * - R34
     - The views were one item: the LEF with its pins, OBS, tests, committed copy and rebuilt comparison is about three hours with its CI runs, the datasheet needs a renderer, pictures, plots and four tests, and the Verilog-A model a fitter besides the model and its comparison.
     - low
     - Three items in this order: the LEF, then the Verilog-A model, then the datasheet after the floorplan.
     - All three are built: the LEF (R8, R52), the Verilog-A model (R32, R53) and the datasheet (R33), each with its own tests and CI step.

   * - R35
     - With each corner of the bounce's edge rounded by a 20 ps blend, the peak converges at 9.32 to 9.35 uA, but that figure depends on the blend's width, since at the sharp corner it is higher (about 9.9 uA). A response faster than the blend is filtered out, and the row would pass because of the stimulus chosen.
     - medium
     - The bench keeps the specification's sharp-cornered edge, resolved by breakpoints (R29). The blended figure is a note beside the judged one, never the row's figure.
     - ``studies/bounce_edge.py`` on commit feb2fcb gives the blended figure, 9.3378 uA with trap and gear, beside the judged 9.8556 uA, and the design notes, section "Power-on and bounce", give it as a note. The bench's edge is held linear with sharp corners by ``tests/test_block_benches.py``, ``test_the_bounce_edge_is_linear_with_breakpoints_at_its_corners``.

   * - R36
     - Drawn at sizes that the least-area search may choose, three layouts failed: an R1 that reaches past the capacitors left its VDDH drop beyond the detector's Metal4 straps (signoff's lvs: port VDDH lacks one rhigh end), a clamp folded in fingers over about 23 um made its Metal3 power bands over 10 um wide with a 0.4 um gap (M3.f), and an Mn1 shorter than Mn2 left Mn2's upper Via1 without Metal2 (M2.c1). Found by drawing 13 variants through signoff's drc and lvs while building the area model.
     - high
     - The detector's straps run on under R1's VDDH drop, the clamp's bands take the wider gap when they pass 10 um, and Mn2's drain Metal2 reaches its own diffusion's top. No bounding box moved, and the first cut's GDS was unchanged (XOR of every layer empty).
     - The sized design passes signoff's drc, lvs and "rc" pex and ``make klvs`` in CI. The 13 variants were run once by ``studies/area_model.py`` and copies outside CI, not in CI.

   * - R37
     - The PCell snaps each finger to the 5 nm grid, so a width that the fingers do not divide on the grid draws another total: Mp1 at 155 um in six fingers drew 154.98 um, and the kit's KLayout LVS failed on it while signoff's lvs passed.
     - high
     - The sizing takes only finger counts that divide the width on the grid.
     - ``tests/test_size.py``, ``test_even_fingers_keep_the_finger_width_within_bounds_and_on_the_grid``; ``make klvs`` matches every cell of the sized design in CI.

   * - R38
     - Mn1's sweep with the isolbox and the detector's 10 uA read TRIG's rise 1.4 to 1.5 times lower than the extracted first cut, because TRIG is also the bulk of Mtop, whose drawn drains are wider than the kit's subcircuit assumes: 97 uA into TRIG at ss_hot extracted against 25 uA on the schematic. At a 25 mV target it would have chosen 3 fingers where the extracted block needs 4.
     - medium
     - Each copy of the sweep takes 110 uA during the edge (design/rail_clamp.inputs.toml, extra_ua), the detector's 10 uA and the clamp's extracted junction current. A single finger is left out, since the detector's gate bar cannot contact it.
     - ``fosrail size`` in CI: two fingers hold TRIG within 43.0 mV at ss_hot against the 50 mV target. The extracted free bounce on the sized design is not compared with the sweep by any test.

   * - R39
     - The sizing's offsets for extraction are the first cut's. On the sized design the extracted bounce current is 7.13 uA at ss_hot, where the closing runs, schematic plus the first cut's 5.19 uA, expected 8.16 uA, since the narrower pMOS pair carries less wiring capacitance to TRIG. The trigger current lost 0.41 mA to extraction against 0.44 mA, and the on-time 5.9 ns against 3.7 ns.
     - low
     - The allowances are measured again from the sign-off run of each new layout and the design sized again. On the floorplan this took two measurements. Sized with the first cut's allowances, the design's bounce current was 4.97 uA at ss_hot (commit d269640). Sized again with the allowances measured on it, its on-time held 14.5 % on the extracted block against the 15 %, since extraction took 3.5 ns off it where 2.0 ns had been measured on the earlier design (commit 8d66597). Measured once more, R1 rose from 141 to 142 kOhm and the on-time held 15.3 % (commit da9a113).
     - The sign-off runs of commits d269640, 8d66597 and da9a113 in this checkout (14 of 14 spec items each). No test compares the inputs' allowances with a later run, so a design sized on allowances of another can miss its margin by a little, as the second did; the limits themselves held by 14.5 % or more.

   * - R40
     - In power-on, the free TRIG rises while VDDH is still under Mn1's threshold, before gl can turn Mn1 on: on the extracted cells it reaches 495 mV at sf_cold on the sized design, against 464 mV on the first cut, since Mn1 is now 10 um against 20 um. The sizing's criterion for Mn1 is the bounce only, and no row judges TRIG's voltage.
     - low
     - None: at -40 C the lateral NPN's base-emitter junction passes negligible current at 0.5 V, and a wider Mn1 moves the peak little, since Mn1 is off at that point of the ramp. It is recorded so that the reset and the crossings study can look at it.
     - The power_on bench prints v_trig_max_mv at every corner in every sign-off run; no row or test judges it.

   * - R41
     - The standby bench's operating point on the extracted sized block at ss_hot and -40 C, a crossing that tests/test_standby_bench.py holds, fell back to a transient operating point in the CI run of commit afa7407 (i_vddh_na read -37968) and converged in the runs of commits eb24951 and 8b3ba8b on the same layout. Magic numbers the pieces of a net in a different order from run to run, and 22 extractions of the sized block gave four orders, one of which failed. mid_p and mid_n hang between devices that pass femtoamps at -40 C, on pieces joined by ohms of wiring, so Newton's matrix is near singular there. Nodesets, pivtol, klu and gmin factors each only moved the failure to another order or corner. The first cut converged in all three of its orders.
     - medium
     - The standby bench sets rshunt=1e17, a shunt of 1e-17 S from every node to VSS, which moved the standby figures of one of those orders by under 0.1 % at 27 and 125 C at every corner. With it all 15 corners and temperatures converged in each of the four orders of the sized block and the three of the first cut (a study of 22 and 8 extractions by ``signoff extract``, outside CI); without it the one order fails again.
     - ``tests/test_standby_bench.py``, ``test_bench_converges_at_every_corner_and_temperature``, on the extraction of each CI run. No test holds every order, since Magic chooses it.

   * - R42
     - The fault mp1_quarter_width narrows Mp1 to a quarter in the code that reads the design file and keeps its fingers, so the floorplan's Mp1 of 130 um in 26 fingers became 26 fingers of 1.25 um. The detector's bands, placed within the shortest device, had no room, and the fault's build failed ("no Via1 fits"), which sign-off counts as no catch. With a least band of 0.4 um the bands reached past the short fingers and left Metal2 stubs of 0.13 um2 against M2.d's 0.144 um2.
     - high
     - A band is at least 0.4 um tall and may reach past a finger too short to hold two, each column's Via1 stand in the part of its finger nearest its band, and every column's Metal2 is at least 0.6 um long. Only the fault draws such fingers, since the sizing keeps them at 5 um or more.
     - signoff's faults check in the CI run of commit eadcbf1: the fault builds and misses trigger_current at 11.19 mA at ss_hot. A build of the fault's sizes passed signoff's drc and lvs, by hand, outside CI.

   * - R43
     - On the floorplan the block's outline is set by the clamp's row, so many candidates of the search share one area, and the order among them chose the design. With the narrower pair first, the search took Mp1 and Mp2 at 90 um each, whose bounce current the closing runs put at 5.42 uA at ss_hot, against Mp2 70 um and 4.53 uA with the narrower Mp2 first (two `fosrail size` runs in this checkout on the inputs of commit 8d66597 before its tie order).
     - medium
     - Of equal areas the search takes the narrower Mp2, whose drain junction sets the bounce current, then the narrower Mp1, then the shorter R1, and of equal areas for one pair the shortest R1, so that C grows while it costs nothing.
     - ``fosrail size`` in CI writes the committed design file. ``tests/test_size.py``, ``test_of_equal_outlines_the_narrower_mp2_goes_first_in_either_order``, holds the order of ties in both orders, and ``test_finger_pairs_match_each_count_with_the_fewest_no_taller_of_the_other`` the finger counts that the search tries.

   * - R44
     - On the floorplan's design (Mp2 in 14 fingers) the bounce model reads 3.3 % (ff_cold) to 3.9 % (ss_hot) under the held bounce of the schematic detector with 1 ns steps, past the band of -1 to +3 %, though it lies within that band of the resolved edge that the bounce bench uses at every corner.
     - low
     - None: the bench judges the resolved edge, and the closing runs judge the schematic bench, not the model.
     - ``tests/test_bounce_model.py``: ``test_model_against_the_held_bounce`` is a listed miss at all five corners, and ``test_model_against_the_resolved_held_bounce_of_the_sized_design`` passes at all five.

   * - R49
     - An antenna fault drawn as Metal1 on Mp1's gate net cannot be caught by the kit's deck in this layout. Mp1's gate bar is Metal1 inside the n+ ring, so any Metal1 that leaves it joins VDDH, and the deck counts a layer only where it already joins the gate at that layer's step: 22,500 um2 of Metal1 on R1's rc head, about 430 times Mp1's gate area, gave no violation, since it reaches Mp1's gate only at Metal3.
     - low
     - The fault mp1_gate_antenna draws its antenna on Metal2, from the stub that joins Mp1's gate bar to the rc wire, with twice Ant.b's ratio over Mp1's gate area, computed from the design file's Mp1 so that it holds after a new sizing.
     - signoff's faults check in CI: ``make antenna-esd_detector`` fails with 156 violations, Mp1's 26 gates at a cumulative ratio of 400.47 from Ant.b_Metal2 to Ant.b_TopMetal2 (CI run of commit 27487f0; the ratio from the report of a patched copy of commit 0c089c8).

   * - R50
     - The first draft of the fault detector_pring_psd_missing looked for the pSD of the ring's top side inside a box computed in floating point that equalled the shape's own box, found nothing to delete, and the layout check passed the copy, which would have read as a missed fault.
     - low
     - The detector's layout faults that delete shapes search a box 10 nm wider than the shape and raise an error when they find none, or another count than the one they expect, so that such a fault's build fails instead of drawing the cell unchanged. The clamp's faults subtract an area or skip a drawing step, which cannot come out empty.
     - signoff's faults check in CI builds every layout fault and the layout check fails on each (CI run of commit 27487f0, 18 of 18 faults).

   * - R51
     - The kit's antenna deck merges its rule values so that its default file overrides a file given with --drc_json: a file with every antenna limit at 0 gave the same empty report as the kit's limits. A user who tightened a limit that way would get the kit's limit without a word.
     - low
     - The target runs the deck with its own values, which are the kit's. The study of the ratios (studies/antenna_ratios.py) runs a copy of the deck whose default values set the limits to 0, outside the repository's tree in build/studies.
     - ``studies/antenna_ratios.py`` reports every gate of every cell (the design notes, section "The kit's antenna deck").

   * - R52
     - A LEF that obstructs every metal of the block over its outline, which the block needs so that no chip wire passes over TRIG or the capacitors' plates, closed in every pin: the VDDH and VSS straps stopped 3.3 and 1.2 um inside the left side of the outline and 2.3 and 0.2 um inside the right, and VDDL was a 1.3 by 0.46 um Metal2 stub in the middle of the block, under the Metal5 plate. A router could have reached none of them.
     - medium
     - The block's layout script runs the Metal4 straps out to both sides of the outline and VDDL's Metal2 along the gap between the clamp and the detector's row to the right side, away from TRIG's riser, and the pins cover them. The LEF obstructs each metal over the whole outline except a halo of the layer's widest spacing round each pin, where only the block's own metal is obstructed, and the writer fails on a pin that reaches no side of the outline.
     - ``tests/test_lef.py``: ``test_obs_leaves_each_pin_a_way_in_from_the_outline``, ``test_a_pin_just_past_the_spacing_of_the_side_fails`` and ``test_a_pin_just_within_the_spacing_of_the_side_is_reached``, ``test_openroad_routes_every_pin_from_the_die_edge`` (OpenROAD routes all three pins from the die's edge with no violation) and ``test_openroad_cannot_route_a_pin_closed_in_by_the_obs`` (with VDDL as the old stub, global routing fails).

   * - R53
     - With TRIG's wiring as the only extracted part, gate charges from the tables' pre-layout devices and leakage fitted by its difference below 1 uA, the model read the held bounce 14 to 18 % low at every corner. mid_p followed VDDH by 0.38 of the step against 0.61 in the extracted detector, because mid_p's own wiring (12.9 fF to VDDH) was missing and the pre-layout overlaps held it to rc and gl, and mid_p's operating point lay 0.26 V off at ff_cold.
     - medium
     - The model takes the wiring capacitance between every two of the detector's nets from the extraction, fits the gate charges to operating points of the devices as the extraction netlists them (pre_layout=0), and fits the quiet region's leakage by its ratio down to 0.1 pA.
     - ``make model-check`` in CI, which fails on a bounce current more than 10 % off sign-off's at any corner.

   * - R54
     - The test that holds the committed datasheet to each render allowed every figure 1 %. The CI run of commit 36dfab7 on another machine of this kind rendered the standby current at ss_hot and 27 C as 0.003284 nA against the committed 0.003386 (3.0 % apart) and failed, though nothing in the design had changed. That figure is a few picoamperes and spreads by up to 7 % between sign-off runs, as Magic numbers each net's resistor nodes differently (design notes, section "The figure's resolution").
     - low
     - The test allows 10 % on the two rows of the standby current at 27 C, a little over the spread seen, and keeps 1 % on every other figure of the page, the standby current at 125 C among them. Two more failures of the same test followed and are mended the same way: the page listed the power-on reset's pending rows, whose changes changed its length (CI runs of commits a091230 and fe2a0cd), and now lists only the clamp's; and the test read the digits of a device's name in the wiring table as a figure (X47.d against X54.s, which Magic numbers afresh in each extraction, CI run of commit 4383f2d), and now reads only numbers that stand alone.
     - ``tests/test_datasheet.py``: ``test_a_standby_figure_at_27c_may_spread_by_ten_percent_and_no_further_in_either_order``, ``test_the_open_items_leave_out_the_other_blocks_rows``, ``test_a_device_name_is_no_figure_but_the_figure_beside_it_is`` and ``test_the_committed_datasheet_holds_the_renders_figures`` in every CI run.

   * - R45
     - The trip's budget left out the reference core's own offset, its largest mismatch term: with the plan's sketch, 1 mV at the core's nMOS pair moved VREF by 8.1 mV and the trip by 18 mV, and 20 seeds spread the trip over 2.613 to 2.971 V.
     - high
     - The budget carries the core's offset times VREF's gain as its own term (design notes, section "The power-on reset"), and the core's devices were sized from the 20-seed spread at tt: in exploration runs of 2026-12-24, on the hand values before the first cut, the nMOS pair M1 and M2 at 16/20 um and the pMOS mirror at 2/40 um took the sigma of the release from 39.7 mV (4/10 and 1/20 um) to 16.7 mV. Sign-off's 20 samples on the first cut's values (tree of commit a091230) read 2.7218 to 2.8146 V, sigma 24.3 mV. ``fosrail size por`` carries the trip's mismatch as a model, the core's offset times VREF's gain R2 / R1 + 1 / ln 8 and the comparator's, over the divider's ratio, with the divider's own, and holds three sigma inside each threshold's window at every corner; on the sized design (tree of commit b11d3d0) it gives 22.5 mV against 25.2 mV for sign-off's samples, 2.678 to 2.775 V.
     - signoff runs rising_threshold_mismatch over 20 fixed seeds at tt in every CI run, and ``fosrail stretch-check por`` fails on a sample outside 2.55 to 2.95 V (``tests/test_stretch.py`` holds the check). ``tests/test_size_por.py``, ``test_the_mismatch_model_against_signoffs_samples``, holds the model within 25 % of the samples' sigma.

   * - R46
     - A start-up that fails on the fast ramp or after the dip passes every row but one: without a start-up the reference stays at picoamperes after a ramp from 0 V, yet an operating point at full supply lands in the running state.
     - high
     - por_ramp and por_iq start every node at 0 V (tran with uic and no initial condition), and por_iq is read on the ramp's plateau, never from an operating point. por_ramp prints zeros for a RESET_N that is never released, which fail every row but reset_held_low.
     - ``tests/test_por.py``: ``test_without_its_start_up_the_reset_is_never_released_at_any_corner`` applies tests/faults/por_no_startup.patch (Ms1 removed) to a copy and holds v_rise_v and t_delay_us at 0 at all five corners. por_fast and por_dip print reset_pulse_us = 0 for a RESET_N that is never released and count a dip only after a release before it, and signoff's faults check plants the same fault in a copy, where `make por-check` must report both rows unmet (signoff/por.toml, por_no_startup_fast and por_no_startup_dip).

   * - R47
     - The release delay moves the rising threshold and was not in its budget; measured from v_rise_v itself, t_delay_us would be zero by construction.
     - medium
     - t_delay_us runs from the comparator's buffered output ok, which por_ramp probes as v(x1.ok), to the release of RESET_N. The slope times the delay is the budget's fifth term per corner, and the comparator's trip is set below 2.75 V by its mean over the corners. The budget study found a sixth, the comparator's own lag on the ramp (25 to 30 mV), which ``fosrail size por`` adds to its predicted release (30 mV); its predicted release lies 2.0 to 5.1 mV above ngspice's over the benchmark's slice.
     - signoff's por_ramp at every corner in CI; ``tests/test_por.py``, ``test_the_ramp_bench_on_the_built_netlist_gives_signoffs_figures``, reruns the deck on the built netlist at tt and fs_hot.

   * - R48
     - The quiescent budget held only at tt: the reference's and the comparator's PTAT currents draw about 2.2 times their tt share at fs_hot.
     - medium
     - The budget is stated at fs_hot, where the PTAT branches peak. por_iq prints the current of each branch beside the total. ``fosrail size por`` predicts the current at every corner as the divider's share plus six copies of the core's current and holds it under the architecture's goal of 1 uA; the sized design draws 0.949 uA at fs_hot (tree of commit b11d3d0), with the divider at 0.41 uA there.
     - signoff's por_iq at every corner in CI, judged by ``fosrail stretch-check por``; ``tests/test_por.py``, ``test_the_branches_of_por_iq_add_up_to_its_total``, holds the four branches within 2 % of the total at every corner.

   * - R55
     - The comparator's first sheet took its output from the side of vdiv. Below about 1.2 V its tail was starved, the output stage's nMOS was off, the current-source load pulled the comparator's output to "good", and RESET_N was released at 1.22 V at tt in an exploration run.
     - high
     - vref drives the side that feeds the output stage, so a starved pair leaves the output (lowv) high, which means "supply low". ok, the inverse, charges the delay.
     - reset_held_low at every corner in CI, judged by ``fosrail stretch-check por``.

   * - R56
     - Between the start-up's flip and full headroom (VDD_H of about 0.9 to 1.5 V), VREF lies below the divided VDD_H, so a working comparator reads "good" on an invalid reference. At fs_hot an exploration run released RESET_N at 0.90 V.
     - high
     - refbad holds Cd empty until VREF drives Mv2 past the pull-up Mpu1 and Mpu2, whose current is not the core's (R60); por_iq counts it under i_rest_ua.
     - reset_held_low at every corner in CI; the 20 mismatch samples cover the release too, since a release below the window would read under 2.55 V.

   * - R57
     - The first start-up pulled the mirror's gate p to VSS and sensed the core by a copy of p's current, so the kick itself flipped the latch at VDD_H = 0.5 V while the core stayed at picoamperes, and the reference never started at any corner. Before that, the latch's sense node followed VDD_H to half its value through the sense device's junction, so the latch never engaged.
     - high
     - Ms1 lifts g, the nMOS pair's gate, and no longer p. The latch that sensed the core is gone (R60): Ms1 is on while the validity hold reads VREF as not up.
     - ``tests/test_por.py``: ``test_with_its_start_up_the_reset_is_released_in_the_window_at_every_corner`` and ``test_without_its_start_up_the_reset_is_never_released_at_any_corner``.

   * - R58
     - ``fosrail size rail_clamp`` wrote the design file before its checks. With least_ohms of the gl divider lowered to 5 kOhm in a copy of the inputs, it wrote R2 as 400 Ohm of rhigh, 0.025 um long against the kit's 0.5 um, and only then failed in the schematic step; with trigger_current's margin raised to 0.9, it wrote the design file and then failed its closing runs at ss_hot. Either left a design file that no longer met the specification in place of the good one.
     - high
     - The inputs are refused before any search where R2, R3, Rg or the least R1 would fall under rhigh's or rppd's least length. The sized values go to a candidate in the run folder (build/size/candidate.toml), which must load as a design file that the kit can draw; the closing runs build and judge the candidate, and the design file is written only when they pass. A failed sizing names the row, corner and figure and says that it kept the design file. Run by hand on the tree of commit f083430 with the margin of 0.9: the closing runs missed trigger_current at ss_hot (37.47 mA with the allowance against 38 mA with the margin) and the design file stayed as it was, in 55 s.
     - ``tests/test_size_safety.py``: both cases of the inputs, the miss in the closing runs (which keeps the file and leaves the candidate), closing runs that pass (which write it), and a candidate that cannot be drawn. The search and the closing runs are stood in for there, since a real run would build over the checkout's build folder.

   * - R59
     - por_ramp stepped at 1 us at most, so the release delay, a few microseconds against its least of 5 us, was read from points 1 us apart. On a candidate of the sizing at fs_hot the delay read 5.64 us, and 6.72 us after a 4 % longer Rd; at steps of 0.2, 0.1 and 0.05 us the same deck read 6.44, 6.44 and 6.43 us, and the release 10 mV lower.
     - medium
     - por_ramp steps at 0.2 us at most, within 0.1 % of 0.1 us on the delay; a run takes about 10 s instead of 2. The first cut's figures of the tree of commit a091230 were taken at 1 us and say so in the design notes.
     - The closing runs of ``fosrail size por`` and sign-off's por_ramp in every CI run use the deck's own step; ``studies/por_benchmark_slice.py`` compares the equations with the same deck over 64 points.

   * - R60
     - Slow ramps at 125 C and dips under 1 V: leakage set the start-up latch and the validity hold before the core ran.
     - high
     - The hold's pull-up has its own current; refbad drives the start-up.
     - por_slow, por_deep, corner ff_hot.

   * - R61
     - Ramps of 20 to 500 us: the pull-up's channels drew refbad below VSS, and RESET_N was released early at tt and 125 C.
     - high
     - Cv, 0.12 pF from VDDH to refbad.
     - por_mid, and por_slow's held-low rows.
