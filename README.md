# fosrail

fosrail sizes, draws and signs off a power-rail ESD clamp for the 3.3 V pad ring of IHP SG13G2 chips. The clamp is the substrate-triggered stacked-nMOS clamp with an RC detector of Ker, Chen and Hsu ("Design on Power-Rail ESD Clamp Circuit for 3.3-V I/O Interface by Using Only 1-V/2.5-V Low-Voltage Devices in a 130-nm CMOS Process", Section III), ported to the kit's 1.2 V and 3.3 V devices. A 3.3 V power-on reset with brown-out follows as the second block.

The block is one library of three cells, each with an xschem schematic rendered from the design file and a layout drawn by a KLayout script that reads the same file. Sign-off's DRC, LVS and extraction with resistance pass for all three, the kit's KLayout LVS matches all three, and so do the project's layout check and the kit's antenna deck (section "Layout check and antenna rules").

| cell | ports | layout |
|---|---|---|
| esd_detector | VDDH VDDL VSS TRIG | the kit's PCells in rows, Metal4 supply straps along the edge that meets the clamp |
| stnmos_clamp | VDDH VDDL VSS TRIG | our own multi-finger stack in an isolated p-well, which is the trigger node |
| rail_clamp | VDDH VDDL VSS | the clamp, with C and Cgl over it on a Metal5 plate at VSS and the detector's devices in a row above it; the VDDH and VSS pins are the clamp's Metal4 straps, run out to both sides, and VDDL is on Metal2 at the right side |

The cells' sizes and areas are in the design notes, section "The block".

The standby bench (xschem/standby.sch, rendered from a template) holds the block on its supplies at every corner, with the kit's isolbox standing in for the junctions of the clamp's isolated p-well, which the extraction leaves out. Both standby rows are met, and the design notes, section "Standby current", give the figures with their runs.

The ESD ramp bench (xschem/esd_ramp.sch) drives VDDH from 0 to 7 V in 10 ns and measures the trigger current that the detector pushes into the clamp's trigger node, held at 0.7 V, and how long it stays above 10 mA. The hold-time bench (xschem/hold_time.sch) gives the time at which Mp1's gate closes. signoff runs the ramp at every corner on the extracted cells and judges the rows trigger_current, on_time, trigger_mismatch, predicted_on_time and predicted_trigger_current, all met. The ramp strikes an unpowered chip, so its deck has no corner supply, and the locked rows say so in their reason. `fosrail bench BENCH --netlist ...` runs a bench at every corner on chosen netlists and prints its figures, and judges no row. `fosrail predict rail_clamp` prints what the detector model predicts per corner from the tables and the design file: the peak trigger current, the on-time, and the hold time by the specification's equation and by its divider form. The design notes, section "The ESD ramp", give the figures, the model's error and what it leaves out.

The power-on and bounce benches (xschem/power_on.sch, bounce.sch) hold the detector and the clamp in two copies: one with the clamp's side of TRIG held at 0 V, whose sense current is the trigger-current figure, and one with TRIG free, held only by Mn1, which gives the largest TRIG voltage and the stress figures. The VDDH-first bench (xschem/power_on_high_first.sch) holds only the free copy. The stress figures take the largest |Vgs|, |Vgd| or |Vgb| of every MOS of both cells over the transient, from one table (fosrail/stress.py) that a test holds against the schematic netlists. The bounce's supply edge is the specification's linear 1 ns step with sharp corners, written as PWL points that are breakpoints, every 0.25 ps for 50 ps after each corner and every 10 ps along the edge and for 1 ns after it, so that the overshoot of the extracted cells at the lower corner is resolved. signoff runs the three benches at every corner on the extracted cells and judges the rows power_on_current, bounce_current, the four stress rows and the two VDDH-first stretch rows, all met. Each bench's post step (`fosrail post BENCH`) fails a run whose operating point fell back to a transient one, and the bounce's also prints the detector model's bounce current and its error. `fosrail predict rail_clamp` prints that bounce prediction per corner. The design notes, section "Power-on and bounce", give the figures and margins, the window of the gl divider's ratio, and what is still thin.

`fosrail size rail_clamp` sizes the block. From the lookup tables and the detector model it chooses Mp1's and Mp2's widths, lengths and fingers, R1 and C, Mn1 by a direct ngspice sweep, and the folding of the clamp's 300 um, for the least block area that meets every binding row at every corner with the margins of design/rail_clamp.inputs.toml (15 % on trigger current and on-time, 5 % on the rest), counting each row's extraction allowance measured on a sign-off run. It writes design/rail_clamp.toml, which says so, with the predicted figures per corner, and ends by running every bench at schematic level at every corner on the new sizes, failing on any miss with the row, the corner and the figure. The inputs file holds what no row sizes (the clamp's total width, an estimate from the paper's Table III, Cgl and the gl divider) with its reason. The sized block is 3484 um2, with C and Cgl over the clamp, against 6142 um2 for the first sizing, whose capacitors stood beside it, and 6997 um2 for the first cut (signoff's area in the CI runs of commits eadcbf1, 8b3ba8b and 7cc39f4), and the design notes, section "The sizing", give the method, the sized values and every row's margin with their runs.

The sizing reads the devices from lookup tables: `make lut` (`fosrail lut`) simulates the kit's sg13_hv_nmos and sg13_hv_pmos over Vgs, Vds, Vsb and four lengths at each of the five corners of the specification, with the sheet resistance of rhigh and rppd and the MIM capacitance per area and perimeter, and stores them in build/lut. fosrail/lookup.py interpolates in them and refuses a point off the grid or a table of another corner or kit. The design notes, section "Lookup tables", give the grid and the accuracy against direct ngspice runs. `fosrail passives` simulates every resistor and capacitor of the design file alone in ngspice and fails when one is more than 1 % off its value, and `fosrail standby` gives a hand estimate of the standby current at tt from unit devices. signoff/pending lists everything that is not met or not built yet.

## Set-up

Two commands do the whole set-up, from the project's root:

```
make          # builds the lookup tables, sizes the block, builds schematics, netlists, testbench decks and layouts from source, runs the layout check, writes the block's LEF, runs the kit's antenna deck, the kit's KLayout LVS and sign-off, then fits the detector's Verilog-A model, compares it with sign-off's figures, renders the datasheet, and sizes, draws and signs off the power-on reset at schematic level
make check    # all of the above, then the tests; CI runs this
```

Both make a venv in build/venv (from Python 3.11 where the machine has it) and install the package there. CI (.ci/run) also makes a fresh HOME with an .xschem folder, prints the time of every step, and fails when the build leaves xschem/ changed.

The project needs these tools on PATH: `signoff` (the sign-off command), xschem, KLayout with its Python module, Magic, Netgen, ngspice 45, OpenVAF (for the detector's Verilog-A model) and OpenROAD (for a test of the LEF), with the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk). The Makefile sets PDK=ihp-sg13g2 and KLAYOUT_PATH for the kit's PCells itself.

## Sign-off

`signoff run signoff/rail_clamp.toml` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and CI accepts it too. Any SIGNOFF FAIL fails CI. With the LEF written, rail_clamp's run has nothing left on the pending list and ends in SIGNOFF PASS (CI run of commit 9d4ae21). `signoff run signoff/por.toml` signs off the power-on reset at schematic level and ends in SIGNOFF OPEN (section "The power-on reset"). The rows that signoff/pending still holds are the power-on reset's spec check, sizing and layout, the crossing runs, and the later releases' SCR option and SKY130 port, so the project is not finished and no release is cut.

The kit's KLayout LVS runs beside it (`make klvs`). run_lvs.py exits 0 even when the netlists differ, so the target judges the deck's log instead (`fosrail klvs-check`), and fails on a missing run folder or log, a log cut off before its end, and any log without the deck's line for matching netlists.

After sign-off, `make wiring` prints the resistance from each port of every cell to its nearest and farthest device terminal, read from the netlists that sign-off extracted with resistance. For the detector and the block it also gives TRIG's wiring capacitance to mid_p, gl, VDDH and VSS, and to every net together.

signoff/rail_clamp.toml also lists the project's planted faults, each a patch under tests/faults that sign-off applies to a copy of the project. mp1_gate_to_vddh, a Metal1 short from Mp1's gate to VDDH in the detector, must fail both signoff's lvs and the kit's KLayout LVS. mp1_quarter_width and r1_five_percent narrow Mp1 to a quarter and cut R1 to 5 % in the code that reads the design file, and signoff must then miss trigger_current and on_time on the ESD ramp's measured figures. worst_case_swap swaps min and max in the worst-corner function, and its own test (tests/test_worst.py) must then fail. The layout faults are patches of the layout scripts. guard_ring_open leaves a gap in the clamp's p+ guard ring, and the ten survivors of the layout probes each leave out or delete what signoff's checks do not read, so `fosrail layout-check` must fail on every one of them. narrowed_spacing brings two Metal1 columns of the clamp 0.17 um apart, which signoff's drc must fail, and mp1_gate_antenna draws a long Metal2 antenna on Mp1's gate, which `make antenna-esd_detector` must fail. stale_lef widens the VDDL pin's run in the block's layout script and leaves the committed LEF as it was, which signoff's rebuilt must fail.

## Layout check and antenna rules

`fosrail layout-check CELL GDS` (`make layout-check` on every cell, in the build) reads a cell's GDS as stored and fails, naming the cell, the layer and the place, on what DRC and LVS do not see: a gate outside a closed, contacted p+ or n+ ring on its supply, a drain of the clamp without its SalBlock ballast on both sides, a group of fingers without a trigger tap on each side, nBuLay that does not fill the isolated well's hole, a Vmim off its plate, and a kit PCell cell that differs from the kit's own draw of its stored parameters. Its limits are its own, in the design notes, section "The layout check". signoff runs no antenna rules, so `make antenna` runs the kit's antenna deck (run_drc.py --antenna_only) on every cell, and `fosrail antenna-check` fails on any violation and on a missing or cut report. `make layout-survivors`, outside CI, draws each layout probe's survivor from its patch and runs signoff's drc, lvs and pex, the kit's KLayout LVS and the layout check on it.

## The LEF

A chip team places rail_clamp from its LEF abstract, lef/rail_clamp.lef. It holds CLASS BLOCK, the outline (80.06 by 43.52 um), the three pins with their direction and use (VDDH and VDDL POWER, VSS GROUND, all INOUT) on the metal where the layout labels them, and obstructions over every metal that the block draws, Metal1 to TopMetal1, so that no wire of the chip passes over the detector or the capacitors' plates. Each pin runs out to the outline, where the pad ring's buses reach it: VDDH and VSS are 5.9 um Metal4 straps across the whole width, reachable from both sides, and VDDL is a 0.5 um Metal2 run at the right side. TopMetal2 is free over the block. The file follows the kit's own macro LEF files and names only layers of the kit's tech LEF, which OpenROAD reads first.

The LEF is generated, never edited. `make lef` (`fosrail lef`) writes build/lef/rail_clamp.lef from the block's GDS and its symbol (xschem/rail_clamp.sym gives each pin's dir and use), and `make lef-update` copies it over lef/rail_clamp.lef, which is then committed with the layout change. signoff judges the committed file against the layout (lef) and compares it with the one just written (rebuilt), so a layout change that leaves it stale fails CI. tests/test_lef.py holds the LEF to the GDS, places the block with OpenROAD in a small floorplan (tests/cases/place_block.tcl), which must give back its size, class and pins as written, and routes every pin from the die's edge (tests/cases/route_block.tcl). The design notes, section "The LEF", say how the obstructions are drawn and what is not shown yet.

## The datasheet

doc/datasheet.md is the block's datasheet: its function and symbol, the pins with their supply ranges and places, the corners, every row of the specification with its figure at each corner, the worst corner and its margin, plots of the ESD ramp, the bounce and the power-on, the fastest supply ramp that the block tolerates, the layout with its area, strap widths and wiring resistance, and what is still open. Every figure comes from one sign-off run, which the page names with its commit, date and verdict line.

`make datasheet` (`fosrail datasheet rail_clamp`, after sign-off) renders build/datasheet/rail_clamp.md with its images in build/datasheet/datasheet/. It reads report.json and values.csv of the run in build/signoff/rail_clamp and fails where they disagree or where either is missing or garbled, and it runs the plots and the supply ramps itself on the netlists that the run extracted. CI renders it on every run, and a test fails when a figure of the committed copy differs from the render by more than 1 %, so after a change that moves a figure, `make datasheet-update` copies the render and its images into doc/ to be committed.

## The detector's Verilog-A model

A chip team that simulates a whole pad ring can use the detector as one behavioural model instead of its transistors and their extraction. models/esd_detector.va has the ports of esd_detector (VDDH, VDDL, VSS, TRIG) and holds R1 and C, Mp1 and Mp2 in series into TRIG with Mp2's body effect, the gl divider with Cgl, Mn1 and Mn2, the junctions of mid_p and of Mp2's drain to the n-well, and the wiring capacitance between every two nets of the extracted detector. models/esd_detector.lib holds its model card at each corner of the specification, one .lib section per corner. Both are committed, so no build is needed to use them. Compile the model with OpenVAF and load it in ngspice like this:

```
openvaf models/esd_detector.va -o esd_detector.osdi

* in the deck: one corner's card, and the detector as an OSDI instance (its name starts with N)
.lib /path/to/models/esd_detector.lib tt
Ndet VDDH VDDL VSS TRIG esd_detector_card
.control
pre_osdi /path/to/esd_detector.osdi
...
.endc
```

The sections are named tt, ss_hot, ff_cold, fs_hot and sf_cold, as the specification's corners are; load the section of the corner that the rest of the deck simulates, at its temperature. The detector's inner nets can be probed as v(ndet#rc), v(ndet#mid_p) and v(ndet#gl) (inside a subcircuit x1, v(n.x1.ndet#rc)).

`fosrail model rail_clamp` (`make model`, after sign-off) fits the cards: the transistors' laws per corner to the lookup tables (Mn1 to a direct ngspice sweep), the gate charges to operating points of the devices as the extraction netlists them, the passives from the design file at the corner's sheet resistance and capacitance, and the wiring from sign-off's extraction of the detector. It prints each law's largest error over the bias range that the benches visit and writes build/model/esd_detector.lib, and `make model-update` copies it over the committed one; a test fails when the two differ by more than 1 % in any parameter. `make model-check` runs the ESD ramp, bounce and power-on benches at every corner with the model in place of the extracted detector and the extracted clamp, and holds the peak trigger current, the on-time and the bounce current within 10 % of sign-off's figures of the same run and the power-on current under its row's limit. The design notes, section "The detector's Verilog-A model", give the laws, the errors and what the model leaves out.

## The power-on reset

The second block, cell por (ports VDDH, VSS and RESET_N), is a 3.3 V power-on reset with brown-out on VDD_H, judged at schematic level in this release. It carries its own reference: two of the kit's vertical pnp (pnpMPA, one against eight) set a PTAT current through R1, and VREF = VEB + (R2 / R1) delta-VEB sits near 1.18 V, within 0.9 to 4.0 mV from -40 to 125 C at every corner. A comparator holds a divided VDD_H against VREF, and RESET_N is released through an RC delay and a Schmitt trigger and asserted again at once. A validity hold keeps RESET_N low, and the delay empty, until VREF is up: two long pMOS with their gates at VSS pull its node high by a current of their own (67 to 182 nA at the corners, from studies/por_validity.py on the design file of commit 240dc8a), a capacitor of 0.12 pF from VDD_H (Cv) holds the node up while VDD_H rises and those pMOS draw their channels' charge from it, and only VREF, through an nMOS, pulls it low, so a reference left in its leakage state is not read as valid. While the hold is on, a start-up lifts the reference out of its zero-current state; it draws nothing once VREF is up. A comparator with no tail current is not relied on: leakage can hold its output at "supply good" (on the design before commit 240dc8a, a dip to 0.6 V went unseen at tt, as the commit 1cf9a93 records), and below the level where the reference runs it is the validity hold that keeps RESET_N low, and that asserts it after a dip that stops the reference. The benches cover supply ramps from 0 V of 10, 20, 50, 100, 200 and 500 us and of 1, 3, 10 and 100 ms, and dips from vdd to 2.2, 1.0, 0.6 and 0 V, at the five corners of the limits and at ff, 125 C and 3.0 V. Every row of these benches is met: on each ramp RESET_N stays low from VDD_H = 1.0 V until its one release, and after each dip the release waits until VREF has recovered (sign-off run of the tree of commit 71cbddf).

`fosrail firstcut por` (`make por-firstcut`) works out a first cut from design/por.inputs.toml by hand equations, on direct ngspice sweeps of pnpMPA's VEB against current and temperature, and of rhigh, cap_cmim and the Schmitt trigger at each corner. `fosrail size por` (`make por-size`) searches the bias current, the divider's current and Cd on those equations for the least device area that holds every row with its margin at every corner, with a mismatch model of the trip, and writes design/por.toml only after the closing runs of por_ramp, por_iq, por_fast and por_dip at every corner pass (por_slow, por_deep and por_mid run at sign-off only); a failed sizing keeps the design file. `make por` sizes, renders xschem/por.sch and its benches from the design file (the sheet's template is laid out by scripts/draw_por.py), netlists them, runs `signoff run signoff/por.toml`, and then `fosrail stretch-check por`.

| bench | stimulus | figures |
|---|---|---|
| por_ramp (xschem/por_ramp.sch) | VDD_H from 0 V to vdd in 1 ms with every node at 0 V, held 0.5 ms, down to 0 V in 1 ms | v_rise_v and v_fall_v where RESET_N crosses half of VDD_H, hyst_mv, t_delay_us from the comparator's output ok to the release, v_out_max_v from 1.0 V to 50 mV below the release |
| por_iq (xschem/por_iq.sch) | the same ramp's plateau, 1.3 to 1.5 ms | i_vddh_ua, and the divider's, the reference's, the comparator's and the rest's current |
| por_fast (xschem/por_fast.sch) | VDD_H from 0 V to vdd in 10 us with every node at 0 V | reset_pulse_us from VDD_H = 1.0 V to the release, 0 when RESET_N is never released |
| por_dip (xschem/por_dip.sch) | the 1 ms ramp, then down to 2.2 V in 1 us, held 10 us, back in 1 us | reset_asserted, 1 only for a release before the dip and RESET_N under 0.3 V in it, and t_release_after_us |
| por_slow (xschem/por_slow.sch) | VDD_H from 0 V to vdd in 3 ms, then in 10 ms and in 100 ms, each held 0.5 ms and down in 1 ms | v_rise, v_fall and v_out_max of each ramp, read as in por_ramp, and its releases, counted as in por_mid |
| por_deep (xschem/por_deep.sch) | the 1 ms ramp, then down to 1.0, 0.6 or 0 V in 1 us, held 10 us, back in 1 us, and 400 us later down in 1 ms | for each bottom: asserted (RESET_N under 0.3 V with VDD_H at 1 V or more), release_us after the return, trip_at_release_v, VREF at the release times the divider's ratio, and v_fall |
| por_mid (xschem/por_mid.sch) | VDD_H from 0 V to vdd in 10, 20, 50, 100, 200 and 500 us with every node at 0 V, each held 300 us | for each ramp: v_out_max, RESET_N's highest from 1.0 V to 50 mV below the last release, and releases, RESET_N's rises past half of VDD_H from VDD_H = 1.0 V, with one for a RESET_N already above it there |

Every row of signoff/por.limits.toml is stretch in this release, and signoff's spec check cannot judge an analog block with no binding row, so the run ends in SIGNOFF OPEN with por:spec on signoff/pending. stretch-check holds every stretch row to its limits from sign-off's values.csv and fails CI on a miss that signoff/pending does not list. The first cut (tree of commit a091230, with the ramp bench's steps of 1 us then) met every row of por_ramp and por_iq at all five corners. The sized design (sign-off run of the tree of commit 71cbddf, at the five corners and ff_hot) releases at 2.726 to 2.764 V, falls at 2.557 to 2.610 V, waits 6.2 to 19.8 us and draws 0.50 to 0.99 uA, its reset pulse on the 10 us ramp is 25.7 to 41.3 us and every dip to 2.2 V asserts RESET_N; the 20 mismatch samples read 2.687 to 2.774 V. On every ramp from 10 us to 100 ms, RESET_N stays under 45 uV from VDD_H = 1.0 V until it is released, once. On the 3, 10 and 100 ms ramps it releases at 2.675 to 2.732 V and falls at 2.556 to 2.610 V. Every dip to 1.0, 0.6 and 0 V asserts RESET_N, which is released 6.6 to 35.5 us after the return, the rising trip that VREF sets at that release is 2.806 to 3.108 V, and the falling threshold 400 us later is 2.557 to 2.610 V. The fault por_no_startup leaves the start-up device out of the sheet, and signoff's faults check must see both rows of por_fast and por_dip fail in the planted copy. The crossings outside the corners and the layout are not built yet. The design notes, section "The power-on reset", give the circuit, the first cut, the sizing with every row's margin, the trip's budget per corner, the mismatch, the current per branch, VREF against temperature, the headroom at 2.2 V and the start-up's margin.

## Benchmark of the sizing

`build/venv/bin/python studies/benchmark_slice.py --jobs 8` compares, outside CI, the sizing from the tables with a brute-force ngspice sweep of one slice at the weakest corner. Mp1's width, Mp2's width and R1 take eight values each round the design file's point (0.62 to 1.44 times, 512 points), and every other device stays there. ngspice runs the esd_ramp bench at each point on the schematic netlists, the full detector model and the sizing's closed form (fosrail.size.closed_form, which the search uses) predict the same points, and each side takes the point of least block area whose trigger current reaches 23 mA and whose on-time lies between 230 and 4250 ns (the rows' limits with 15 % margin). No allowance or model factor is applied, unlike in the sizing itself.

Run on commit e7f5277 with the design file of commit eb24951, on 8 cores with nothing else running. The weakest corner was ss_hot.

| side | wall time | points that meet | chosen Mp1, Mp2, R1 | ngspice at the choice | full model at the choice |
|---|---|---|---|---|---|
| ngspice, 512 runs | 94.9 s | 237 | 104.3 um, 89.2 um, 152.2 kOhm | 24.37 mA, 241.0 ns | 25.20 mA, 237.3 ns |
| full model | 19.7 s | 262 | 104.3 um, 79.0 um, 152.2 kOhm | 22.95 mA, 240.4 ns | 23.67 mA, 236.7 ns |
| closed form, then the full model at its choice | 3.0 s | 262 | 104.3 um, 79.0 um, 152.2 kOhm | 22.95 mA, 240.4 ns | 23.67 mA, 236.7 ns |

ngspice took 31 times the closed form's wall time and 4.8 times the full model's, at 1.5 s a run. Both sides chose the same block area (6130 um2) and the same Mp1 and R1, and the tables' choice has Mp2 10 um narrower, where ngspice reads 22.95 mA, under the 23 mA target: the model reads the trigger current 1.7 to 4.7 % high over the slice (on-time 1.4 to 3.6 % low), and 25 of the 512 points meet the targets in the model only. That is the error that the sizing's model factors take out (0.958 at ss_hot). Neither choice is a valid design, since one corner is judged: at these points the on-time at fs_hot would be short. A sweep of every sized variable at three values each would take about 12 hours on 8 cores (design review R13).

`build/venv/bin/python studies/por_benchmark_slice.py --jobs 8` does the same for the power-on reset: Rbot's share of the divider and Rd take eight values each round the sized point (64 points) at fs_hot, where the delay's least and the release's window both bind, and each side takes the point of least area with the release within 2.58 to 2.92 V and the delay at 5.75 us or more. Run on commit b11d3d0, on 8 cores with nothing else running:

| side | wall time | points that meet | chosen share, Rd | ngspice at the choice | equations at the choice |
|---|---|---|---|---|---|
| ngspice, 64 runs of por_ramp | 58.7 s | 48 | 1.004, 5.729 MOhm | 2.731 V, 6.258 us | 2.735 V, 5.85 us |
| equations of fosrail.por | 1.8 s | 48 | 1.004, 5.729 MOhm | 2.731 V, 6.258 us | 2.735 V, 5.85 us |

Both sides meet at the same 48 points and choose the same one, the sized design's Rd. The equations read the release 2.0 to 5.1 mV above ngspice and the delay 1.4 to 9.1 % short, on the safe side of its least.

## Run times

CI (.ci/run) prints the time of every step. The times on 8 and 2 cores, with the run that measured them, are in the design notes, section "Run times".

## Repository

| folder | contents |
|---|---|
| fosrail/ | the package: design file, corners of the specification, the ngspice runner (spice.py), which reads raw files with spicelib, the lookup tables and their look-up, the passives check, schematic rendering from templates, the KLayout LVS log check, the layout check (layout_check.py, with pcell_reference.py, which klayout -zz runs to draw the kit's PCells for it), the antenna report check (antenna.py), the block's LEF writer (lef.py), the Verilog-A model's fit (model.py) and its comparison on the benches (model_bench.py), the datasheet (datasheet.py, with pictures.py for the layout and the symbol), the wiring resistance and capacitance, the standby estimate, the symbols' pins against the subcircuits, the detector model, its bounce prediction and the hold-time equations (detector.py), the stress table (stress.py), the post steps of the benches (ramp.py, runlog.py, and bounce.py, which also writes the bounce's supply edge) and bench decks at the corners on chosen netlists (benches.py), the sizing and its closing runs (size.py), the worst-corner function (worst.py), Mn1's sweep (mn1.py), the cells' area model (area.py) and the rows and gaps that it shares with the layout scripts (floorplan.py); for the power-on reset, the first cut's equations (por.py), pnpMPA's VEB sweep (pnp.py), the sizing (size_por.py, with what both sizings share in sizing.py) and the check of stretch rows (stretch.py) |
| design/ | the sizing's inputs (rail_clamp.inputs.toml) and the design file that `fosrail size` writes from them (rail_clamp.toml); the power-on reset's inputs (por.inputs.toml) and the design file that `fosrail size por` writes from them (por.toml) |
| lef/ | the block's LEF, generated by `make lef` and committed (`make lef-update`) |
| models/ | the detector's Verilog-A model (esd_detector.va) and its cards per corner (esd_detector.lib, generated by `make model` and committed with `make model-update`) |
| xschem/ | the cell schematics as `fosrail schematic` renders them into build/xschem (committed, generated, and held equal to the build's by a test), cell and block symbols (the block symbol's pins carry use=power or use=ground, which the LEF takes), testbenches drawn in xschem, xschemrc |
| layout/ | klayout.db scripts of the cells, the block, their primitives and the kit's PCells |
| signoff/ | sign-off configuration, the locked limits copies, pending |
| studies/ | ngspice decks of studies outside CI, run.py that runs them at the specification's corners through fosrail's runner, the tables' accuracy against direct runs (lut_accuracy.py), the gl divider's window (gl_window.py), the bounce's operating-point trials and the convergence of its edge (bounce_op_trials.py, bounce_edge.py), the bounce model's comparison (bounce_model.py), the sizing's allowances and model factors (allowance.py), the area model against drawn variants (area_model.py, pcell_extents.py), the sizing's benchmark against a brute-force sweep (benchmark_slice.py), every gate's antenna ratios in the kit's deck (antenna_ratios.py), the Verilog-A model's speed against the extracted detector (model_speed.py), the power-on reset's trip budget, currents, headroom and start-up (por_budget.py), its validity hold alone (por_validity.py) and its sizing's benchmark (por_benchmark_slice.py), and the plots (esd_ramp_plot.py, block_plot.py) |
| scripts/ | helpers of the Makefile and its studies (substrate-split, and layout-survivors, which draws every layout probe's surviving change from its patch and runs every check on it), and draw_por.py, which lays out the power-on reset's sheet template |
| tests/ | pytest; tests/cases for our own inputs, with the scripts that draw the layout check's and the antenna deck's cases at test time and the OpenROAD scripts that place the block and route its pins, tests/fixtures for files from elsewhere, tests/faults for the planted faults' patches |
| doc/ | the datasheet (datasheet.md, with its images in doc/datasheet/, generated by `make datasheet` and committed with `make datasheet-update`), design notes, the design review table, and figures generated by the scripts in studies/ |
