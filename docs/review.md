# Review table

Each finding of the design review of the plan, with what covers it now or the step of the plan that will build the cover. The second review's cases are in docs/design_review.md.

| id | finding | covered by |
|---|---|---|
| R1 | Magic does not read DigiSub | DigiSub and DigiBnd drawn over one region in layout/stnmos_clamp.py. signoff's lvs of stnmos_clamp in CI fails if VSS and TRIG merge, and `make klvs` in CI fails if KLayout merges them. tests/test_layout.py holds both markers to the same region, with every gate inside it. `make substrate-split` records what each extractor does without each marker (design notes, "What each extractor does with the trigger node"): Magic splits at DigiBnd only, KLayout at DigiSub only. |
| R2 | trigger current measured where the clamp's own currents flow | rail_clamp has no TRIG port and joins the two cells at TRIG (tests/test_schematic.py, test_block_joins_the_two_cells_at_trig). The benches with a sense source between the cells come in step 6 (esd_ramp) and step 7 (power_on, bounce), with the clamp side held at 0 V for the trigger current (second review, case 1). |
| R3 | the 1.2 V stress sits on its limit | R3 and Cgl are in the detector's schematic (tests/test_schematic.py, test_devices_follow_the_plan). The stress figures come with the power_on and bounce benches in step 7. |
| R4 | Mp1's gate capacitance lumped into C | step 4, the detector model with the capacitive divider on the edge, and its test at the sized point. |
| R5 | the sizing data cannot see the rows that bind | step 3 (junction capacitance, the pMOS source-bulk axis to 6 V), step 5 (Mn1 by a direct sweep, closing runs at all corners). |
| R6 | faults caught only by a voided run | step 6, with the crossing measures under may_fail and the error post script. |
| R7 | KLayout LVS passes on a mismatch | `make klvs` judges the deck's log with `fosrail klvs-check` (fosrail/klvs.py). tests/test_klvs.py covers a real mismatch log, a log with both verdicts, a missing folder or log, an empty, cut-off, unreadable or other cell's log, and the command's exit code. The fault mp1_gate_to_vddh that names the target comes with the detector's layout. |
| R8 | the LEF is compared with itself | signoff/rail_clamp.toml names the committed lef/rail_clamp.lef for the block and compares lef/*.lef with build/lef/*.lef. Both stay open (pending) until step 9 writes the LEF. |
| R9 | CI and work units over budget | .ci/run and the Makefile print every step's time, and the README records the CI time of a named run. The tables, benches and their budgets come in steps 3 to 7. |
