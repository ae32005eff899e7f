# Design notes

The block's figures at every corner, as the last sign-off run measured them, are in the datasheet (doc/datasheet.md), which CI renders from each run. The tables in these notes are records of the runs that they name, kept for the reasoning that they support, and are not restated when a later run moves a figure.

## The circuit

The detector drives the trigger node of the stacked clamp, which is the isolated p-well under Mtop and Mbot. Under a zap on VDDH the gate of Mp1 stays low through R1 and C, so Mp1 and Mp2 push current into TRIG, which forward-biases the source junction of Mbot and turns on the lateral NPN of the stack. In operation Mp1's gate follows VDDH and Mn1 holds TRIG low. Mn2 pulls gl to VSS once TRIG rises, so that coupling into Mn1's gate cannot shut the trigger off (Ker et al., Section III-B).

We depart from the paper at one node. The paper ties gl to VDD_L through R2, but VDD_L reaches 1.32 V at ff_cold and sf_cold, which is the stress limit of the 1.2 V device Mn1, and a bounce on VDDH lifts gl above it through Mp2. gl is therefore biased below VDD_L by R2 and R3 and filtered by Cgl. R2 and R3 are one material, rhigh, so that their ratio holds over temperature, and the ratio is set at 0.92 inside the window that the section "Power-on and bounce" (subsection "The gl divider") finds. The divider draws from VDD_L only. The section "The second review's cases" (case 2) gives its current and the pull-down strength of Mn1 at every corner for the first cut's divider.

`fosrail size` writes the sizes into the design file (section "The sizing"). Until it did, they were the first cut of the plan, scaled from the paper's Table I with the gl divider changed as above, and the figures of the sections before "The sizing" that name a run before commit eb24951 are of that first cut (tests/cases/first_cut.toml). Resistor lengths and MIM sides follow from the values as the kit's subcircuits and models compute them (fosrail/design.py), rounded to the 5 nm grid. A resistor is its two ends (rzspec over the drawn width, each) plus the sheet resistance times L over the effective width. The effective width counts both the subcircuit's offset and the r3_cmc model's xw, which is 0.08 um less than drawn for rhigh and 0.012 um more for rppd. The first formula counted only half of the rhigh offset and half of the rppd one, so R1 and R3 simulated 9.5 % high and Rg 1.1 % low. `fosrail passives` simulates every resistor and capacitor of the design file alone at tt and 27 C, and a test holds each within 1 % of its value (tests/test_passives.py).

The cell schematics are drawn xschem sheets (fosrail/templates/*.sch.j2) in which only the sizes and the resistor materials are template fields. `make schematic` renders them from the design file into build/xschem, and the netlists are written from there. The sheets in xschem/ are committed copies of that render, and tests/test_schematic.py fails when one of them differs from build/xschem, so after a change of size they must be copied over and committed.

## The stacked clamp's layout

Mtop and Mbot (300 um at 0.45 um, 20 fingers each, 15 um a finger) are drawn as ten groups in one row. Each group is one strip of Activ with four gates:

| diffusion or gate | net | width (um) |
|---|---|---|
| source | VSS | 0.38 |
| gate of Mbot | VSS | 0.45 |
| shared diffusion | mid_n | 0.38 |
| gate of Mtop | gtop | 0.45 |
| drain | VDDH | 2.50 |
| gate of Mtop | gtop | 0.45 |
| shared diffusion | mid_n | 0.38 |
| gate of Mbot | VSS | 0.45 |
| source | VSS | 0.38 |

Each drain has two columns of contacts in its middle, 1.0 um from each gate, and is salicide-blocked between the contacts and the gates (SalBlock 0.2 um off both), as the paper's clamps were (Ker et al., Section IV). The blocked diffusion adds ballast resistance in each finger, which helps the fingers share the current once the NPN snaps back. The sources and the shared diffusions are at minimum pitch, where one contact column takes the whole contactable width. Every shared diffusion is contacted, because extraction would otherwise see each finger's mid_n as a net of its own.

The devices are drawn with our own primitives rather than the kit's nmosHV PCell, since the PCell cannot give two transistors with different gates one shared diffusion, nor a drain with its own contact spacing. Both extractors recognise the devices from the layers (Activ, GatPoly and ThickGateOx), and both LVS runs match them.

p+ trigger taps (0.30 um of Activ with pSD, contacted along their length) stand between the groups and at both ends of the row, 0.40 um from the sources, so that the trigger current enters the well next to the emitters of the lateral NPN. Every tap is on TRIG.

### Current paths

The clamp is drawn for its ESD current, so every diffusion is strapped along its whole length and every supply is fed along the whole row:

- Metal1 covers each contact column over the finger's full 15 um (0.62 um wide on a drain, 0.26 um elsewhere), and Metal2 covers each Metal1 column, with Via1 all along it (two columns of Via1 on a drain).
- Metal3 runs across the row in four bands, and each column reaches the band of its own net through Via2.
- Metal4 straps lie over the VSS and VDDH bands, tied to them by Via3 arrays along their whole length. The VSS and VDDH pins cover these straps, so the block above can drop its supply straps onto them anywhere along the row, not at one end.
- Each supply band reaches over its ring at both ends of the row and drops to it through Via1 and Via2 arrays.

| strap | net | metal | width (um) | length (um) |
|---|---|---|---|---|
| lower band and strap | VSS | Metal3 and Metal4 | 5.9 | 78.7 |
| middle band | TRIG | Metal3 | 0.8 | 75.1, leaving on the left |
| middle band | mid_n | Metal3 | 0.8 | 69.5 |
| upper band and strap | VDDH | Metal3 and Metal4 | 5.9 | 74.5 |
| above the row | gtop | Metal2 | 0.5 | 75.1, leaving on the left |

The widths are stated without a current claim, because the kit gives only DC electromigration limits.

### The trigger node: an isolated p-well

The row sits in a p-well of its own. An n-well ring on VDDH (2.0 um of NWell holding 1.0 um of n+ tap, contacted all round) lies 1.0 um from the row's Activ, and nBuLay fills the ring's hole and reaches 1.5 um into the ring, 0.5 um short of its outer edge. The well is then bounded by junctions to VDDH on every side and below, and the trigger taps make it the net TRIG, with every finger's bulk on it. A closed p+ guard ring on VSS, 1.0 um wide and contacted all round, lies 0.6 um outside the n-well ring, 1.1 um from nBuLay (NBL.f asks for 0.5 um). The rings must stay in this order, since a VSS ring inside the n-well ring would sit in the isolated well with the trigger taps and short TRIG to VSS (design review R10). No DigiSub or DigiBnd marker is drawn.

The kit's KLayout LVS reads the hole as iso_pwell and Magic reads it as a p-well in deep n-well, so both extract TRIG apart from VSS, and Magic's resistance extraction keeps it apart too. The first layout, with DigiSub and DigiBnd over the row inside the guard ring, matched in both LVS runs, but Magic's resistance extraction joined TRIG and VSS through two resistors below 1 Ohm and could not write a netlist, so the benches could not run on resistance.

What changes electrically:

- There is no substrate resistance from TRIG to VSS any more. The well meets VSS only at the source junctions of Mbot, which are the emitters of the lateral NPN, so the trigger current that reaches the well leaves only as base current, and Mn1 alone holds the well low in operation.
- The sources (emitter), the well (base) and nBuLay (collector, on VDDH) form a vertical NPN beside the lateral one, which conducts in the same direction under a zap.
- The junction from the well to nBuLay and the n-well ring adds capacitance from TRIG to VDDH, 0.79 pF at 3.3 V in the kit's isolbox model of the ring (section "Standby current"), close to the 0.8 pF of design review R10, where it lifted TRIG by 6.9 mV in the ff_cold bounce. Neither extractor writes this junction as a device, so every bench that holds the clamp adds the kit's isolbox between TRIG, VDDH and VSS, and a test fails a bench deck that lacks it. A VDDH ramp couples into TRIG through it while Mn1 is still off, which the power_on bench must watch in v_trig_max_mv.
- Magic now names the substrate outside the rings VSS, through the guard ring, where the marker layout left it a floating node.

Rg (10 kOhm of rppd, the kit's PCell) lies along the top of the guard ring, from the gtop strap to the VDDL pin.

| port or probe | metal | where |
|---|---|---|
| VDDH, VSS | Metal4 | pins over the whole straps, labels at their middle |
| TRIG | Metal3 | pin at the left end of its band |
| VDDL | Metal2 | pin at Rg's far end |
| gtop | Metal2 | label on the strap above the row |
| mid_n | Metal3 | label on its band |

### The study of the trigger node

`make substrate-split` (scripts/substrate_split) leaves nBuLay out of the clamp and runs signoff's lvs and resistance extraction (Magic and Netgen) and the kit's KLayout LVS with and without it. Run on commit 4990c94 on 2026-12-22:

| nBuLay | signoff lvs (Magic) | signoff pex, "rc" (Magic) | KLayout LVS | KLayout's extracted ports |
|---|---|---|---|---|
| drawn | pass | pass | match | VSS VDDH TRIG mid_n gtop VDDL |
| left out | fail, VSS and TRIG shorted | fail, VSS and TRIG shorted | no match | TRIG\|VSS VDDH mid_n gtop VDDL |

So nBuLay alone splits the trigger node in both extractors, and signoff/rail_clamp.toml sets parasitics = "rc" for every cell of the library.

### Wiring resistance

`make wiring` reads the netlist that sign-off extracted with "rc" and gives the effective resistance from each port to every finger (fosrail/wiring.py). Magic puts each device terminal at the middle of the gate edge, so a figure holds the contacts, vias and metal and also Magic's model of the diffusion from the contacts to that point. From the CI run on commit 4990c94:

| net | terminals | nearest finger (Ohm) | farthest finger (Ohm) |
|---|---|---|---|
| VDDH | drains of Mtop | 4.187 | 4.373 |
| VSS | sources of Mbot | 2.387 | 2.585 |
| TRIG | bulk of every finger | 174.8 | 261.3 |
| gtop | gates of Mtop | 24.7 | 30.6 |

The supplies are fed evenly: the farthest finger sees 0.186 Ohm more than the nearest on VDDH and 0.198 Ohm more on VSS, where the first layout fed its Metal2 bands from the right end only, with about 1 Ohm along the VDDH band. Every finger has the same column, vias and diffusion, so the difference is the strap alone, which a count of squares gives. From the label in the middle of the VDDH strap to the nearest and farthest drain is 3.46 um and 31.14 um along a strap 5.9 um wide, 4.69 squares of Metal3 and Metal4 in parallel at 88 mOhm/sq each (Magic's typical rules), or 0.206 Ohm. On VSS the sources lie 0.74 um and 33.86 um from the label, 5.61 squares, or 0.247 Ohm. tests/test_wiring.py holds the VDDH difference to the count within 30 % on every CI run.

The TRIG figures are the resistance of the isolated p-well (3 kOhm/sq in Magic's rules) from the TRIG pin through the taps to each finger's bulk. This is the resistance that turns the trigger current into base voltage, which the marker layout left out. The benches hold the TRIG port, so the figure does not enter the trigger-current rows.

The clamp's area is in the table of the section "The block". The CI run on commit 4990c94 extracted 281.4 fF of wiring capacitance in it (stnmos_clamp.wiring_fF).

### Known weaknesses

- The trigger taps are 0.30 um wide. Wider taps would lower the resistance from the taps into the base but cost pitch. The wiring figures above give that resistance in Magic's model, but ngspice has no snapback model to weigh it, so the choice rests on layout practice for now.
- A layout probe found five changes in the clamp that pass signoff's drc, lvs and "rc" pex and the kit's KLayout LVS (a drain's SalBlock, all of them, a trigger tap, a tap's pSD and one side of the guard ring). The layout check fails on each, and each is a planted fault (section "The layout check").
- No HBM, MM or TLP figure is claimed: ngspice has no snapback model, and the clamp's width is the paper's (Table III) scaled to the kit's length.

## The detector's layout

The detector stands over the clamp and beside it. layout/esd_detector.py draws it in the clamp's own coordinates, so that the block places both cells at the origin, with the kit's PCells for every device (pmosHV, nmosHV, nmos, rhigh and cmim) and our own primitives for the rings, the gate connections and the wiring. It reads the design file, so a change of size redraws it.

C and Cgl are the kit's cmim, standing side by side on the clamp's row from its left edge, with their bottom plates on a Metal5 plate at VSS that covers the whole block. The plate is tied to a copy of the clamp's VSS strap by Via4 along the whole row, so it also straps VSS along the row. The transistors and resistors stand in one row 2.0 um above the clamp's outline, built up from the clamp:

| row | contents |
|---|---|
| 1 | R1, rhigh laid straight along the row, rc at its left head and VDDH at its right |
| 2 | the gate wires rc and gl on Metal3 |
| 3 | Mn1 and Mn2 in a p+ ring on VSS, Mp2 and Mp1 in one n-well on VDDH inside an n+ tap ring, then R2 and R3 joined end to end at gl |

Every device has its gates joined below the diffusion by contacted poly, and a Metal2 stub runs from each gate bar straight down to its gate wire. Each top plate is brought to its gate wire by a TopMetal1 tab to a Metal5 island in a hole of the plate, just right of its capacitor, and Via4 and Via3 down to the wire. Two Metal4 legs carry VDDH down to a copy of the clamp's VDDH strap, one from Mp1's band over the n-well ring's right side and one from R1's right head.

TRIG is routed away from mid_p and VDDH. Three Metal3 bands cross the devices: TRIG over the upper part of Mn1 and Mp2, VDDH over the upper part of Mp1, and mid_p over the lower part of both pMOS. Each source and drain column carries Metal2 and Via1 only up to its own band, so no band runs over another net's Metal2. The TRIG band leaves to the left over the p+ ring and joins a 1.0 um Metal3 riser that runs down the left end, beside the p+ ring (VSS) and under the plate (VSS), to the clamp's TRIG pin. R1's rc head and the gate wires start 1.5 um right of the riser. Mn2's gate reaches the TRIG band at the right end of its bar.

| port or probe | metal | where |
|---|---|---|
| VDDH, VSS | Metal4 | pins over the copies of the clamp's straps |
| TRIG | Metal3 | pin at the foot of the riser, bottom left of the row |
| VDDL | Metal2 | pin from R2's head down to the row's bottom edge |
| rc, gl | Metal3 | labels on the gate wires |
| mid_p | Metal3 | label on the band over the pMOS pair |

### Why the MIM may stand over the clamp

The MIM lies between Metal5 and TopMetal1, above everything that the clamp draws (its straps end at Metal4), and the kit's DRC deck has no rule that keeps it off active or thick-oxide devices: signoff's drc passes on every cell. The plate's Metal5 also shields the clamp's straps and bands, and TRIG, from the top plates, which carry rc and gl.

The plate adds capacitance between VDDH and VSS where it covers the detector's Metal4 VDDH (the strap's copy and the legs, 470 um2). By hand, 470 um2 at the kit's 67.2 aF/um2 from Metal4 to Metal5 and 8.9 aF/um2 to the substrate, with 222 um of edge at 42.0 and 29.1 aF/um, gives 51.5 fF, and the rc netlist of the detector holds 54.8 fF between VDDH and VSS (CI run of commit eadcbf1). tests/test_wiring.py holds the two within 20 % (fosrail.wiring.plate_count, from the GDS and Magic's extraction rules). That is a few per cent of the clamp's own junctions, and it neither helps nor hurts a row.

## The block

layout/rail_clamp.py places the clamp and the detector at the origin and draws two joins: a 1.0 um Metal3 riser from the clamp's TRIG pin up to the detector's, and a 0.5 um Metal2 route from the clamp's VDDL pin up into the 2.0 um gap and along it to the detector's. VDDH and VSS need no join of their own, since the detector's legs and plate land on the clamp's straps.

The block is meant to stand inside the pad ring, on its core side, and to be fed from the ring's buses through its pins. It is not a ring cell: the kit's ring cells carry their buses across their width on Metal3 to TopMetal2, where the plates lie. The block's VDDH and VSS pins are the clamp's Metal4 straps (5.9 um wide, along the whole row, run out to both sides of the outline), so the ESD current enters the clamp without passing the detector's wiring, and the LEF obstructs the plates' layers over the block (section "The LEF"). The widths are stated without a current claim, as for the clamp.

In the CI run of commit eadcbf1 on a fresh clone with an empty HOME, whose design and layouts are those of commit da9a113, signoff's drc, lvs and "rc" pex pass for all three cells, the kit's KLayout LVS matches all three (`make klvs`), and 14 of 14 spec items and 5 of 5 faults pass. The fault mp1_gate_to_vddh (tests/faults/mp1_gate_to_vddh.patch) draws a Metal1 short from Mp1's gate bar onto the VDDH tap ring, and both signoff's lvs of esd_detector and `make klvs-esd_detector` must fail on it.

| cell | size (um) | area (um2) |
|---|---|---|
| esd_detector | 80.1 by 43.5 | 3484.2 |
| stnmos_clamp | 80.1 by 26.1 | 2086.4 |
| rail_clamp | 80.1 by 43.5 | 3484.2 |

The areas are signoff's CELL.area_um2, the bounding box of each cell. The detector's box is the block's, since its plate covers the clamp. The outline is set by the clamp's length (80.1 um, its 300 um folded in 20 fingers) and by the height of the clamp's row (26.1 um) with the 2.0 um gap and the detector's row (15.5 um) above it. C and Cgl fit on the row with their islands (C's plate, 42.1 um square, ends 1.5 um under the row's top edge and its island 4.8 um short of the row's end), and R1 (43.8 um) runs along less than half the row. The detector's row is set by its pMOS fingers, 5 um each, the least that the sizing's inputs allow, and by the two rings of 2.2 um round them. The block cannot shrink further at these sizes without shorter fingers or a clamp folded otherwise: the sizing already chooses the clamp's folding for the least area.

### Before and after

The first sized design, from the last sign-off run in this checkout before the floorplan (layouts of commit def0191), against the floorplan (the CI run of commit eadcbf1 on a fresh clone with an empty HOME, whose design and layouts are those of commit da9a113):

| figure | before | after |
|---|---|---|
| rail_clamp area | 6142.4 um2 | 3484.2 um2 |
| esd_detector area | 3882.7 um2 | 3484.2 um2 (the whole block) |
| bounce current, tt | 6.879 uA | 4.054 uA |
| bounce current, ss_hot | 7.129 uA | 4.403 uA |
| bounce current, ff_cold | 6.692 uA | 3.758 uA |
| bounce current, fs_hot | 7.106 uA | 4.325 uA |
| bounce current, sf_cold | 6.684 uA | 3.808 uA |
| TRIG to mid_p, detector's rc netlist | 12.82 fF | 6.07 fF |
| TRIG to gl | 3.03 fF | 2.71 fF |
| TRIG to VDDH | 2.89 fF | 0.66 fF |
| TRIG to VSS | 6.31 fF | 8.30 fF |
| TRIG to every net | 25.22 fF | 17.80 fF |

The capacitances are read from sign-off's rc netlist by fosrail.wiring.couplings (`make wiring` prints them). The design review's third simulation of the first cut found 17 fF to mid_p, 4 fF to gl and 3.5 fF to VDDH. What remains to mid_p is mostly inside Mp2, whose TRIG and mid_p columns alternate along its 14 fingers, and it is now half of what it was on a Mp2 of the same width.

`make wiring` gives the resistance from each port to its device terminals in the netlists that sign-off extracted with "rc", as for the clamp (section "Wiring resistance"):

| cell | net | nearest, before (Ohm) | farthest, before (Ohm) | nearest, after (Ohm) | farthest, after (Ohm) |
|---|---|---|---|---|---|
| esd_detector | VDDH | 6.044 | 6.045 | 8.665 | 9.610 |
| esd_detector | TRIG | 3.449 | 4.405 | 7.105 | 7.684 |
| esd_detector | VSS | 4.177 | 4.197 | 3.381 | 3.400 |
| esd_detector | gl | 26.101 | 31.873 | 21.571 | 31.320 |
| esd_detector | rc | 20.704 | 20.704 | 20.643 | 20.643 |
| rail_clamp | VDDH | 4.186 | 5.680 | 4.187 | 9.550 |
| rail_clamp | VSS | 2.387 | 3.562 | 2.384 | 3.393 |

The detector's figures are taken from the labels of its own pins. Its VDDH and VSS pins now lie on the copies of the clamp's straps, under the clamp, so the detector's own supply figures include the legs and the plate, which the block's figures share with the clamp. In the block, the farthest VDDH terminal (a source of Mp1) lies 9.55 Ohm from the pin against 5.68 Ohm before, since the detector's VDDH now comes down 1.0 um Metal4 legs, and 4.4 Ohm for the farthest drain of the clamp alone. At 23.4 mA of trigger current it drops about 0.2 V, small beside the several volts across Mp1 and Mp2 during the ramp. VSS reaches the detector through the plate at 3.39 Ohm at most. TRIG lies 7.7 Ohm from its pin at Mp2's farthest drain against 4.4 Ohm before, since its band now runs past Mn1 and Mn2 to Mp2, and drops 0.18 V at that current.

### Known weaknesses

- rc and gl carry the top plates, their islands and Metal3 wires along most of the row. The kit's antenna deck passes every cell, and rc, which has no protection diode, stands at 32.30 against 200 (section "The kit's antenna deck").
- Layout probes found ten changes in the clamp and the detector that pass signoff's drc, lvs and "rc" pex and the kit's KLayout LVS: a side of the clamp's guard ring and of each of the detector's rings removed, the implant of a ring side or of a resistor head removed, the SalBlock of one or of every drain of the clamp, a trigger tap or its implant, and C's TopMetal1 plate inside the kit's capacitor cell. With C's plate removed, 1015 of its 1024 Vmim land on nothing. The layout check fails on all ten, which are planted faults now (section "The layout check").
- Magic writes the poly body of each resistor as a node of its own, joined to the rest only by wiring capacitance, and sign-off ties each such node to ground through 1e15 Ohm. Those nodes carry no device terminal, so they add capacitance only.
- A finger too short to hold two bands (Mp1 at a quarter of its width, in the fault mp1_quarter_width, has 1.25 um fingers) gets bands of 0.4 um that reach past its diffusion, with its Via1 in the part of the finger nearest each band. Such a layout passes drc and lvs, and only the fault draws it, since the sizing keeps fingers at 5 um or more.

## The LEF

`make lef` writes build/lef/rail_clamp.lef from the block's GDS and its symbol (`fosrail lef`, fosrail/lef.py), and lef/rail_clamp.lef is the committed copy. signoff's lef check judges the committed copy against the layout, and its rebuilt check compares it with the one just written, so that a layout change which leaves the committed copy stale fails CI (design review R8). After a layout change, `make lef-update` copies the new file over the committed one.

The file is written as the kit's own macro LEF files are: VERSION 5.7, no UNITS (the tech LEF's 1000 per um and 0.005 um grid hold), CLASS BLOCK with no SITE, and SYMMETRY X Y R90, so that the block can stand on any side of the pad ring. It names only layers of the kit's tech LEF, which the writer takes with their GDS numbers from the kit's layer map (sg13g2.map), and it fails on a label on any other layer. The coordinates are the cell's own, and ORIGIN moves the outline's lower-left corner to 0 0, as Magic writes it. The outline is the cell's bounding box on the grid, 80.06 by 43.52 um.

| pin | direction | use | layer | shape (um) |
|---|---|---|---|---|
| VDDH | INOUT | POWER | Metal4 | -5.780 8.900 74.280 14.800 |
| VDDL | INOUT | POWER | Metal2 | 14.375 22.030 74.280 22.530 |
| VSS | INOUT | GROUND | Metal4 | -5.780 0.200 74.280 6.100 |

Each pin is the pin shape under a label of the top cell, with the direction and the use of the block symbol's pin (xschem/rail_clamp.sym, dir= and use=). The writer fails on a port with no label, a label that names no port, a pin off its drawn metal or off the grid, and a pin that reaches no side of the outline.

### Obstructions

The block holds TRIG, which sets the bounce current through its wiring capacitance, and the top plates of C and Cgl, so a chip's wires should pass neither over nor through it. Every metal that the block draws, Metal1 to TopMetal1, is therefore obstructed over the whole outline, except a halo round each pin as wide as the layer's widest spacing in the tech LEF (0.60 um on Metal2 and Metal4), where only the block's own metal is obstructed. TopMetal2 stays free. A router can then reach a pin only along its own layer, from the side of the outline where the pin ends. That is why the layout runs every pin out to the outline: the Metal4 straps of VDDH and VSS to both sides, and VDDL along the 2.0 um gap between the clamp and the detector's row to the right side, away from TRIG's riser at the left end. Before the LEF the straps stopped up to 3.3 um inside the outline and VDDL was a 1.3 by 0.46 um stub in the middle of the block, which such obstructions would have closed in (design review R52).

tests/test_lef.py draws the block with the layout scripts and holds the LEF to the GDS: the size and origin, every port with its layer and shape, every drawn metal under a PIN or OBS, Metal5 and TopMetal1 over the MIM, and no obstruction on a pin. OpenROAD reads the kit's tech LEF, the standard cells' LEF (for a floorplan's rows) and lef/rail_clamp.lef, places the block at 40, 50 um in a 300 by 200 um floorplan (tests/cases/place_block.tcl), and must give back its size, class and pins as written, with every pin moved by ORIGIN and the placement. OpenROAD only warns on a pin on an unknown layer and drops its shape, so the test fails on any warning of its LEF reader, and a copy of the LEF with VDDL on Metal9 must fail there.

A second script (tests/cases/route_block.tcl) routes every pin of the placed block, with OpenROAD's global and detailed router on Metal2 to Metal4, to a pin on the die's edge beside the side where the block's pin ends: VDDH and VSS from the left, VDDL from the right. The router leaves supply nets to the power grid, so the test gives the pins USE SIGNAL in a copy of the LEF. All three nets are routed with no violation. With VDDL put back as the stub in the middle of the block, global routing fails, which shows that the obstructions do close in a pin that does not reach the outline. The route shows that the pins can be reached, not that a 5.9 um strap carries the ESD current from a pad ring's bus; the width of that connection is the chip team's.

The LEF gives no antenna figures, since every pin is a supply, and no well or substrate pins.

In the CI run of commit 9d4ae21 on a fresh clone with an empty HOME, signoff's lef check passed on the committed LEF (size 80.06 by 43.52 um, 3 pins, no piece of metal under no PIN or OBS), its rebuilt check found it equal to the one just written, the fault stale_lef failed rebuilt as it must (19 of 19 faults), and rail_clamp's run ended in SIGNOFF PASS. That run's tests held the placement in OpenROAD; the routing test came with the next commit.

## The layout check

DRC and LVS leave much of an ESD layout unseen. A p+ ring with one side removed is still legal, and LVS finds the same devices and nets, because the substrate joins what the ring joined. A drain without its SalBlock is the same transistor to both, and so is a clamp with a trigger tap missing. `fosrail layout-check CELL GDS` (fosrail/layout_check.py) holds a cell's GDS to what the block needs beyond that, and `make layout-check` runs it on the three cells in every build, ahead of sign-off. Each problem is printed with the cell, the layer and the place in um.

What it holds:

- Every gate lies in the hole of a closed ring. An nMOS gate needs a p+ ring on VSS, a pMOS gate an n+ ring on VDDH, and a gate of the clamp's isolated p-well both the n-well ring round the well and the p+ guard ring outside it. A ring is one loop of Activ with one hole, at least as wide as the limit below all round. A p+ ring has pSD over all of it, and an n+ ring has no pSD on it and lies inside NWell. Metal1 covers the whole loop, every side carries contacts, and the ring's metal reaches a label of its supply.
- The clamp holds one n-well ring whose hole holds gates, and nBuLay fills that hole and reaches into the ring.
- Every drain of the clamp (a diffusion on VDDH between two gates in the isolated well) has SalBlock across the whole finger between its contacts and the gate on each side.
- Every group of fingers has a p+ trigger tap on TRIG beside each of its two sides, along its whole height, covered by pSD and contacted along its length. That puts a tap at each end of the row and one between every two groups.
- Every Vmim of the detector lies on MIM and under TopMetal1.
- Every cell of a kit PCell is the kit's PCell with its stored parameters and equals the kit's draw of those parameters on every layer. Any other cell below the top is an error, unless it is a cell of the library.
- A missing or unreadable file, a missing cell, a layer that a part of the cell needs but holds no shape, and a missing supply label fail.

The limits are the check's own. They are written once, in fosrail/layout_check.py, and never read from the layout scripts, so a changed drawing constant fails the check instead of moving what it expects (design review R23; SALBLOCK_GAP = 0.5 would draw no ballast at all).

| limit | value | as drawn |
|---|---|---|
| width of every ring's Activ | at least 1.0 um | 1.0 um |
| stretch of a ring's side or a trigger tap without a contact | at most 1.0 um | 0.48 um at the most, at the ends of a ring's side (the cells of commit 0c089c8 read in this checkout) |
| SalBlock across the finger between a drain's contacts and each gate | at least 0.6 um | 0.6 um |
| gap from a trigger tap to the group of fingers beside it | at most 0.5 um | 0.4 um |
| nBuLay past the edge of the n-well ring's hole | at least 1.0 um | 1.5 um |

The ring width and the ballast are set at what the layouts draw, so any narrower ring or shorter block fails. The others leave some room for a redraw.

### How it reads the file

An editable KLayout that reads a GDS with the kit's PCell library loaded rebuilds every PCell cell from the parameters stored with it, so a shape deleted inside a kit cell would come back and the check would compare a fresh draw with a fresh draw (design review R31). The check therefore reads the file with klayout.db in the project's venv, which has no kit library, where each kit cell is a cold proxy that keeps the stored shapes and names its library and PCell, and it refuses to run where the library is loaded. The kit's own draw comes from fosrail/pcell_reference.py, which klayout -zz runs with the library on the same file, and which fails when a proxy was not rebuilt or when it runs without the library. The two files are then compared cell by cell and layer by layer.

The rest of the check works on the cell flattened. Nets come from KLayout's netlist extractor over diffusion (Activ outside GatPoly), poly outside resistor bodies (PolyRes), contacts, metals and vias, named by the labels on metal. No well or substrate joins two nets there, so a ring is on VSS only if its own metal reaches a VSS label.

tests/test_layout_check.py draws its cases at test time from the cells as the layout scripts draw them (tests/cases/layout_cases.py), since no GDS is committed. Each limit has a case one grid step (5 nm) past it, which must fail, and where there is room a case at the limit, which must pass: a slit of one step in a ring's Activ, pSD or Metal1, a ring side narrowed by one step, a SalBlock one step short on either side of a drain, a ring side with 1.005 um without a contact near its start or its end, a trigger tap moved to 0.505 um from the group on either side, and nBuLay reaching 0.995 um into the ring. Further cases remove each ring whole, take a ring off its supply, cut a Vmim one step off its plate, delete one nSD shape inside R2's rhigh cell, make a kit cell plain shapes, and give missing, garbled and cut files.

### The kit's antenna deck

signoff runs no antenna rules (its drc report says so), so `make antenna` runs the kit's deck (run_drc.py --antenna_only) on each cell, and `fosrail antenna-check` (fosrail/antenna.py) judges its report. It fails on any violation, on a missing report, on a report that does not parse or is cut before its items, and on a report that lacks one of the deck's 31 rules. run_drc.py exits 1 on a violation, so the target judges the report and not the exit code.

The deck takes, for every gate (GatPoly over Activ), the area connected to it over its own area, each layer at its own step of the process, so that a layer counts only where it already joins the gate at that layer's level. The rules are poly on field oxide (Ant.a, at most 200), contacts (Ant.c, 20), the metal from Metal1 up to each metal in turn (Ant.b, 200, or Ant.e, 20000 with a protection diode) and the vias likewise (Ant.d, 20, or Ant.f, 500), the least size of a protection diode (Ant.g, 0.16 um2) and diodes in the wrong well (Ant.h, Ant.i). A gate counts as protected when its net, with every layer connected, reaches more than 0.16 um2 of source or drain diffusion.

studies/antenna_ratios.py runs a copy of the deck whose antenna limits are all 0, which reports every gate with all its ratios. (The copy is needed because the deck lets its default values override those of --drc_json, design review R51.) On the layouts of commit 0c089c8, in this checkout, it gives the following. A row is a set of gates that share every ratio, which are one device's gates, since two devices on one net may join only above Metal1.

| cell | gates | net | gate area (um2) | protection diode | metal ratio, Metal1 to TopMetal2 | its limit | via ratio, Via1 to TopVia2 | its limit |
|---|---|---|---|---|---|---|---|---|
| esd_detector | Mp1 | rc | 52.0 | no | 32.30 | 200 | 0.013 | 20 |
| esd_detector | Mn1 | gl | 1.3 | yes | 25.81 | 20000 | 0.076 | 500 |
| esd_detector | Mp2 | gl | 28.0 | yes | 23.50 | 20000 | 0.023 | 500 |
| esd_detector | Mn2 | TRIG | 4.5 | yes | 14.60 | 20000 | 0.016 | 500 |
| stnmos_clamp | Mbot | VSS | 135.0 | yes | 8.17 | 20000 | 0.804 | 500 |
| stnmos_clamp | Mtop | gtop | 135.0 | no | 0.35 | 200 | 0.003 | 20 |
| rail_clamp | Mbot | VSS | 135.0 | yes | 33.86 | 20000 | 1.331 | 500 |
| rail_clamp | Mp1 | rc | 52.0 | no | 32.30 | 200 | 0.013 | 20 |
| rail_clamp | Mn2 | TRIG | 4.5 | yes | 31.50 | 20000 | 0.016 | 500 |

In the block, Mn1, Mp2 and Mtop keep their figures of the cells.

Two gate nets have no protection diode in the deck's view: rc, which meets only Mp1's gate, R1's head and C's top plate, since the deck does not carry a net through a resistor's body, and gtop, which meets only Mtop's gates and Rg. Most of rc's ratio is C's top plate: the kit draws it 40.32 um square (1625.7 um2, as the layout check's message on mim_top_plate_missing in the survivors' run below gives it), over Mp1's 26 gates of 5 um by 0.40 um (52.0 um2), which gives 31.3 against the deck's 32.30. The rest is rc's Metal3 wire, C's island and its tab. No change of the design was needed.

### Planted layout faults

Each fault is a patch of a layout script under tests/faults, which signoff's faults check applies to a copy of the project before it draws the cell there. Ten of them are the survivors of the layout probes, each redrawn by its cell's script rather than cut from a written GDS, and `make layout-survivors` draws them from the same patches and runs signoff's drc, lvs and "rc" pex, the kit's KLayout LVS and the layout check on each.

| fault | what the patch draws | must fail |
|---|---|---|
| guard_ring_open | a 1 um gap across the bottom side of the clamp's p+ guard ring | the layout check of stnmos_clamp |
| narrowed_spacing | 0.4 um more Metal1 on the first source column of the clamp, 0.17 um from the mid_n column where M1.b asks for 0.18 um | signoff's drc of stnmos_clamp |
| mp1_gate_antenna | a 5 um Metal2 line from Mp1's gate stub with twice Ant.b's 200 times Mp1's gate area | `make antenna-esd_detector` |
| salblock_one_drain_side | no SalBlock on the left side of the first drain | the layout check of stnmos_clamp |
| salblock_every_drain | no SalBlock at all | the layout check of stnmos_clamp |
| trigger_tap_missing | no fourth trigger tap | the layout check of stnmos_clamp |
| trigger_tap_psd_missing | the fourth trigger tap without pSD | the layout check of stnmos_clamp |
| guard_ring_side_missing | the bottom side of the guard ring removed whole | the layout check of stnmos_clamp |
| detector_pring_side_missing | the left side of the p+ ring round Mn1 and Mn2 removed | the layout check of esd_detector |
| detector_nring_side_missing | the left side of the n+ ring round Mp1 and Mp2 removed | the layout check of esd_detector |
| mim_top_plate_missing | C's TopMetal1 plate deleted inside its cmim cell, which keeps its parameters | the layout check of esd_detector |
| detector_pring_psd_missing | no pSD over the top side of the p+ ring | the layout check of esd_detector |
| rhigh_head_implant_missing | the nSD over R2's VDDL head deleted inside R2's rhigh cell, which keeps its parameters | the layout check of esd_detector |

Metal1 would be the first layer for an antenna fault on Mp1's gate, but Mp1's gate bar is Metal1 inside the n+ ring, so no Metal1 can leave it without joining VDDH. The antenna is therefore drawn on Metal2 from the stub that joins the bar to the rc wire, the first metal that leaves the ring. A first trial drew 22,500 um2 of Metal1 on R1's rc head instead, which the deck did not count against Mp1, since that Metal1 reaches Mp1's gate only at Metal3 (design review R49). With the patch of commit 0c089c8 applied to a copy, `make antenna-esd_detector` fails with 156 violations, Mp1's 26 gates at a cumulative ratio of 400.47 from Ant.b_Metal2 to Ant.b_TopMetal2: the line's 400 and the stub's and the gate bar's 0.47.

`make layout-survivors` on commit 5e662cc, in this checkout, drew all ten from their patches. Every one passed signoff's drc, lvs and "rc" pex and matched in the kit's KLayout LVS, and the layout check failed on every one:

| survivor | the check's first problem |
|---|---|
| salblock_one_drain_side | SalBlock 28/0 at (2.36, 0; 3.36, 15) um: the drain's left side has 0 um of SalBlock |
| salblock_every_drain | the same on both sides of all ten drains, 20 problems |
| trigger_tap_missing | Activ 1/0 at (19.86, 0; 20.86, 15) um: no trigger tap along the whole right side of the group of fingers |
| trigger_tap_psd_missing | pSD 14/0 at (20.76, 0; 21.06, 15) um: the trigger tap has Activ without pSD |
| guard_ring_side_missing | Activ 1/0 at (1.08, 0; 68.42, 15) um: 40 nMOS gates lie in no closed p+ ring on VSS |
| detector_pring_side_missing | Activ 1/0 at (-0.56, 31.04; 4.04, 36.04) um: 4 nMOS gates lie in no closed p+ ring on VSS |
| detector_nring_side_missing | Activ 1/0 at (11.92, 31.04; 44.54, 36.04) um: 40 pMOS gates lie in no closed n+ ring on VDDH |
| mim_top_plate_missing | Vmim 129/0: 1015 of 1424 Vmim lie off TopMetal1, and cmim$1 differs from the kit's draw on TopMetal1 |
| detector_pring_psd_missing | pSD 14/0 at (-3.1, 37.06; 7.38, 38.24) um: the p+ ring has Activ without pSD |
| rhigh_head_implant_missing | nSD 7/0 at (-0.18, -0.61; 0.68, 0) um in the cell's own coordinates: kit cell rhigh$1 differs from the kit's draw of its parameters |

The Vmim count is over both capacitors (1024 of C and 400 of Cgl), and nine of C's lie under the TopMetal1 tab that the layout script draws on C. In the CI run of commit 27487f0 on a fresh clone with an empty HOME, the layout check and the antenna deck passed on all three cells, and signoff's faults check caught 18 of 18 faults: the thirteen above, mp1_gate_to_vddh in both LVS runs, mp1_quarter_width, r1_five_percent and worst_case_swap. mim_top_plate_missing was changed after that run (commit 0c089c8) only to fail its build when C's cell does not hold exactly one plate, and `make layout-survivors` above ran the changed patch.

## Standby current

The standby bench is rendered from fosrail/templates/standby.sch.j2 by `fosrail schematic` into build/xschem/standby.sch, as the cells are (its committed copy is xschem/standby.sch), and netlisted by `make benches` into build/benches/standby.spice, which sign-off runs. It holds rail_clamp at VDDH = vdd and VDDL = vddl with the kit's isolbox on the clamp's well, runs an operating point, and prints i_vddh_na and i_vddl_na, the currents drawn from the two supplies. The rows standby_current and standby_current_hot take i_vddh_na at 27 C and 125 C at every corner's process and supplies.

The figures of this section were taken with the first cut's divider (R2 of 1 kOhm of rppd, R3 of 50 kOhm of rhigh). With R2 and R3 both of rhigh (4.2 and 48.3 kOhm), sign-off on commit 746e935 gave i_vddh_na of 0.0120, 0.0027, 0.0688, 0.0196 and 0.0129 nA at 27 C and 9.10, 4.68, 25.25, 11.10 and 9.47 nA at 125 C (tt, ss_hot, ff_cold, fs_hot, sf_cold), within the run-to-run spread of the figures below, and i_vddl_na of 22.83 uA at tt and 27 C, against 1.2 V / 52.5 kOhm = 22.86 uA. The bench's .nodeset now starts gl at the divider's share of vddl.

### The isolated p-well in the bench

Neither extractor writes the junctions of the isolated p-well (section "The trigger node: an isolated p-well"), so the bench adds the kit's isolbox (XDiso) with isosub on TRIG, NWell on VDDH and its substrate pin on VSS. TRIG is an inner net of rail_clamp, and the bench reaches it as x1.TRIG, which ngspice resolves in the schematic netlist and in sign-off's "rc" netlist alike. Sign-off notes the isolbox as a kit device that is in no layout.

The model takes w and l as the outer box of the isolation and derives the well and the buried layer from it. fosrail/isolation.py gives them from the design file as the outer edge of the n-well ring, computed from the same row and ring dimensions that layout/stnmos_clamp.py draws with, so the sizing tool can call it for a size that is not drawn yet. For the first cut it gives 75.5 by 21 um. tests/test_isolation.py holds that to the merged NWell ring of build/gds/stnmos_clamp.gds within the 5 nm grid, and fails every deck in build/benches that instantiates stnmos_clamp or rail_clamp without exactly one isolbox of that size on the instance's TRIG, VDDH and VSS. Its cases in tests/cases (a deck without the isolbox, one with it on VDDL, one a grid step too wide) must fail.

The isolbox alone (`isolation.alone`, tt diodes, on commit 960187f) has 0.791 pF from the well to VDDH at 3.3 V and 27 C. At 3.6 V and 125 C it draws 1.70 nA from VDDH, 1.67 nA of it into the substrate. The ss and ff diode sections give the same figures.

Three settings of the bench go with the isolbox:

- `.nodeset v(x1.TRIG)=0`. From all nodes at zero, Newton can settle on a false operating point with the edge diode of the well junction (dinneredge) 9.8 V into breakdown, TRIG well below VSS and the VDDH supply absorbing milliamperes. The breakdown is so steep (nbv = 0.1) that the junction's conductance reaches 1e10 S, so the voltage test of convergence passes while the current is wrong by orders of magnitude, and ngspice reports no stepping and no fallback. With the .nodeset line taken out of the deck of commit 379ac48, a hand run of the convergence test below failed at 20 of its 30 points, with TRIG between -0.62 and -3.41 V. Starting TRIG at VSS avoids the false point at all 30. The same line starts rc at vdd, gl just under vddl, mid_p at vddl + 0.6 V, mid_n at vddl - 0.25 V and gtop at vddl, near where each settles. The bench names them as in the schematic (x1.xdet.gl), and sign-off renames them for the extracted netlist (x1.xdet_gl), as it does a probe.
- `.option gmin=1e-15`. ngspice puts gmin across every diode junction, and the isolbox has ten, so the default of 1e-12 S passes 33 pA from VDDH at 3.3 V at any temperature (tests/test_isolation.py holds this), nearly three times the block's own leakage at tt and 27 C. The PSP devices take no such shunt, and the block without the isolbox gave the same i_vddh_na at both values of gmin at all 30 points, by hand on the netlists of commit 6e7552b. With 1e-15 S the isolbox alone draws 0.05 pA at tt and 27 C.
- `itl1=2000`, Newton's iteration limit for an operating point. At -40 C mid_n and mid_p lie between two devices that are off, and in the extracted netlist each is a network of wiring resistors of a few ohms that hangs on about 1e-21 S. Newton then closes in slowly. Over the ten distinct "rc" netlists that `signoff extract signoff/rail_clamp.toml rail_clamp` wrote in 30 runs on commit 2120940, and the one of `make check` on the same commit, it took up to 411 iterations at -40 C (median 19), and 8 to 12 at 27 and 125 C. At ngspice's default of 100, gmin and source stepping then failed as well at ss_hot and -40 C on two of those netlists, and ngspice fell back to a transient operating point with 14 to 51 uA from VDDH, a false state like the one of design review R22. With 2000 every one of the 180 points (those eleven netlists and the schematic one, five corners, three temperatures) converged by Newton alone.

### How convergence was checked

tests/test_standby_bench.py builds the deck from build/benches/standby.spice with each corner's .lib lines, supplies and .temp, at 27, 125 and -40 C, on the schematic netlist (build/netlist/rail_clamp.spice) and on sign-off's "rc" netlist (build/signoff/rail_clamp/netlists/rail_clamp.spice). That is 30 operating points, run three at a time through fosrail.spice. The inner nets of the .nodeset line are renamed for the "rc" netlist as sign-off renames them. A point fails when ngspice falls back to a transient operating point, when i_vddh_na lies below -1 pA (ngspice's abstol, which the block's leakage at -40 C stays well under, so a figure within it of zero counts as zero), or when TRIG lies more than 1 mV from VSS, which catches the false point above. A missing netlist fails the test. The test runs on the one extraction of each CI build, and Magic's extraction orders the nets' networks differently from run to run, so the study of the eleven extracted netlists above is what covers that spread. On the sized block one of four orders (from 22 extractions with `signoff extract`) fell back at ss_hot and -40 C, since mid_p and mid_n hang on femtoamps there and the matrix is near singular. The bench therefore sets rshunt=1e17, a shunt of 1e-17 S from every node to VSS, with which every order of the sized block and of the first cut converged at all 15 points, and which moved the standby figures of one order by under 0.1 % at 27 and 125 C (design review R41). Sign-off's run decks keep the bench's .nodeset and .option lines.

A second test runs the bench at ff_cold's process and supplies at 125 C, where the isolbox leaks most, with and without the isolbox, and holds the difference within 5 % of the isolbox alone at the bench's TRIG voltage. That fails a factor of 2 either way.

### Figures

The datasheet (doc/datasheet.md) gives this section's rows as the last sign-off run measured them; the tables below are of the runs that they name.

Before the isolbox, from the CI run on commit 8dbaa1a, and with it, from `make` on commit 379ac48 (sign-off's run of the extracted block). The isolbox alone and its share of the 125 C figure come from `build/venv/bin/python studies/isolbox_share.py` on commit 960187f, which reads that run's values.csv.

| corner | VDDH, VDDL (V) | i_vddh_na at 27 C, before | with the isolbox | i_vddh_na at 125 C, before | with the isolbox | isolbox alone at 125 C | share at 125 C |
|---|---|---|---|---|---|---|---|
| tt | 3.3, 1.2 | 0.0123 | 0.0124 | 7.37 | 9.07 | 1.70 | 18.8 % |
| ss_hot | 3.0, 1.08 | 0.0027 | 0.0031 | 2.96 | 4.66 | 1.70 | 36.5 % |
| ff_cold | 3.6, 1.32 | 0.0683 | 0.0685 | 23.50 | 25.20 | 1.70 | 6.8 % |
| fs_hot | 3.0, 1.08 | 0.0195 | 0.0199 | 9.38 | 11.08 | 1.70 | 15.4 % |
| sf_cold | 3.6, 1.32 | 0.0126 | 0.0130 | 7.73 | 9.43 | 1.70 | 18.1 % |

At 125 C the isolbox adds 1.70 nA at every corner, mostly the junction from nBuLay to the substrate, and the figures rise by that amount. At 27 C it draws 0.05 pA, under 2 % of every figure, so the differences at 27 C are the figure's spread from run to run (section "The figure's resolution"). i_vddl_na is unchanged (23504 nA at tt and 27 C in both runs).

The limits are 200 nA at 27 C (standby_current, binding) and 2000 nA at 125 C (standby_current_hot, stretch). The worst corner is ff_cold at both temperatures, with the highest supplies and the fast nMOS. The extracted block reads within 5 % of its schematic at tt (0.0118 nA, the operating point of the next section).

Over the 20 mismatch samples at tt and 27 C (standby_mismatch), i_vddh_na lies between 0.0117 and 0.0123 nA in the CI run on commit 8dbaa1a, and between 0.0118 and 0.0126 nA with the isolbox on commit 379ac48. Every figure is at least three orders of magnitude under its limit.

i_vddl_na is the gl divider's current, which no row counts. At tt it is 23.50 uA, against 1.2 V / 51 kOhm = 23.53 uA from the design values, and tests/test_standby_bench.py holds the schematic's figure within 3 % of that on every CI run.

### A hand estimate at tt

In standby the current from VDDH runs through two devices that are off. Mp1 has its gate at VDDH through R1 and leaks into mid_p, Mp2 passes that current on to TRIG, and Mn1 sinks it. Mbot has its gate at VSS and leaks from mid_n, and Mtop feeds it from VDDH.

The divider puts gl at 1.2 V × 50 / 51 = 1.176 V. With the process specification's threshold targets (VTPHV10x04, -0.65 V, and VTNHV10x045, 0.70 V, in the SG13G2 Process Specification, section 2), mid_p sits near gl + |Vtp| = 1.83 V, so Mp1 sees 1.47 V, and mid_n sits near VDDL - Vtn = 0.50 V, which is Mbot's Vds. One operating point of a 10 um unit device at each bias gives the current per micron (`fosrail standby`, run on commit c66e16e):

| device | W (um) | \|Vds\| (V) | off current (pA/um) | current (pA) |
|---|---|---|---|---|
| Mp1 | 100 | 1.474 | 0.0442 | 4.42 |
| Mbot | 300 | 0.500 | 0.0195 | 5.84 |
| sum | | | | 10.25 |

The sign-off figure at tt in the same CI run is 0.0123 nA, so the estimate reads 0.83 of it. tests/test_standby.py holds the ratio between 0.67 and 1.5 against the extracted figure of the same CI run and against an operating point of the schematic block, which catches a factor of 2 either way. That operating point (tests/cases/standby_block.sp through fosrail.spice, run on commit c66e16e) gives 11.79 pA, with mid_n at 0.980 V and mid_p at 1.786 V. The estimate reads low mainly because mid_n settles at 0.98 V, not at 0.50 V: Mtop's bulk is TRIG, near 0 V, so its threshold rises with about 1 V of source-bulk voltage, and mid_n climbs until Mtop passes only Mbot's leakage. mid_p settles close to the hand value. The estimate also leaves out the junction leakage of the drains that VDDH reverse-biases, Mtop's drains to TRIG among them.

The process specification's off-current targets (IOFFNHV045 and IOFFPHV04, 10^-12.5 A/um at |Vds| = 3.3 V) sit above the models, which give 0.0835 pA/um for the HV nMOS at 10 um by 0.45 um and 3.3 V (`standby.off_current_per_um`, run on commit c66e16e), 3.8 times under the target. An estimate from those targets alone would read about ten times the simulated figure, so the estimate takes its currents per micron from the models.

### The figure's resolution

The tt figure moved between 0.0116 and 0.0124 nA over six sign-off runs in this checkout on 2026-12-22, all on the layout committed as 8dbaa1a. Each run, Magic's resistance extraction writes the same devices, resistors and capacitors on the same nets, but numbers and orders the nodes of each net's resistor network differently. For a given netlist ngspice gives the same figure every time, and the same to four digits with abstol, reltol or vntol tightened, one at a time, by three decades or more. That points to rounding in the milliohm supply networks, where a few picoamperes are a difference of about 1e-13 V, though we have not shown it directly. The test's band is wide enough for that, and the rows' margins are far wider.

## The ESD ramp

Under a zap the detector must push enough current into the trigger node, for long enough, to turn on the stack's lateral NPN. Two testbenches measure that, both rendered from templates like the cells (fosrail/templates/esd_ramp.sch.j2 and hold_time.sch.j2, committed as xschem/esd_ramp.sch and xschem/hold_time.sch) and netlisted by `make benches` into build/benches.

In esd_ramp, VDDH rises from 0 to 7 V in 10 ns and stays there, and VDDL floats on 100 pF from 0 V, as on an unpowered chip. The detector and the clamp are two instances joined by a 0 V source, Vsense, whose current is the trigger current, positive from the detector into the clamp. Vhold keeps the clamp's side of TRIG at 0.7 V, the cut-in of the lateral NPN (Ker et al., Section III-B), because the kit's models have no snapback. The kit's isolbox sits on the clamp's TRIG, as in the standby bench. The run lasts 20 us with steps of 1 ns at most.

| figure | meaning |
|---|---|
| itrig_peak_ma | the largest trigger current in the first 10 ns |
| t_on_ns | from the first to the last crossing of 10 mA; 0 when the current never reaches 10 mA, and the window's 20000 ns when it never falls back |
| t_on_err_pct, itrig_err_pct | the detector model's error in percent of the simulated figure, from the post step; 100 when the simulated figure is missing or zero |

The crossing measures run only where a crossing exists, so a weak or stuck detector fails its row on a measured figure instead of voiding the run (design review R6). tests/test_ramp_bench.py runs the deck with stand-in cells that drive a set current shape into TRIG (tests/cases/trigger_source.spice) and checks a decay through 10 mA, peaks of 10.05 and 9.95 mA, and a current that never falls back.

hold_time holds the detector alone under the same ramp, with TRIG at 0.7 V, and gives t_gate_ns, the time at which VDDH - v(rc) falls back to |Vtp| of Mp1. |Vtp| is read at the run's corner from a reference device, Mref, of Mp1's size, at Vsg = 0.6 V and Vsd = 3.5 V with its source on its bulk. That bias is fosrail.detector.VTP_BIAS, where the model reads the same threshold from the tables, so the equations and the bench use one definition.

### How signoff runs esd_ramp

The ramp strikes an unpowered chip, so no supply of the corner feeds the circuit and the deck never uses {vdd}. signoff asks a row whose deck has no corner supply to say so in its reason, and the locked rows trigger_current, on_time, predicted_on_time and predicted_trigger_current carry that reason. signoff then runs the deck that the build wrote at every corner on the cells as it extracts them, with the post step's error figures, and judges all five rows of the bench itself, trigger_mismatch over its 20 samples at tt among them. The corner's process, temperature and passives still apply.

Until the reason was in the locked file, the four rows stood on signoff/pending as 'tool:' rows and a judge of our own stood in for them (design review R28). signoff's message had named the gap correctly, and the judge is gone. `fosrail bench BENCH --netlist ...` remains as a way to run any bench at every corner on chosen netlists through fosrail's runner and print its figures, and it judges no row.

hold_time feeds no row, so signoff does not run it. tests/test_detector.py runs it on the extracted detector at every corner.

### Figures

The datasheet (doc/datasheet.md) gives this section's rows as the last sign-off run measured them; the tables below are of the runs that they name.

The stand-in's runs on commit 90303fb, on the cells as signoff extracts them, with the model's predictions (`fosrail predict rail_clamp`). The CI run on a clean clone of commit 31cc1ce gave the same figures.

| corner | itrig_peak_ma | predicted | error | t_on_ns | predicted | error |
|---|---|---|---|---|---|---|
| tt | 35.45 | 37.98 | 7.1 % | 545.4 | 546.7 | 0.25 % |
| ss_hot | 22.43 | 23.51 | 4.8 % | 510.5 | 511.1 | 0.11 % |
| ff_cold | 47.23 | 51.36 | 8.8 % | 476.7 | 478.8 | 0.43 % |
| fs_hot | 27.00 | 28.38 | 5.1 % | 263.2 | 262.6 | 0.25 % |
| sf_cold | 43.62 | 47.53 | 9.0 % | 937.4 | 943.3 | 0.62 % |

The rows ask for at least 20 mA, 200 to 5000 ns, and at most 30 % of error. The weakest corner for the current is ss_hot, slow devices at 125 C and 3.0 V, which leaves 12 % of margin. The weakest for the on-time is fs_hot, with 32 % of margin, where R1 and C are at their low corner (149 kOhm and 1.80 pF), so R1 (C + Cg) is 0.30 us against 0.55 us at tt. Over the 20 mismatch samples at tt, signoff's trigger_mismatch row read between 35.26 and 35.58 mA in the CI run on commit 31cc1ce. The schematic netlists gave 2.6 to 7.0 % more current and 1.4 to 2.0 % more on-time (fosrail.benches on commit 47d776e).

With R2 and R3 of one material (section "Power-on and bounce"), the stand-in's runs on commit 746e935 gave the figures below. signoff's own run of the same rows (`make signoff` on commit a33608c, whose cells are those of 746e935) gave the same figures to the digits shown, and its table names the same weakest corners: 22.09 mA at ss_hot, 263.2 ns at fs_hot, and prediction errors of 0.63 % and 12.2 % at sf_cold.

| corner | itrig_peak_ma | error | t_on_ns | error |
|---|---|---|---|---|
| tt | 34.81 | 9.1 % | 545.3 | 0.26 % |
| ss_hot | 22.09 | 6.5 % | 510.4 | 0.13 % |
| ff_cold | 46.61 | 10.2 % | 476.6 | 0.44 % |
| fs_hot | 26.83 | 5.8 % | 263.2 | 0.23 % |
| sf_cold | 42.36 | 12.2 % | 937.3 | 0.63 % |

The trigger current fell by 0.6 to 2.9 %, and the model, which takes gl as 0 V, now reads 5.8 to 12.2 % high. By our reading that is gl's rise on the edge, which R2 of 4.2 kOhm against the former 1 kOhm lets grow; the runs do not separate it. Every row still holds, with 10 % of margin on the current at ss_hot. In signoff's runs of commits 746e935 and a33608c, trigger_mismatch read 34.61 to 34.97 mA over its 20 samples.

![Trigger current and rc under the ESD ramp at tt and ss_hot](figures/esd_ramp.png)

The figure is generated by `build/venv/bin/python studies/esd_ramp_plot.py` on commit 90303fb. The script runs the deck that the build wrote on the extracted cells at every corner with one `write` line added, and plots tt and the corner with the least peak current. The current peaks at the end of the edge and then falls as rc charges through R1, while Mp1's gate-source voltage shrinks toward |Vtp|. The current falls through 10 mA at 0.36 to 0.47 of t_gate (next section), so the on-time cannot be read from the hold-time equation alone.

### The hold-time equations

The specification's equation, t = R1 C ln(V_esd / |Vtp|), leaves out Mp1's gate capacitance Cg, which lifts rc on the edge. Its divider form, t = R1 (C + Cg) ln(V_esd C / ((C + Cg) |Vtp|)), takes rc from the edge's charge sharing and relaxes it with C + Cg. Both are in fosrail/detector.py, with R1 and C at the corner from the passives tables, Cg (cgs + cgd + cgb) and |Vtp| from the pMOS tables. Cg is taken at Vsg = Vsd = 3.5 V, halfway down the hold with Mp1 in saturation. Against t_gate_ns of the hold_time bench on the extracted detector (commit 90303fb):

| corner | R1 (kOhm) | C (pF) | Cg (fF) | \|Vtp\| tables / bench (V) | plain (ns) | divider (ns) | t_gate_ns | plain | divider |
|---|---|---|---|---|---|---|---|---|---|
| tt | 250.0 | 2.00 | 186 | 0.6075 / 0.6092 | 1222 | 1287 | 1285 | -4.9 % | +0.2 % |
| ss_hot | 248.3 | 2.20 | 179 | 0.5804 / 0.5814 | 1360 | 1425 | 1423 | -4.4 % | +0.1 % |
| ff_cold | 218.2 | 1.80 | 195 | 0.5907 / 0.5932 | 971 | 1032 | 1029 | -5.6 % | +0.3 % |
| fs_hot | 149.1 | 1.80 | 183 | 0.5498 / 0.5512 | 683 | 724 | 724 | -5.7 % | -0.1 % |
| sf_cold | 363.5 | 2.20 | 191 | 0.6222 / 0.6243 | 1934 | 2030 | 2024 | -4.4 % | +0.3 % |

tests/test_detector.py holds the plain equation between 2 and 8 % short of t_gate_ns and the divider form within 2 % at every corner, both equations to a hand calculation at one point, and the bench's |Vtp| within 1 % of the tables'. The plain equation runs short because the edge already takes rc to 7 V Cg / (C + Cg), about 0.6 V, but the longer time constant R1 (C + Cg) more than makes up for it.

### The detector model

`fosrail predict rail_clamp` prints per corner what fosrail/detector.py predicts from the tables, the passives and the design file, for users who size by hand. It solves the ramp in time over the bench's 20 us. rc follows the edge as a capacitive divider of C to VSS and Cg to VDDH, and then relaxes through R1 with C + Cg, in closed form. At each of about 1100 time points the series current of Mp1 and Mp2 into 0.7 V comes from the pMOS tables, with mid_p found by bisection and Mp2's body effect taken from VDDH - mid_p. gl is taken as 0 V. The model takes 0.13 s a corner.

It reads 5 to 9 % high on the current against the extracted block and 1.6 to 2.3 % high against the schematic. What it leaves out:

- The detector's wiring resistance, a few ohms a finger on VDDH, mid_p and TRIG. With every wiring resistor of the extracted detector set to 1 mOhm, tt gave 37.70 mA against 35.45 mA, and the model's 37.98 mA (a run on an edited copy of the extracted detector on commit 47d776e). The design file's extraction allowance is the place for this loss, not the model.
- gl's rise on the edge, which reached 78 mV in the schematic and 60 mV in the extracted block at 10 ns at tt (commit 47d776e). It accounts for most of the 2 % against the schematic.
- Cg's change with bias during the run, and the junctions' displacement currents.

### Planted faults

Two faults patch the code that reads the design file (tests/faults/mp1_quarter_width.patch and r1_five_percent.patch), so that the schematics, the netlists and the layout all carry the change, LVS still matches, and the patches still apply after the sizing rewrites the file (design review R12). signoff's faults check builds each in a copy with `make schematic netlist benches gds` and simulates the row that the fault names (spec:trigger_current for Mp1, spec:on_time for R1) on that copy's extracted cells. In `make signoff` on commit a33608c, mp1_quarter_width was caught at 8.56 mA at ss_hot, with all five corners under 20 mA (8.56 to 19.02 mA), and r1_five_percent at 12.70 ns at fs_hot, with all five corners under 200 ns (12.70 to 47.43 ns). Before signoff judged these rows, our stand-in ran the same deck in the fault's copy, and in the CI run on a clean clone of commit 31cc1ce it caught both on measured figures:

| fault | tt | ss_hot | ff_cold | fs_hot | sf_cold | row missed |
|---|---|---|---|---|---|---|
| Mp1 at a quarter width | 14.23 mA | 8.63 mA (t_on_ns 0) | 19.10 mA | 10.62 mA | 17.64 mA | trigger_current, on_time |
| R1 at 5 % | 27.5 ns | 24.7 ns | 24.9 ns | 12.7 ns | 47.5 ns | on_time |

The model tracked the quarter-width currents within 2.1 %, since the patch narrows Mp1 for the model too. The detector's layout had to keep its Metal3 bands inside the shorter pMOS for the quarter-width Mp1 to pass DRC and LVS. An XOR of the first cut's detector against the GDS of commit 9844ce1 shows no difference on any layer.

## Power-on and bounce

The clamp must stay off while the chip powers up and while digital neighbours shake VDD_H, and no device may see more than its class's supply plus 10 %: 3.63 V for the 3.3 V devices and 1.32 V for Mn1, the one 1.2 V device. Three testbenches measure that at every corner on the cells as signoff extracts them. They are rendered from templates like the other benches (fosrail/templates/power_on.sch.j2, bounce.sch.j2 and power_on_high_first.sch.j2, committed as xschem/*.sch) and netlisted by `make benches`, and signoff runs them.

### The benches

| bench | stimulus | copies | figures |
|---|---|---|---|
| power_on | VDDH and VDDL from 0 V to vdd and vddl together in 1 ms, 1.5 ms in all, steps of 1 us at most | held and free | itrig_max_ua, v_trig_max_mv, stress_hv_v, stress_lv_v |
| bounce | from the operating point at vdd and vddl, VDDH up by 330 mV in 1 ns at 100 ns and held, 5 us in all, with breakpoints at the edge's corners (next section) and steps of 1 ns at most elsewhere | held and free | the same, and bounce_err_pct from the post step |
| power_on_high_first | VDDH from 0 V to vdd in 1 ms, then VDDL from 0 V to vddl from 2 to 3 ms, 3.5 ms in all | free | stress_hv_v, stress_lv_v, v_trig_max_mv |

Each bench draws the detector and the clamp joined by a 0 V sense source, as esd_ramp does, in one or two copies from one macro (fosrail/templates/_block.sch.j2). In the held copy, Vhold keeps the clamp's side of TRIG at 0 V, so the sense current counts all that the detector delivers, whatever the clamp does (second review, case 1). itrig_max_ua is its largest value, positive from the detector into TRIG. In the free copy TRIG is held only by Mn1, as on the chip, and that copy gives v_trig_max_mv (the free TRIG's largest voltage, which no row judges) and the stress figures. Each clamp carries its own isolbox on its TRIG, VDDH and VSS, and tests/test_block_benches.py holds both decks to that with the isolation check.

tests/test_block_benches.py also runs the decks on stand-in cells (tests/cases/block_stand_in.spice) that drive a bump of set current into TRIG: 1.05 and 0.95 uA in power_on, 10.05 and 9.95 uA in the bounce, and -5 uA, which must read below zero, so a swapped sense or a lost factor of 1e6 fails.

### The stress figures

Every MOS device of both cells is a row of one table, fosrail/stress.py, with the nets on its drain, gate, source and bulk. The template renders from it the ngspice lines that take, for each device of the free copy, the largest |Vgs|, |Vgd| or |Vgb| over the whole transient (stress_mp1_v and the like), and for each class the largest over its devices. tests/test_stress.py holds the table against every MOS of the schematic netlists, so a device added to a cell, moved to another net or changed in class fails. It runs the rendered lines on stand-in cells whose inner nets sit at set voltages (tests/cases/stress_cells.spice): gl peaking at 1.33 and at 1.31 V, Mp1's |Vgs| of 3.70 V against Mtop's |Vgd| of 3.64 V in both orders, and Mbot's and Mn2's terminal pairs. It also checks that each bench carries exactly the lines that the table renders.

### Operating points

power_on and power_on_high_first start with both supplies at 0 V. There, Newton once settled with the free TRIG at -1.2 V and 32 mA circling through Mn1's drain junction and the isolbox, with no current from either supply. The held sense current was unaffected, so no row would have seen it, only itrig_free_max_ua. A .nodeset of every inner net at 0 V keeps the rest state, and tests/test_block_benches.py runs the operating point of power_on on the extracted cells at all five corners and fails when any net lies 1 mV or more from 0 V.

The bounce starts from the operating point at vdd, which is harder. At -40 C mid_p and mid_n lie between devices that are off and hang on about 1e-21 S. At sf_cold Newton, gmin stepping and source stepping all failed on signoff's deck, and ngspice fell back to a transient operating point, which left the two copies' mid_p at 1.31 and 2.06 V. ngspice reports success after that fallback and signoff only notes it, so every bench now has a post step (`fosrail post BENCH`) that fails the run when its log shows the fallback or is missing (tests/test_settled.py). The first signoff run of these benches failed on it, at sf_cold.

`build/venv/bin/python studies/bounce_op_trials.py` runs the bounce's operating point alone on fosrail's deck and on signoff's deck (from the run folders of the last `make signoff`) at each corner, from five starting points (the bench's .nodeset, and gl, mid_p or mid_n started elsewhere), with four settings of rshunt, which puts a resistor from every node to ground. On commit 458eabd, with signoff's decks of the sign-off run of commit 746e935 (50 runs a setting):

| setting | fell back |
|---|---|
| none | 10 of 50, every start at sf_cold on both decks |
| rshunt 1e15 Ohm | 6 of 50, at sf_cold, from three of the five starts |
| rshunt 1e14 Ohm | none |
| rshunt 1e13 Ohm | none |

Which runs fall back moves from one build to the next: in a first run of the trials, before commit 746e935, fosrail's deck converged without the shunt at sf_cold from the bench's own start. The bench takes 1e14 Ohm, the largest decade that converged in every trial. It is not free: mid_p at the cold corners has almost no other path to ground, and the shunt pulls it down. `studies/bounce_op_trials.py figures` on the same commit runs the whole bench without the shunt, with 1e15 Ohm and with 1e14 Ohm:

| corner | itrig_max_ua | stress_mp1_v (V) |
|---|---|---|
| tt | 8.622 / 8.622 / 8.622 | 1.704 / 1.704 / 1.704 |
| ss_hot | 9.065 / 9.065 / 9.065 | 1.608 / 1.608 / 1.608 |
| ff_cold | 8.290 / 8.289 / 8.282 | 1.838 / 1.839 / 1.913 |
| fs_hot | 9.048 / 9.048 / 9.048 | 1.630 / 1.630 / 1.630 |
| sf_cold | fell back / 8.268 / 8.223 | fell back / 1.847 / 2.376 |

Against the next weaker setting, the bounce current moves by 0.54 % at sf_cold (against 1e15 Ohm, since the bench without a shunt falls back there) and 0.10 % at ff_cold (against no shunt), and v_trig_max_mv, stress_hv_v and stress_lv_v not in their fourth digit at any corner. Only Mp1's own stress rises, from 1.85 to 2.38 V at sf_cold, since its drain is mid_p. tests/test_block_benches.py runs the bounce's operating point on the extracted cells at all five corners and holds TRIG within 1 mV of VSS, gl within 1 % of the divider's share of VDDL, and the two copies' mid_p within 0.1 V of each other (the fallback left them 0.75 V apart; a first run of that test, with a bound of 10 mV, found them 16 mV apart at ff_cold).

### Resolving the bounce's edge

The specification's bounce is a linear 1 ns step with sharp corners. At the lower corner the extracted cells overshoot for some 10 ps, and the held current peaks about 3 ps after the corner. A bench bounded only by a largest step does not resolve that peak, which then moves with the step and the integration method (design review R29). The bench therefore writes the edge as PWL points, which ngspice takes as breakpoints, every 0.25 ps for 50 ps after each corner and every 10 ps along the edge and for 1 ns after it (fosrail/bounce.py, `edge_pwl`). The rest of the 5 us keeps steps of 1 ns at most.

`build/venv/bin/python studies/bounce_edge.py` runs the bench's deck at ss_hot on build/extracted with the edge rewritten, and fails when the sharp-cornered figures differ by more than 0.5 % between the two spacings or between trap and gear. On commit feb2fcb, on build/extracted as `make extracted` wrote it from the layouts of the sign-off run below:

| edge | itrig_max_ua (uA) | peak after the lower corner |
|---|---|---|
| breakpoints every 0.25 ps (the bench), trap | 9.8556 | 3.0 ps |
| every 0.1 ps, trap | 9.8554 | 3.0 ps |
| every 0.25 ps, gear | 9.8555 | 3.0 ps |
| every 0.1 ps, gear | 9.8552 | 3.0 ps |
| corners rounded by 20 ps quadratic blends, trap and gear | 9.3378 | 11.3 ps |
| the plain two-point edge, steps of 10 ps at most, trap | 10.8514 | 3.0 ps |

The four sharp-cornered runs agree within 0.003 %. The bench's old steps of 1 ns gave 9.065 uA on the cells of commit 746e935 and the 10 ps steps 10.85 uA, so neither was the figure of the specification's stimulus. A real supply edge has rounded corners, and with 20 ps blends the peak is 9.34 uA. That figure is a note only: it depends on the chosen blend, and the row is judged on the sharp-cornered edge. tests/test_block_benches.py runs the bench's edge at 0.1 ps on signoff's own netlists at ss_hot in every CI run and holds signoff's figure within 1 % of it, and keeps the 10 ps run as a listed miss. With the breakpoints a bounce run takes 20 s on one thread at ss_hot, against 13 s for the same deck with the old two-point edge (single runs of the bench's deck of commit 6d4e443 on build/extracted, one after the other on this machine).

### Figures

The datasheet (doc/datasheet.md) gives this section's rows as the last sign-off run measured them; the tables below are of the runs that they name.

`make signoff` on commit 746e935, on the cells as signoff extracts them, with the bounce current from `make signoff` on commit a33608c, whose bench resolves the edge. Every other figure of the later run is the same to the digits shown. Each cell gives the figure and, in brackets, the share of the limit left.

| corner | power_on itrig_max_ua | power_on stress_hv_v | power_on stress_lv_v | bounce itrig_max_ua | bounce stress_hv_v | bounce stress_lv_v | high_first stress_hv_v | high_first stress_lv_v |
|---|---|---|---|---|---|---|---|---|
| tt | 0.180 (82.0 %) | 2.197 (39.5 %) | 1.103 (16.4 %) | 9.501 (5.0 %) | 2.527 (30.4 %) | 1.116 (15.5 %) | 3.300 (9.1 %) | 1.103 (16.4 %) |
| ss_hot | 0.114 (88.6 %) | 2.006 (44.7 %) | 0.994 (24.7 %) | 9.856 (1.4 %) | 2.336 (35.7 %) | 1.006 (23.8 %) | 3.000 (17.4 %) | 0.994 (24.7 %) |
| ff_cold | 0.280 (72.0 %) | 2.388 (34.2 %) | 1.212 (8.2 %) | 9.241 (7.6 %) | 2.718 (25.1 %) | 1.225 (7.2 %) | 3.600 (0.8 %) | 1.212 (8.2 %) |
| fs_hot | 0.206 (79.4 %) | 2.009 (44.7 %) | 0.991 (24.9 %) | 9.850 (1.5 %) | 2.339 (35.6 %) | 1.004 (24.0 %) | 3.000 (17.4 %) | 0.991 (24.9 %) |
| sf_cold | 0.166 (83.4 %) | 2.385 (34.3 %) | 1.215 (7.9 %) | 9.187 (8.1 %) | 2.715 (25.2 %) | 1.227 (7.0 %) | 3.600 (0.8 %) | 1.215 (7.9 %) |
| limit | 1 uA | 3.63 V | 1.32 V | 10 uA | 3.63 V | 1.32 V | 3.63 V | 1.32 V |

Every row is met at every corner. Three of them are thin:

- The bounce current, 9.86 uA at ss_hot and 9.85 uA at fs_hot against 10 uA, 1.4 % of margin. On the schematic netlists the bench's old deck gave 3.76 to 4.44 uA (`build/venv/bin/python studies/bounce_edge.py levels`, commit d86e0ee). The rest is the wiring capacitance of TRIG in the detector to nets that move with VDDH: 17.1 fF to mid_p, 4.3 fF to gl and 3.5 fF to VDDH, as fosrail.detector.trig_couplings reads them from the extracted detector of commit 746e935. The floorplan's shield of TRIG is meant to take that share away.
- VDDH-first, at 3.60 V against 3.63 V. With VDDL at 0 V, gl and gtop are at 0 V while Mp2's bulk and Mtop's drain are at VDDH, so those devices see the whole rail. The margin is the corner's supply against the limit, and no sizing can change it.

The power-on current is a floor, not a peak: 0.11 to 0.28 uA in the held copy once VDDL is up, against 0.0003 to 0.0033 uA on the schematic netlists (`studies/bounce_edge.py levels`, commit d86e0ee). The plan's third simulation traced it to the gl divider's current flowing out through the VSS wiring, which lifts Mn1's sources by microvolts above the ideal hold; these runs did not trace it again. The free copy's sense current never rises above zero.

The free TRIG is no row's figure, but it is where the clamp could turn itself on (the bounce's column from the run of commit a33608c, the others from 746e935):

| corner | power_on v_trig_max_mv | bounce | VDDH-first |
|---|---|---|---|
| tt | 188 | 14.1 | 495 |
| ss_hot | 80 | 21.8 | 215 |
| ff_cold | 263 | 10.7 | 541 |
| fs_hot | 8.3 | 19.3 | 11.4 |
| sf_cold | 464 | 11.2 | 546 |

While VDDL is low, Mn1 is off and nothing holds TRIG. Current from VDDH into the well lifts it until Mbot's source junctions carry that current, at 0.46 V at sf_cold in power_on and up to 0.55 V in VDDH-first, where VDDL stays at 0 V for 2 ms. By our reading the current is mostly displacement through the junctions of the well to VDDH; the runs do not split it, but the isolbox's 0.79 pF alone carries 0.79 pF × 3.6 V / 1 ms = 2.8 nA at sf_cold. In power_on the node falls back once gl turns Mn1 on (figure below). That forward-biases the emitters of the lateral NPN, at nanoamperes. The kit has no model of that bipolar device, so its collector current from VDDH is not simulated. The hot corners stay lower, by our reading because their junctions leak more. A path from TRIG to VSS that does not need VDDL would close this; the plan has none yet, and no row asks for it.

![Bounce on the extracted cells at ss_hot and tt](figures/bounce.png)

![Power-on on the extracted cells at sf_cold](figures/power_on.png)

The two figures are generated by `build/venv/bin/python studies/block_plot.py` on commit 4abb032, on the extracted cells, at the corner of the largest bounce current (ss_hot, with tt beside it) and of the largest free TRIG in power-on (sf_cold). Their figures match the sign-off run above.

### The gl divider

R2 and R3 are now both rhigh, 4.2 and 48.3 kOhm at 0.5 um, with Cgl at 1 pF, so R3 / (R2 + R3) is 0.920. With rppd for R2 and rhigh for R3 (the first cut, 1 and 50 kOhm), the two temperature coefficients differed in sign, and gl rose toward VDDL at the cold corners: in the plan's second simulation Mn1 saw 1.312 V in the bounce at sf_cold, 0.6 % under its limit.

`build/venv/bin/python studies/gl_window.py sweep` (commit 1f3da92) redraws only R2 and R3 in the schematic netlists, as rhigh of the lengths that fosrail.design gives, with R2 + R3 = 52 kOhm, and steps the ratio k at all five corners through the standby operating point and the free and held bounce:

| k | least gl / VDDL | at | largest Mn1 stress (V) | at |
|---|---|---|---|---|
| 0.880 | 0.8784 | ff_cold | 1.1768 | sf_cold |
| 0.901 | 0.8994 | ff_cold | 1.2046 | sf_cold |
| 0.902 | 0.9003 | ff_cold | 1.2059 | sf_cold |
| 0.920 | 0.9183 | ff_cold | 1.2296 | sf_cold |
| 0.938 | 0.9363 | ff_cold | 1.2531 | sf_cold |
| 0.939 | 0.9372 | ff_cold | 1.2544 | sf_cold |
| 0.960 | 0.9580 | fs_hot | 1.2812 | sf_cold |

The second review's rule (gl at least 90 % of VDDL in standby at every corner) sets the low edge at k = 0.902, at ff_cold. A margin of 5 % on Mn1's 1.32 V (1.254 V) sets the high edge at 0.938, at sf_cold. Totals of 51 and 100 kOhm move the edges by 0.001 at most. The low edge is not 0.900 because rhigh's ends (320 Ohm a resistor at 0.5 um) keep their value while the sheet moves between its corners, and the short R2 has the larger share of ends: at the bcs corners (ff_cold, fs_hot) k falls by about 0.0018, at wcs it rises by about 0.001. Temperature no longer moves the ratio. The chosen 0.920 sits where the two margins are alike: gl is 24 mV above 90 % of VDDL at ff_cold, and the bounce peak of gl is 25 mV under 1.254 V at sf_cold (`studies/gl_window.py point 4200 48300`, commit 1f3da92). The closing sign-off figures above (1.227 V at sf_cold, 7.0 % of margin) are on the extracted cells.

Cgl stays. At the chosen divider with Cgl at 0.1 pF, gl's bounce peak reached 1.2695 V at sf_cold and 1.2579 V at ff_cold, inside the limit but short of the 5 % margin, and the held bounce current rose from 3.77 to 5.77 uA at sf_cold (`studies/gl_window.py point 4200 48300 --cgl=1e-13`, commit 1f3da92; design review R11).

### Mn1 holds TRIG at the weakest corner

`studies/gl_window.py hold 4200 48300` (commit 1f3da92, schematic netlists) takes gl from the standby operating point, gives the current that Mn1 sinks with its drain at 0.1 V, and sets it against the largest current that Mp2 delivers into the held TRIG in the bounce:

| corner | VDDL (V) | gl (V) | Mn1 at 0.1 V (mA) | Mp2 into TRIG (uA) | ratio |
|---|---|---|---|---|---|
| tt | 1.2 | 1.104 | 2.527 | 3.782 | 668 |
| ss_hot | 1.08 | 0.995 | 1.589 | 4.183 | 380 |
| ff_cold | 1.32 | 1.212 | 3.348 | 3.445 | 972 |
| fs_hot | 1.08 | 0.992 | 1.841 | 4.089 | 450 |
| sf_cold | 1.32 | 1.216 | 3.166 | 3.527 | 898 |

At ss_hot, with VDDL at 1.08 V, Mn1 sinks 1.59 mA at 0.1 V, 380 times what Mp2 delivers on the schematic and 161 times the 9.86 uA of the extracted bounce, so TRIG moves by millivolts (22 mV at most in the free copy on the extracted cells). The sense current exceeds Mp2's own drain current by about 0.3 uA, which is gl's step reaching TRIG through the gate-drain capacitance of Mn1 and Mn2.

### The bounce model

fosrail/detector.py predicts the held bounce current from the design file and the tables (`predict_bounce`; `fosrail predict rail_clamp` prints it beside the ESD ramp's figures). The current is largest at the start of the edge, and two terms make it:

- the displacement current of Mp2's drain junction to its n-well at VDDH, 86 to 88 % of it, with the junction from the tables at vdd and along the edge, at the drain's area and perimeter that the kit's subcircuit gives a device netlisted without them (19 um2 and 101.52 um for Mp2's 100 um in four fingers, the same totals as the extracted device);
- gl's coupled step through the gate-drain capacitances of Mp2, Mn1 and Mn2. gl's share of VDDH's slope comes from the capacitances among gl, mid_p and rc and to VDDH at the operating point, and gl relaxes through R2 in parallel with R3 with about 1 ns. Mn1's capacitances come from one ngspice operating point a corner, since the tables hold only the 3.3 V devices.

With an extracted netlist (the post step reads the cells that the run simulated), the model adds TRIG's coupling capacitance to each net that moves, times the share by which that net moves: all of VDDH's step, about half for mid_p, 5 % for gl. studies/bounce_split.sp (commit 2a0b9a8, schematic netlists of the first cut) split the current by holding gl, mid_p or rc: mid_p's charge passed on by Mp2 and Mp1's rise in current show only after the edge (0.02 to 0.30 uA) and never set the peak, so the model leaves them out. tests/test_bounce_model.py holds the junction term to a hand calculation from the tables at tt, the junction to ngspice's own value for the netlisted Mp2 within 0.5 %, and the whole model to a held bounce of the schematic detector at all five corners between 1 % low and 3 % high, which fails the junction alone (14 % low) and a junction counted twice.

The post step prints the model's error against each sign-off run as bounce_err_pct, which no row judges. In the run of commit 746e935, whose bench stepped 1 ns at most over the edge, and in the run of commit a33608c, whose bench resolves the edge's corners:

| corner | predicted with wiring (uA) | simulated, 746e935 (uA) | error | simulated, a33608c (uA) | error |
|---|---|---|---|---|---|
| tt | 8.139 | 8.622 | 5.6 % | 9.501 | 14.3 % |
| ss_hot | 8.734 | 9.065 | 3.7 % | 9.856 | 11.4 % |
| ff_cold | 7.635 | 8.282 | 7.8 % | 9.241 | 17.4 % |
| fs_hot | 8.683 | 9.048 | 4.0 % | 9.850 | 11.8 % |
| sf_cold | 7.675 | 8.223 | 6.7 % | 9.187 | 16.5 % |

The model gives the plateau of the current after the edge's start, and not the peak just after the lower corner, which only a resolved edge shows. On the schematic detector the resolved held bounce reads 3.6 to 9.1 % above the model (a run through fosrail.benches of tests/cases/held_bounce.spice with the bench's edge, on commit a33608c), and tests/test_bounce_model.py keeps that comparison as a listed miss beside the one on the old edge, which still holds within -1 to +3 %. Beyond that, the model reads low on the extracted cells because their pMOS carry the kit's post-layout overlap (pre_layout=0), which lets mid_p follow VDDH by 0.61 of the step against 0.51 in the schematic, and the tables hold only pre-layout devices.

## The sizing

`fosrail size rail_clamp` chooses the detector's sizes and the clamp's folding for the least block area that meets every binding row at every corner with the margin of design/rail_clamp.inputs.toml, writes them into design/rail_clamp.toml, and ends with closing runs of every bench at schematic level at every corner, which fail on any miss. `make` runs it after the tables, and CI fails when the design file that it writes differs from the committed one.

### What it takes as given

The inputs file holds everything that no row sizes, with its reason:

| input | value | why it is an input |
|---|---|---|
| margin | 15 % on trigger_current and on_time, 5 % on every other binding row | held on the extracted block, at the worst corner |
| Mtop, Mbot | 300 um in total at 0.45 um, folded in 5 to 40 um fingers | no row that ngspice can check depends on the clamp's width, since ngspice has no snapback model and the trigger benches hold the clamp's side of TRIG; the width is the paper's Table III (300 um at 0.3 um reached 3.75 kV HBM with the detector), an estimate, and no HBM claim is made |
| Cgl | 1 pF | nothing in the model depends on it, and least area would remove it (design review R11) |
| gl divider | rhigh, ratio 0.92, R2 + R3 = 51 kOhm | the ratio sits in the window of section "The gl divider"; the total is the least that the second review's case 2 allows |
| Mn2, Rg | 10 um at 0.45 um, 10 kOhm | no row depends on them |
| C | at least four times Mp1's gate capacitance at every corner | design review R4 |
| Mn1 | 0.13 um, 5 um fingers, TRIG held within 50 mV | see below |
| search | pMOS lengths 0.40 and 0.545 um (the tables' two shortest), widths 20 to 300 um on a 10 um grid and then 2.5 um round the choice, fingers of 5 to 30 um; R1 of rhigh at 0.5 um; C from 0.2 to 6 pF on 40 steps | |

Two tables per row and corner come from a measurement. The extraction allowance is the extracted figure minus the schematic figure, in the row's unit. An offset suits the bounce current, whose extra is TRIG's wiring capacitance (R19) and does not shrink with Mp2, and it is within a few percent of a ratio for the others. The model factor is the schematic figure over the model's, for the three rows that the model predicts. Both are measured by `studies/allowance.py DESIGN VALUES` from a sign-off run and the closing runs of the same design. The inputs hold those of the second sizing on the floorplan of section "The detector's layout" (commit 8d66597, signoff run in this checkout, 14 of 14 spec items passed). At ss_hot the trigger current loses 0.54 mA and the bounce current gains 1.41 uA to extraction, against 0.44 mA and 5.19 uA on the first cut, and the model reads the trigger current 1.1 % high and the bounce current 0.5 % high.

### How it searches

A row's target for the model at a corner is its limit with the margin, less the allowance, divided by the model factor (23.0 mA less -0.54 mA over 0.989 gives 23.8 mA of model trigger current at ss_hot). The search then runs in rounds, at most three:

1. Mn1 by a direct ngspice sweep (below), and its gate capacitances at each corner's gl for the bounce model.
2. For each pair of pMOS lengths and each corner, the series current of Mp1 and Mp2 into TRIG at 0.7 V with VDDH at 7 V, from the tables, over the ratio of their widths and Mp1's Vsg. It scales with Mp2's width at a given ratio, so one table serves every pair of widths.
3. For each pair of widths and each C of the grid, the least R1 that meets the trigger-current and on-time targets at every corner. Along the ramp's tail rc relaxes with R1 (C + Cg), so Mp1's Vsg at 10 ns and the time at which the current falls through 10 mA come in closed form from that table. R1 is found by bisection, and a pair that exceeds the on-time's upper bound or breaks the rule on C is dropped.
4. For each pair of widths, the pMOS finger counts of least block area at the first C that the tail allows (for every count of one device, the fewest of the other whose fingers are no taller), then the C and R1 of least area, and of equal areas the shortest R1. The candidates go in order of the block's modelled area, then the narrower Mp2, whose drain junction sets the bounce current, then the narrower Mp1 and the shorter R1, until one meets the bounce target in the full bounce model. A finer grid round it does the same. Over the clamp, many candidates share one outline, so these ties decide.
5. The pMOS finger counts and the clamp's folding of least area at which the bounce still holds, of equal areas the fewest fingers. A finger must lie on the kit's 5 nm grid, since the PCell snaps it and the kit's LVS then reads another total width (155 um in six fingers drew 154.98 um, and `make klvs` failed).
6. The full time-stepped ESD ramp model at the chosen point. Where it misses a target, the difference between it and the closed form corrects the next round.

Picking a worst corner is one function, fosrail/worst.py, which the sizing, the closing runs, the Mn1 sweep and the studies use. tests/test_worst.py holds it with unequal figures in both orders, and the fault worst_case_swap, which swaps min and max, makes that test fail under signoff's faults check.

### Mn1

The tables hold only the 3.3 V devices, so Mn1 is sized by a direct ngspice run per corner (fosrail/mn1.py). Each run holds 23 copies side by side, from 2 to 24 fingers of 5 um, each with its gate on that corner's gl, its own TRIG and its own isolbox, while VDDH steps by 330 mV in 1 ns. Each TRIG also takes 110 uA during the edge, which is the detector's 10 uA of the bounce row and the clamp's drain junctions into TRIG (97 uA at ss_hot on the extracted first cut against 25 uA on its schematic, since the drawn drains are wider than the kit's subcircuit assumes). The least width whose TRIG rises 50 mV at most at every corner is taken, a fourteenth of the lateral NPN's 0.7 V cut-in. A single finger is left out, because the detector's gate bar cannot contact it.

Two fingers (10 um) hold TRIG within 43.0 mV at ss_hot, the worst corner. A hand calculation at ss_hot for two fingers (Mn1's Vds / Id at 50 mV, 115 Ohm, times the isolbox's 0.823 pF at 0.33 V/ns plus the detector's 10 uA) gives 32.4 mV against 31.0 mV from a sweep run without the clamp's current, and tests/test_mn1.py holds such a comparison within 30 %. The first cut's Mn1 was 20 um.

### The area model

fosrail/area.py gives each cell's bounding box from per-device extents (the kit's MOS diffusion of 2 × 0.34 um plus the fingers and their 0.38 um strips, the resistor's body with 0.61 um past each end, the MIM plate with 0.6 um round the MIM) placed as the layout scripts place them, with the constants of fosrail/floorplan.py, which both take. The block's box is the clamp's row, the detector's row above it, and whatever reaches past both: a plate taller than the rows, C's island past the row's end, or R1 longer than the row. Cgl and C are placed along the row by one function (floorplan.cap_lefts), which moves an island off Mp1's VDDH leg, and the model calls it too. The PCell extents were measured by drawing 257 PCells (`studies/area_model.py pcells`), and every fit was exact. tests/test_area.py holds the model within 10 % of the first cut's drawn cells, of a recorded variant, and of signoff's area of every cell of the sized design, and the model matched all three exactly to the grid. It also holds that R1 and C cost area only once they pass the clamp's row.

While the first cut was sized, drawing 29 variants found three layouts that failed at sizes the search may choose, mended in the layout scripts (R36). On this floorplan, a fault that narrows Mp1 to a quarter without changing its fingers left fingers of 1.25 um, too short for two bands, and its build failed until the bands got a least height (R42).

### The sized design

| device | first cut | first sizing | on the floorplan |
|---|---|---|---|
| Mp1 | 100 um at 0.45 um, 4 fingers | 150 um at 0.40 um, 6 fingers | 130 um at 0.40 um, 26 fingers |
| Mp2 | 100 um at 0.45 um, 4 fingers | 70 um at 0.40 um, 4 fingers | 70 um at 0.40 um, 14 fingers |
| Mn1 | 20 um at 0.13 um, 4 fingers | 10 um at 0.13 um, 2 fingers | 10 um at 0.13 um, 2 fingers |
| R1 | 250 kOhm | 247 kOhm | 142 kOhm |
| C | 2 pF | 1.37 pF | 2.51 pF |
| R2, R3 | 4.2 and 48.3 kOhm | 4.08 and 46.92 kOhm | 4.08 and 46.92 kOhm |
| Mn2, Mtop, Mbot, Rg, Cgl | as the inputs | the clamp in 20 fingers of 15 um | the same |

C and R1 moved because a plate now costs area only where it reaches past the rows. Along the ramp's tail the on-time follows R1 (C + Cg), so the search can buy the same time constant with a larger C and a shorter R1 at no cost in area, and of equal areas it takes the shortest R1. C stops at 2.51 pF, the largest value of its grid whose plate (42.1 um square) still ends under the top of the detector's row. The next value, 2.74 pF, would raise the block by 0.4 um in the area model. R1 falls from 247 to 142 kOhm (43.8 um of rhigh), and C is 11.6 times Mp1's gate capacitance at tt (`fosrail predict rail_clamp` on the design file of commit da9a113), against 5.5 times before, so the charge sharing on the edge is smaller. The pMOS fingers are the least that the inputs allow (5 um), since the tallest device sets the row's height, and Mp1 narrows from 150 to 130 um because the larger C holds rc lower on the ramp. Mp2 stays at 70 um, the narrowest that meets the trigger current.

The first sizing on the floorplan, with the first cut's allowances, chose Mp1 110 um and Mp2 80 um, R1 154 kOhm and C 2.51 pF (commit d269640), whose extracted bounce current was 4.97 uA at ss_hot in the sign-off run of that commit in this checkout. With the allowances measured on it, the search chose Mp1 130 um, Mp2 70 um and R1 141 kOhm (commit 8d66597). Its on-time held 14.5 % at fs_hot on the extracted block in a sign-off run of that design in this checkout, short of the 15 %, since its extraction took 3.5 ns off the on-time against the 2.0 ns measured on the first sizing. With the allowances measured again on it, R1 rose to 142 kOhm and nothing else moved (commit da9a113).

| cell | first cut (um2) | first sizing (um2) | on the floorplan (um2) |
|---|---|---|---|
| esd_detector | 4617.7 | 3882.7 | 3484.2 |
| stnmos_clamp | 2086.4 | 2086.4 | 2086.4 |
| rail_clamp | 6997.1 | 6142.4 | 3484.2 |

### Margins

Every binding row at its worst corner on the extracted block. The first sizing's are from the CI run of commit eb24951 on a fresh clone with an empty HOME, the floorplan's from the CI run of commit eadcbf1 on a fresh clone with an empty HOME, whose design and layouts are those of commit da9a113 (both 14 of 14 spec items passed, and 5 of 5 faults caught), and the first cut's from the sign-off run named above. The worst corner is the floorplan's, and it is the same for the others except predicted_on_time, whose worst was sf_cold:

| row | limit | first cut | margin | first sizing | margin | on the floorplan | margin | worst corner |
|---|---|---|---|---|---|---|---|---|
| trigger_current | at least 20 mA | 22.09 | 10.4 % | 23.95 | 19.7 % | 23.40 | 17.0 % | ss_hot |
| on_time | at least 200 ns | 263.2 | 31.6 % | 232.4 | 16.2 % | 230.7 | 15.3 % | fs_hot |
| on_time | at most 5000 ns | 937.3 | 81.3 % | 770.6 | 84.6 % | 773.3 | 84.5 % | sf_cold |
| bounce_current | at most 10 uA | 9.856 | 1.4 % | 7.129 | 28.7 % | 4.403 | 56.0 % | ss_hot |
| power_on_current | at most 1 uA | 0.280 | 72.0 % | 0.140 | 86.0 % | 0.030 | 97.0 % | ff_cold |
| bounce_stress_lv | at most 1.32 V | 1.227 | 7.0 % | 1.223 | 7.3 % | 1.223 | 7.3 % | sf_cold |
| power_on_stress_lv | at most 1.32 V | 1.215 | 7.9 % | 1.216 | 7.9 % | 1.216 | 7.9 % | sf_cold |
| bounce_stress_hv | at most 3.63 V | 2.718 | 25.1 % | 2.718 | 25.1 % | 2.718 | 25.1 % | ff_cold |
| power_on_stress_hv | at most 3.63 V | 2.388 | 34.2 % | 2.388 | 34.2 % | 2.388 | 34.2 % | ff_cold |
| standby_current | at most 200 nA | 0.069 |  | 0.093 |  | 0.091 |  | ff_cold |
| trigger_mismatch | at least 20 mA | 34.61 | 73.1 % | 38.16 | 90.8 % | 37.81 | 89.0 % | tt |
| predicted_trigger_current | at most 30 % | 12.2 | 59.3 % | 10.1 | 66.3 % | 8.67 | 71.1 % | sf_cold |
| predicted_on_time | at most 30 % | 0.63 | 97.9 % | 0.56 | 98.1 % | 0.91 | 97.0 % | fs_hot |

The trigger current and the on-time hold their 15 % on the floorplan. The faults on sizes are still caught, in the same run: with Mp1 at a quarter (32.5 um) the trigger current falls to 11.19 mA at ss_hot, though it stays above 20 mA at two corners (24.38 mA at most), and with R1 at 5 % the on-time falls to 11.68 ns at fs_hot and below 40 ns at every corner. The bounce current holds 56 % on the floorplan, where it held 28.7 % beside the clamp, since TRIG no longer runs beside mid_p and VDDH (section "Before and after"). The stress rows are set by the supplies and by gl's divider, which are inputs, and their margins stand where the divider's window put them. gl stays at 91.8 % of VDD_L or more in standby (ff_cold), which the closing runs check against the second review's 90 %, and R2 + R3 is 51 kOhm.

### The closing runs

`fosrail size` ends by rendering and netlisting the cells and benches of the candidate just sized, which it writes to build/size/candidate.toml and not yet to the design file (`make schematic netlist benches` with DESIGN set to it), and running all six benches at every corner on the schematic netlists, one ngspice thread a run, the standby bench at 27 C as its row asks, with gl's share of VDD_L added to its figures. Each binding row's figure plus its allowance is held to the limit with the margin, and the command fails on a miss, printing the row, the corner and the figure. The mismatch rows sample 20 seeds at tt, and the closing runs leave them to sign-off. The run writes build/size/closing/figures.csv. Only when the closing runs pass does the candidate become design/rail_clamp.toml; a failed sizing keeps the design file as it was and says so (design review R58). Before any search, the inputs are refused where the gl divider's R2 and R3, Rg or the least R1 of the search would be shorter than the kit's least resistor length.

For the floorplan's design, `fosrail size --closing-only` gave at the worst corners, on the schematic plus the allowance: trigger current 23.40 mA (17.0 %), on-time 230.7 ns (15.3 %), bounce current 4.403 uA (56.0 %), Mn1's stress in the bounce 1.223 V (7.3 %). Sign-off's extracted figures of the same design agree to the digits shown, since the allowances were measured on a design that differs from it only in R1 (141 against 142 kOhm).

The model's 15 % test of design review R4 now stands: tests/test_size.py runs the ESD ramp bench at schematic level at the two corners of least predicted trigger current of the sized point and holds the model's peak and on-time within 15 % of it. The rule that keeps C at four times Cg is still applied, and at the sized point it does not bind (C is 10.0 times Cg at ff_cold, its least).

### What it does not size

Cgl and the divider's ratio stay inputs, because the model holds gl's coupled step only within the bounce's held current, not gl's own peak, which sets bounce_stress_lv. The clamp's width is the paper's figure, and the sizing only folds it. The model factors and allowances are measured on a sign-off run of an earlier sizing. Where a new sizing lands far from it, the allowances may be off, as the on-time's was by 1.5 ns on the floorplan's second sizing (R39), and a sign-off run of the new design shows whether the margin holds.

## The datasheet

`fosrail datasheet rail_clamp` (`make datasheet`, after sign-off in every build) renders doc/datasheet.md's source, build/datasheet/rail_clamp.md, with its images and its figures as JSON. Every row's figures and the verdict come from report.json and values.csv of the sign-off run in build/signoff/rail_clamp, and the page names that run by the commit that `make signoff` records beside it, the report's date and the verdict line. The generator fails where the two files disagree (a figure of report.json that no value of its row in values.csv equals, a row in one that the other lacks), where either is missing, cut or garbled, and where the recorded commit is missing or older than the report, which would name another run (design review R33). A row that the run did not measure prints as not measured and never as met.

The plots and the supply-ramp table come from runs that the generator makes itself, on the netlists that the same sign-off run extracted: the ESD ramp at tt and at the corner of the least trigger current, the bounce at tt, and the power-on bench with both rails ramped in 1 ms, 100 us, 10 us and 1 us at every corner, 23 runs in all on one thread each. tests/test_datasheet.py holds the 1 ms column to sign-off's power_on_current at every corner within 1 %, and the ESD ramp's plotted peak at tt to sign-off's trigger current there, so a drifting deck or a plot of the wrong run fails. The layout picture is drawn from the built GDS by a headless KLayout view with the kit's layer colours, and the symbol from xschem/rail_clamp.sym with matplotlib (fosrail/pictures.py).

doc/datasheet.md is the render of the sign-off run of the CI run of commit fe2a0cd on a fresh clone with an empty HOME, copied with its images, rendered there again by the datasheet code of the commit after it. That code lists only the open items of the clamp and leaves out the power-on reset's rows of signoff/pending (por:spec, fosrail:sizing:por and the like), since each change of those rows changed the page's length and failed the test of the committed copy in the CI runs of commits a091230 and fe2a0cd. The figures of the renders of d3fab79, a091230 and fe2a0cd differ only in the standby current at 27 C (up to 2.6 %, at ss_hot) and in a fourth digit. Between the render of d3fab79 and one of a local sign-off run, the figures differed by at most 0.5 % (the standby current at ss_hot, 3.4 pA), the spread that the extraction leaves from run to run (design review R41), half of the 1 % that the committed copy's test allowed then. The CI run of commit 36dfab7 on another machine of this kind rendered 0.003284 nA there against the committed 0.003386, 3.0 % apart, and failed that test. The standby current at 27 C is a few picoamperes and its figure spreads by up to 7 % between sign-off runs (section "The figure's resolution"), so the test now allows 10 % on the two rows of the standby current at 27 C and keeps 1 % on every other figure, the 125 C row among them. A mismatch row's worst sample is not named, because which of nearly equal figures is worst changed between those runs.

The supply ramps answer a question that the specification leaves open. In the renders of the CI runs of commits d3fab79, a091230 and fe2a0cd, which agree there, the held trigger current stays between 0.014 and 0.043 uA down to a 10 us ramp at every corner, and at 1 us it jumps to 54 uA at fs_hot and 1.0 to 5.0 mA at the other corners, where the detector takes the ramp for an ESD edge. The fastest of the four ramps that the block tolerates is therefore 10 us: a chip team's supply must rise no faster than that, and between 10 us and 1 us nothing has been run yet. The free TRIG reaches 0.27 to 0.70 V at 10 us and up to 1.13 V at 1 us, where Mbot's source junctions conduct.

## The detector's Verilog-A model

models/esd_detector.va is the detector as one behavioural model with the ports of esd_detector (VDDH, VDDL, VSS, TRIG) and three inner nets (rc, mid_p, gl). It holds:

- R1 from VDDH to rc and C from rc to VSS, R2 from VDDL to gl, R3 and Cgl from gl to VSS;
- Mp1 (gate rc) and Mp2 (gate gl) in series from VDDH through mid_p into TRIG, both with their bulk on VDDH, so that Mp2 carries its body effect as mid_p falls;
- Mn1 (gate gl) from TRIG to VSS and Mn2 (gate TRIG) from gl to VSS;
- each transistor's gate charge, whose channel part turns on smoothly at each end of the channel;
- the depletion charge of mid_p's junctions (Mp1's drain and Mp2's source) and of Mp2's drain to the n-well on VDDH;
- the wiring capacitance between every two of the seven nets, as the extraction gives it.

Each transistor is a bulk-referenced EKV law, symmetric in source and drain, so it holds in both directions of Vds and from subthreshold to strong inversion with no switch. To the basic law it adds drain-induced barrier lowering (sigma), mobility reduction to second order (theta, theta2), velocity saturation (vsat) and channel-length modulation (lambda). A p-type device passes its voltages negated. fosrail/model.py holds the same laws in numpy, and tests/test_model.py holds the two to each other: the compiled model's operating point with VDDH at 0 V and TRIG at 2 V, where Mp2 and Mp1 carry current backwards, and with VDDL at 1.2 V and TRIG at 0.3 V, where Mn1 sinks it and Mn2 loads gl, matches the numpy laws within the test's 1 % (Mp1 and Mp2) and 2 % (Mn1).

### How the cards are fitted

`fosrail model rail_clamp` writes one card per corner:

- Mp1 and Mp2 are fitted to the pMOS table at the corner along the path that the detector model (section "The detector model") finds for them under the ESD ramp, at 80 points of the path, with a band of 0.5 V in Vsg and Vsd round each point and the path itself weighted three times. They are also fitted where they sit off or barely on at the operating point, in the bounce and on power-on (Vsg up to 1 V, Vsd up to 4 V, Mp2's Vbs up to 3 V). Currents above 1 uA are fitted by their ratio and below by their difference, except in that quiet region, where the leakage that sets mid_p at the operating point is fitted by its ratio down to 0.1 pA. Without it mid_p's operating point was up to 0.26 V off at ff_cold.
- Mn2 is fitted to the nMOS table over Vgs to 1.2 V and Vds to 1.5 V, where TRIG and gl keep it.
- Mn1, a 1.2 V device that no table covers, is fitted to a direct ngspice sweep over Vgs and Vds to 1.5 V.
- The gate charges are fitted to operating points of each device as the extraction netlists it (pre_layout=0), whose overlaps are smaller than the tables' pre-layout devices, since the extraction adds the wiring's own capacitance, which the pre-layout devices would count a second time.
- The junctions are fitted to the tables' junction capacitance at the drain areas and perimeters that the kit's subcircuit gives the devices (the same totals as the extracted devices).
- R1, C, R2, R3 and Cgl come from the design file at the corner's sheet resistance and MIM capacitance (the passives of the tables).
- The wiring capacitance between every two nets comes from sign-off's rc extraction of the detector (fosrail.wiring). The extraction is made once, so it is the same at every corner. Magic's floating pieces (net_*), a few aF each, are left out.

The printed error of a transistor's law is its largest error on the path, over the currents from 1 % of the path's largest current up, and for Mn1 and Mn2 over their whole grid from 1 % of their largest current up; a gate charge's error is in percent of the device's largest gate capacitance. A planted point with twice its current, at the peak of Mp1's path in the tt table, moves Mp1's printed error by more than 20 points (tests/test_model.py).

### Figures

`make model` and `make model-check` on the tree of commit f8fc8d2 in this checkout, against sign-off's figures of the run of `make` on the tree of commit 9d4ae21 (the same layouts, netlists and benches). The model runs with the extracted clamp in place of the extracted detector on the same benches at every corner:

| row | corner | model | sign-off | error |
|---|---|---|---|---|
| trigger_current (mA) | tt | 39.06 | 37.96 | 2.9 % |
| | ss_hot | 24.08 | 23.40 | 2.9 % |
| | ff_cold | 54.27 | 51.29 | 5.8 % |
| | fs_hot | 30.20 | 28.98 | 4.2 % |
| | sf_cold | 48.39 | 46.23 | 4.7 % |
| on_time (ns) | tt | 456.2 | 459.9 | 0.8 % |
| | ss_hot | 447.1 | 451.0 | 0.9 % |
| | ff_cold | 394.1 | 393.3 | 0.2 % |
| | fs_hot | 228.3 | 230.7 | 1.0 % |
| | sf_cold | 772.1 | 773.3 | 0.2 % |
| bounce_current (uA) | tt | 3.825 | 4.054 | 5.6 % |
| | ss_hot | 4.195 | 4.403 | 4.7 % |
| | ff_cold | 3.476 | 3.758 | 7.5 % |
| | fs_hot | 4.070 | 4.325 | 5.9 % |
| | sf_cold | 3.571 | 3.808 | 6.2 % |
| power_on_current (uA) | tt | 0.00012 | 0.0190 | under 1 uA |
| | ss_hot | 0.0019 | 0.0141 | under 1 uA |
| | ff_cold | 0.00012 | 0.0297 | under 1 uA |
| | fs_hot | 0.0030 | 0.0249 | under 1 uA |
| | sf_cold | 0.00011 | 0.0175 | under 1 uA |

Every figure lies within the 10 % target, so signoff/pending no longer holds fosrail:view:verilog_a. The largest errors are 5.8 % on the trigger current and 7.5 % on the bounce current, both at ff_cold, and 1.0 % on the on-time at fs_hot. The trigger current reads high at every corner, as the detector model does, because the model has no wiring resistance. The bounce current reads low by 4.7 to 7.5 %. mid_p now follows VDDH by about the extracted share, and most of what remains is the gate charge's rough shape in saturation (below).

The largest error of each law in the same run, over the bias range that the benches visit:

| corner | Mp1 | Mp2 | Mn2 | Mn1 | gate charges | junctions |
|---|---|---|---|---|---|---|
| tt | 9.2 % | 18.2 % | 10.5 % | 18.9 % | 12.5 to 32.8 % | 0.15 % |
| ss_hot | 30.8 % | 28.7 % | 7.9 % | 15.2 % | 13.1 to 32.0 % | 0.31 % |
| ff_cold | 13.6 % | 26.9 % | 12.0 % | 21.0 % | 11.2 to 32.9 % | 0.12 % |
| fs_hot | 32.2 % | 25.9 % | 7.9 % | 14.0 % | 10.9 to 31.7 % | 0.31 % |
| sf_cold | 13.8 % | 22.3 % | 12.6 % | 22.6 % | 13.7 to 33.5 % | 0.12 % |

Mp1's and Mp2's largest errors lie at the ends of the path: at the start of the edge, where Vsd is a fraction of a volt and the current is a few per cent of its peak, and where Mp1 nears its threshold late in the relaxation. Over the points of the path that carry at least a quarter of the peak current, each law lies within 5.9 % (Mp1) and 7.0 % (Mp2) of the table at tt, but only within 20.5 and 23.4 % at ss_hot and 19.5 and 21.1 % at fs_hot, where Mp2 reads low and Mp1 high as the current falls through 10 mA (a run of fosrail.model's fit on the tree of commit f8fc8d2). The errors of the two laws in series partly cancel through mid_p, which is why the on-time lies within 1 % at those corners, but the single laws are no better than that. Mn1's and Mn2's largest errors lie near their thresholds at low drain voltage. The gate charges miss by up to a third of a device's largest gate capacitance, in saturation at Cgd, where the law gives half the channel to each end that is on.

### Speed

studies/model_speed.py runs the hold-time bench's set-up (the detector alone under the 7 V ramp over 20 us, TRIG held at 0.7 V, no clamp) at ss_hot, on the extracted detector and on the model in turn, three times each on one thread, on the tree of commit f8fc8d2 with nothing else running. The extracted detector took 10.41 to 11.35 s (median 10.60 s) and the model 0.60 to 0.62 s (median 0.61 s), 17 times faster. Both include ngspice's start and the loading of the kit's models. The peak trigger current was 23.74 mA on the extracted detector and 24.53 mA on the model (3.3 % high), as in the table above at ss_hot.

### Hand calculation

tests/test_model.py runs the model alone under the ESD ramp at tt and holds it to a hand calculation from its own card. The figures below are from the same deck run by hand on the committed tt card of commit f8fc8d2. With Mp1 fully on along the edge (Cg = 184.5 fF: its channel, overlaps and gate to bulk), R1 = 142.0 kOhm and C = 2.510 pF, rc at the end of the 10 ns edge is 0.564 V by charge sharing and R1's charging (fosrail.detector.gap_v), and the model gives 0.533 V (5.5 % low, the test allows 15 %). Mp1's gate closes (Vsg back to the table's |Vtp| of 0.590 V) after R1 (C + Cg) ln(7 V C / ((C + Cg) |Vtp|)) = 919 ns by hand and 926 ns in the model (0.8 %, the test allows 10 %).

### What the model leaves out

- The junctions carry no DC current, and no gate leaks. The power-on current reads 0.0001 to 0.003 uA against the extracted detector's 0.014 to 0.030 uA, which is mostly that leakage; both lie far under the 1 uA of the row, and that is all the comparison asks of it.
- The detector's wiring resistance, so the trigger current reads 2.9 to 5.8 % high, as the detector model's does.
- The transistors outside the bias range that the benches visit: the laws are fitted there only, and their error grows past it, near 7 V of Vsd (where the tables rise steeply), and for Mp1 and Mp2 near threshold at the start of the ramp's edge.
- The gate charge has one channel term at each end, which turns on at one voltage for both ends, so Cgs and Cgd in saturation are only near the device's.
- Temperature inside a card: each card is fitted at its corner's temperature, and the model's only temperature dependence is the thermal voltage.
- Mismatch and noise.

## The power-on reset

The second block, cell por (ports VDDH, VSS and RESET_N), holds RESET_N low while VDD_H is below its rising threshold, releases it after a delay, and pulls it low again at once below the falling threshold. It is judged at schematic level in this release. Its sheet, xschem/por.sch, is rendered like the clamp's cells from a template whose device sizes are fields filled from design/por.toml. The template itself is laid out by scripts/draw_por.py, which places every device by part in columns with each pin on a short wire and a net label, and a test holds the template to the script's output. Devices are the kit's sg13_hv_nmos, sg13_hv_pmos, rhigh, cap_cmim and pnpMPA only. Q2 is eight pnpMPA drawn side by side, each with m=1.

| part | devices | what it does |
|---|---|---|
| divider | Rhys, Rtop, Rbot (rhigh, 0.5 um), Mph | vdiv = VDD_H Rbot / (Rhys + Rtop + Rbot) while the supply reads low; once the comparator reads good, Mph shorts Rhys and vdiv rises, which gives the hysteresis |
| reference | M1 and M2 (nMOS 16/20 um), M3, M4, M5 (pMOS 2/40 um), R1, R2, Q1, Q2_1 to Q2_8, Q3 | the nMOS pair holds Q1's emitter and the top of R1 equal, so I = delta-VEB / R1; M5 copies I into R2 and Q3, so VREF = VEB3 + (R2 / R1) delta-VEB |
| start-up | Ms1, Mri, Mrn | Ms1 lifts g, the pair's gate, while refbad is high (refok, its inverse through Mri and Mrn, is low); once VREF is up it carries no current |
| validity | Mpu1, Mpu2, Cv, Mv2 | two pMOS of 0.5/200 um in series with their gates at VSS pull refbad up by a current of their own, whatever the core does, and Cv (0.12 pF from VDDH) holds it up while VDD_H rises; Mv2, whose gate is VREF, pulls it down once VREF is up (subsection "Start-up"). refbad high holds the delay empty and starts the core |
| comparator | Mt, Ma (vdiv), Mb (vref), Mla, Mlb, Mc, Mcl, then Mib and Min | lowv is high while vdiv is below VREF; a pair with no tail current leaves lowv to leakage, which can hold it low, so below the level where the reference runs the validity hold, not the comparator, keeps RESET_N low; ok is lowv's inverse, the comparator's output that por_ramp probes |
| delay | Rd, Cd (2 pF), Mdis, Mhold2, the Schmitt trigger MP1 to MP3 and MN1 to MN3, Msp and Msn | ok charges Cd through Rd into the Schmitt trigger; lowv and refbad each empty Cd at once |
| output | Mg1p, Mg2p, Mg1n, Mg2n, Mop, Mon | RESET_N = ok AND the delayed sch; a fall of ok asserts RESET_N without waiting for Cd |

Three departures from the plan's table, each from a failing case found while drawing it (design review R55 to R57):
- The comparator's pair takes VREF on the side that drives its output stage, so a starved pair leans toward "supply low". Leakage can still hold its output at "good" when the pair has no tail current, as in a dip to 0.6 V at tt; the validity hold covers that case.
- The validity hold (Mpu1, Mpu2, Cv, Mv2) is a part that the plan has not. Between the start-up and full headroom, VDD_H of about 0.9 to 1.5 V, VREF lies below vdiv, and a working comparator then reads "good" on a reference that is not yet valid. Its pull-up is not a copy of the core's current, so a reference in its leakage state (VREF near 0.2 V at 125 C) reads as not valid; its current is counted in i_rest_ua.
- The hysteresis tap is switched by the comparator's own output (lowv), not by RESET_N's released state, so the comparator has its hysteresis during the delay as well.

Below about 1.0 V, the devices are too far into weak inversion for any of this to hold, and the specification judges RESET_N only from 1.0 V.

### The first cut

`fosrail firstcut por` (fosrail/por.py) writes design/por.toml from design/por.inputs.toml, and says so. It makes 16 small ngspice runs, four at a time, and took 2.0 s on the tree of commit a091230. The runs are:
- a sweep of one pnpMPA's VEB against emitter current (1 nA to 1 uA) and temperature (-40 to 125 C) at each corner (fosrail/pnp.py);
- one rhigh and one cap_cmim of the design alone at each corner and at -40 and 125 C at tt (fosrail.passives);
- the Schmitt trigger alone, for its rising threshold as a share of the supply.

The equations:
- R1 = delta-VEB(I0) / I0, with delta-VEB = VEB(I) - VEB(I / 8) from the sweep, for I0 = 50 nA at tt and 27 C. The kit's pnpMPA has nf = 1.015, so delta-VEB is 1.6 % above VT ln 8.
- The core's current at any corner and temperature is the fixed point of I = delta-VEB(I) / (R1 f), where f is rhigh's factor there.
- R2 / R1 makes VREF = VEB3(I) + (R2 / R1) delta-VEB(I) equal at -40 and 125 C at tt. With rhigh's temperature coefficient in f (1.164 at -40 C and 0.795 at 125 C), that is 9.536. The plain form with I0 T / T0 and VT ln 8, which a test keeps as the hand check of the sweep-based one, gave 10.06, and a VREF 30 mV higher that rose by 0.11 mV/K.
- The divider's total draws 0.3 uA at the corner of least rhigh (fs_hot, 0.596 of nominal): 16.78 MOhm. Rbot / total = VREF / rising trip, Rtop + Rbot = total VREF / falling target.
- The rising trip is set below 2.75 V by the mean over the corners of the ramp's slope (vdd per 1 ms) times the delay, to 2.714 V, for a falling target of 2.60 V.
- Rd gives 5 us with 10 % margin at fs_hot, where Rd Cd is 0.54 of nominal: delay = Rd Cd f ln(1 / (1 - x)), with x the Schmitt trigger's threshold (0.614 to 0.638 of the supply).

The cut chose R1 1.092 MOhm, R2 10.41 MOhm, Rhys 0.705 MOhm, Rtop 8.78 MOhm, Rbot 7.29 MOhm and Rd 5.386 MOhm, with Cd 2 pF and I0 50 nA. The MOS sizes are inputs. The pair and the mirror were sized from the 20-seed spread (section "Mismatch"). The design file is now written by `fosrail size por` (subsection "The sizing"), which reuses these equations; `fosrail firstcut por` (`make por-firstcut`) still writes the first cut, to build/firstcut/por.toml.

Against sign-off at schematic level (the run of `make por` on the tree of commit a091230), the cut predicts the release 29 to 34 mV low at every corner, for example 2.749 V against 2.781 V at tt and 2.764 V against 2.793 V at sf_cold. The ramp's slope times the delay is in its equation, but the comparator's own lag on the ramp is not (section "The trip's budget"). tests/test_por_firstcut.py holds each equation to a hand calculation, and at tt, on the built netlist, holds VREF within 2 %, its slope from -40 to 125 C within 1 mV/K, M3's current within 10 % and VDD_H where ok rises within 3 % of the equations. At the flat ratio the slope is near zero, where a swapped sign would pass, so a copy of the netlist with R2 at 80 % of its length is held too: there VREF falls by 0.338 mV/K in ngspice against 0.347 mV/K by the equations, and the test asks for the sign and 25 %.

### The sizing

`fosrail size por` (fosrail/size_por.py, `make por-size`) writes design/por.toml, and says so. It shares with the clamp's sizing fosrail/sizing.py: the rows of a limits file, the closing runs' verdict per row and corner with its table, and the writing of the design file, which goes to the run folder as build/size/por/candidate.toml first and to design/por.toml only once the closing runs pass (design review R58). Each block keeps its own variables, models and area, and also its own search and margins: the clamp walks its candidates in order of area with model factors and holds a share of each limit after the extraction's allowance, while the reset's rows are judged at schematic level, with no allowance, and its thresholds hold a share of their windows. The reset's search does not choose the pnp ratio (eight, as the plan gives it), the comparator's devices or the Schmitt trigger's: they stay as design/por.inputs.toml gives them, and choosing them from the MOS tables is not built yet.

The search runs over the bias current at tt (30 to 70 nA, seven values), the divider's current at its corner of least rhigh (0.15 to 0.4 uA, six) and Cd (0.5 to 3 pF, six), 252 points. At each, the first cut's equations (fosrail.por.values) give R1, R2, the divider and Rd, and predict VREF, the thresholds, the delay and the current at every corner; a point where a resistor would be shorter than the kit's least length is dropped. The devices of [mos] and [pnp] stay as the inputs give them. A point meets when, at every corner:
- the release, with the comparator's lag on the ramp (30 mV, from the budget study above), and the falling threshold lie three sigma of mismatch inside 15 % of their windows' half-width (2.58 to 2.92 V and 2.3875 to 2.8125 V);
- the hysteresis is 57.5 mV or more, and the delay 5.75 us or more and 170 us or less (15 % of each limit);
- the current from VDD_H, the divider's share plus five copies of the core's current (M3, M4, M5, Mt and Mcl) plus the validity hold's pull-up, which the sizing runs at each corner's supply, is under the architecture's goal of 1 uA, which is tighter than the limit's 1.7 uA with its margin.

The mismatch sigma of the trip is a model: the core pair's offset (Pelgrom coefficient 16.3 mV um, at M1's 16 x 20 um) times VREF's gain R2 / R1 + 1 / ln 8, the comparator pair's (12.8 mV um at Ma's 4 x 4 um), both over the divider's ratio, and the divider's own 1388 ppm, in quadrature; the coefficients are the budget study's 20 seeds at tt on the tree of commit a091230. On the sized design it gives 22.5 mV against 25.2 mV for sign-off's 20 samples of the release, and tests/test_size_por.py holds the two within 25 % on every CI run. Rd is set 2 % above the delay's held least to keep it there after rounding; the equation reads the delay 1.4 to 9.1 % short of ngspice over the benchmark's slice, on the safe side.

The area is the devices' drawn extents summed, each MOS, each rhigh as one straight PCell, the plates of Cd and Cv and the ten pnpMPA, with the kit's PCell growth past each device's size; tests/test_size_por.py draws the kit's PCells of the committed design and holds the sum of their boxes within 10 % of the model (12905 um2 drawn and modelled alike for the design file of commit 71cbddf, from the test's PCell draw run once outside pytest). The model leaves out the spacing of folded resistors and the routing; the block's layout is not drawn yet (signoff/pending: fosrail:later:por_layout).

The point of least area that meets is a bias of 40 nA, a divider of 0.4 uA and Cd of 2 pF, 12745 um2: R1 1.365 MOhm, R2 13.16 MOhm (R2 / R1 9.643), Rhys 0.384 MOhm, Rtop 6.664 MOhm, Rbot 5.533 MOhm and Rd 5.729 MOhm, against 0.7 MOhm more divider and 15 % less bias in the first cut. The search took 2.4 s and the whole command, with the closing runs of por_ramp, por_iq, por_fast and por_dip at the five corners on the candidate's schematic netlist, 17.8 s on 8 cores (taskset -c 0-7) and 39.0 s on 2 (taskset -c 0,1), on the tree of commit b11d3d0, against the budget of 2 minutes on 8.

Its closing runs and sign-off's run of `make por` on the same tree agree, and every row is met at every corner:

| row | tt | ss_hot | ff_cold | fs_hot | sf_cold | held | worst margin |
|---|---|---|---|---|---|---|---|
| rising_threshold (V) | 2.741 | 2.726 | 2.747 | 2.743 | 2.766 | 2.58 to 2.92 | 6.2 % of the limit at sf_cold |
| falling_threshold (V) | 2.579 | 2.569 | 2.590 | 2.608 | 2.555 | 2.3875 to 2.8125 | 8.5 % at fs_hot |
| hysteresis (mV) | 162.2 | 156.9 | 156.8 | 134.4 | 211.1 | at least 57.5 | fs_hot |
| release_delay (us) | 12.01 | 13.26 | 9.29 | 6.31 | 19.76 | 5.75 to 170 | 26.1 % at fs_hot |
| reset_held_low (V) | 0 | 0 | 0 | 0 | 0 | at most 0.255 | |
| quiescent_current (uA) | 0.512 | 0.569 | 0.553 | 0.949 | 0.332 | under the goal of 1 | 52.6 % at fs_hot |
| fast_ramp_pulse (us) | 20.54 | 23.02 | 16.58 | 15.03 | 26.93 | at least 1.15 | fs_hot |
| brownout_dip | 1 | 1 | 1 | 1 | 1 | at least 1 | |

rising_threshold_mismatch reads 2.678 to 2.775 V over the 20 samples at tt (mean 2.744 V, sigma 25.2 mV). The margin column is signoff's, in percent of the limit. The current by branch in por_iq:

| corner | divider (uA) | reference (uA) | comparator (uA) | rest (uA) | total (uA) |
|---|---|---|---|---|---|
| tt | 0.2703 | 0.1206 | 0.0804 | 0.0407 | 0.5116 |
| ss_hot | 0.2473 | 0.1609 | 0.1073 | 0.0555 | 0.5692 |
| ff_cold | 0.3380 | 0.1076 | 0.0717 | 0.0363 | 0.5534 |
| fs_hot | 0.4118 | 0.2682 | 0.1788 | 0.0917 | 0.9487 |
| sf_cold | 0.2029 | 0.0645 | 0.0430 | 0.0233 | 0.3320 |

Against the first cut the divider draws more (0.41 uA at fs_hot against 0.31) and the PTAT branches less (0.54 uA against 0.67). By the same area model the first cut was 12976 um2, so the sizing saves 1.8 % while the current at fs_hot falls from 0.984 to 0.949 uA, under the goal.

#### Against a direct sweep of one slice

`build/venv/bin/python studies/por_benchmark_slice.py --jobs 8` sweeps, outside CI, Rbot's share of the divider (0.97 to 1.03 of the design's, total and Rhys's share kept) and Rd (0.8 to 1.5 of the design's) at eight values each, 64 points, at fs_hot, where both the delay's least and the release's window bind. ngspice runs por_ramp at each point on a copy of the schematic netlist, and the equations predict the same points from the first cut's sweeps. Each side takes the point of least area with the release within 2.58 to 2.92 V and the delay at 5.75 us or more, without the mismatch. On the tree of commit b11d3d0, on 8 cores with nothing else running:

| side | wall time | points that meet | chosen share, Rd | ngspice at the choice | equations at the choice |
|---|---|---|---|---|---|
| ngspice, 64 runs | 58.7 s | 48 | 1.004, 5.729 MOhm | 2.731 V, 6.258 us | 2.735 V, 5.85 us |
| equations | 1.8 s | 48 | 1.004, 5.729 MOhm | 2.731 V, 6.258 us | 2.735 V, 5.85 us |

Both sides meet at the same 48 points and choose the same one, the design's Rd; the equations read the release 2.0 to 5.1 mV above ngspice's and the delay 1.4 to 9.1 % short. ngspice took 33 times the equations' wall time, most of the equations' share being the first cut's 16 sweep runs.

### The trip's budget

These figures are of the first cut. They come from studies/por_budget.py on the tree of commit a091230, with the design review table uncommitted, on 2026-12-24. The netlist is the same as that of the sign-off run beside it in build/signoff/por, which the script checks. It made 110 ngspice runs, four at a time, in 100 s.

The divider's ratio is k = 7.290 / (0.705 + 8.780 + 7.290) = 0.43457, so VDD_H moves 2.301 mV per mV at vdiv. All terms are in mV of VDD_H at the release.

| corner | (b) VREF's corner, over k | (c) core offset, per mV | (d) comparator offset, per mV | (e) slope times delay | comparator's lag on the ramp | DC trip | release (sign-off) |
|---|---|---|---|---|---|---|---|
| tt | 0 | -23.2 | -2.35 | 3.30 mV/us x 10.76 us = 35.5 | 28.9 | 2.7170 V | 2.7814 V |
| ss_hot | -14.7 | -23.2 | -2.35 | 3.00 x 12.09 = 36.3 | 24.8 | 2.7036 V | 2.7647 V |
| ff_cold | +14.2 | -23.2 | -2.30 | 3.60 x 8.67 = 31.2 | 30.1 | 2.7294 V | 2.7908 V |
| fs_hot | +18.1 | -23.2 | -2.35 | 3.00 x 5.62 = 16.9 | 25.8 | 2.7363 V | 2.7789 V |
| sf_cold | -13.0 | -23.2 | -2.35 | 3.60 x 18.22 = 65.6 | 24.5 | 2.7027 V | 2.7928 V |

- (a) The divider's ratio. It is one material at one width, so its ratio lies within 0.03 mV of the drawn k at every corner, and only mismatch remains: 1388 ppm of k at one sigma over the 20 seeds, 3.8 mV at the trip.
- (b) VREF at the corner's process, hbt corner and temperature, against tt at 27 C, over k.
- (c) The reference core's offset times VREF's gain. A copy of the netlist with 1 mV in series with M2's source moves VREF by -10.0 mV and the trip by -23.2 mV at every corner. That is ten times the comparator's term.
- (d) The comparator's offset. 1 mV at Ma's gate moves the trip by -2.3 mV.
- (e) The ramp's slope times the release delay (t_delay_us of sign-off's run).

The sixth column is a term that the plan's five leave out: the comparator's lag on the ramp, the VDD_H at which ok rises less the trip of a DC sweep. At 3.0 to 3.6 mV/us it is 25 to 30 mV, as large as (e). Sign-off's release equals the DC trip plus (e) plus the lag at every corner within 0.1 mV. The corners spread the release over 2.765 to 2.793 V, less than they spread the DC trip (2.703 to 2.736 V), since sf_cold's low VREF comes with its long delay.

### Mismatch

Sign-off's 20 fixed-seed samples at tt (rising_threshold_mismatch) read 2.7218 to 2.8146 V, mean 2.7843 V and sigma 24.3 mV, inside 2.55 to 2.95 V. signoff runs that row in every CI run, and `fosrail stretch-check por` fails on a sample outside it. The same 20 seeds in the study's own operating points give VREF a sigma of 9.10 mV, 20.9 mV at the trip, so the reference is most of the spread. The comparator's offset (sigma 3.19 mV at vdiv, 7.3 mV at the trip) and the divider (3.8 mV) add the rest. The study's DC trips and sign-off's samples of the same seeds correlate at 0.999. 9.10 mV of VREF is about 0.9 mV of offset in the M1 and M2 loop.

The pair and the mirror were sized from that spread. In exploration runs of 2026-12-24, on a netlist with the hand values that came before the first cut and the devices and nets that the sheet now draws, 20 seeds at tt gave the release a sigma of 39.7 mV with the pair at 4/10 um and the mirror at 1/20 um. With the pair at 16/20 um it was 25.2 mV, and with the mirror at 2/40 um as well, 16.7 mV. Those runs drew their own samples, so their sigma is not sign-off's.

### Quiescent current by branch

For the first cut, from por_iq in sign-off's run on the tree of commit a091230, read on the ramp's plateau from 1.3 to 1.5 ms (the sized design's are in subsection "The sizing"):

| corner | divider (uA) | reference (uA) | comparator (uA) | rest (uA) | sum (uA) | total (uA) |
|---|---|---|---|---|---|---|
| tt | 0.2052 | 0.1508 | 0.1005 | 0.0507 | 0.5072 | 0.5069 |
| ss_hot | 0.1877 | 0.2011 | 0.1341 | 0.0675 | 0.5904 | 0.5902 |
| ff_cold | 0.2566 | 0.1345 | 0.0897 | 0.0449 | 0.5257 | 0.5259 |
| fs_hot | 0.3127 | 0.3352 | 0.2235 | 0.1122 | 0.9836 | 0.9837 |
| sf_cold | 0.1540 | 0.0806 | 0.0538 | 0.0299 | 0.3182 | 0.3154 |

The divider is its current in Rbot. The reference is M3, M4 and M5. The comparator is its tail Mt and the output stage's load Mcl. The rest is every other device that takes current from VDDH; in the first cut's run it was mostly Mv1, a copy of the core's current, and since commit 240dc8a it is mostly the validity hold's pull-up, 67 to 182 nA (subsection "Start-up"). The worst corner is fs_hot at 0.984 uA, under the 2 uA limit and just under the 1 uA goal, with the PTAT branches at 2.2 times their tt share, as the plan foresaw. The divider draws its planned 0.3 uA there (0.313 uA), but the reference, the comparator and the rest draw 0.671 uA against the plan's share of 0.5 uA, since the validity hold adds a sixth copy of the core's current (Mv1) and the comparator's output stage carries one more (Mcl) whenever the supply reads good, as it does on the plateau. The branches add up to the total within 0.4 nA except at sf_cold, where they read 2.8 nA over it. There Mib's ids, read during the transient, is 2.9 nA, where an operating point gives 0.03 pA. We have not traced why. tests/test_por.py holds the sum within 2 % of the total at every corner.

### VREF against temperature

Operating points at each corner's process, passives and hbt corner and its vdd, with reltol 1e-6:

| corner | -40 C | 0 C | 27 C | 60 C | 90 C | 125 C | bias current at the corner's temperature |
|---|---|---|---|---|---|---|---|
| tt | 1181.4 mV | 1181.9 | 1182.2 | 1182.5 | 1182.8 | 1183.1 | 50.2 nA |
| ss_hot | 1175.0 | 1175.2 | 1175.4 | 1175.5 | 1175.6 | 1175.8 | 67.0 nA |
| ff_cold | 1188.4 | 1189.6 | 1190.2 | 1191.0 | 1191.6 | 1192.4 | 44.8 nA |
| fs_hot | 1186.6 | 1187.7 | 1188.4 | 1189.0 | 1189.5 | 1190.1 | 111.7 nA |
| sf_cold | 1176.6 | 1176.9 | 1177.1 | 1177.4 | 1177.6 | 1178.2 | 26.9 nA |

VREF moves by 0.9 to 4.0 mV from -40 to 125 C at every corner, and by 5 to 8 mV between the hbt and passive corners.

### The reference's headroom at the dip's bottom

At VDD_H = 2.2 V, operating points put VREF 2.5 to 4.2 mV below its value at vdd and the bias current within 1 %, at every corner:

| corner | VREF at vdd | VREF at 2.2 V | 10 us after a 1 us fall to 2.2 V | M3 at vdd | M3 at 2.2 V | 10 us after the fall |
|---|---|---|---|---|---|---|
| tt | 1182.2 mV | 1179.0 mV | 1136.0 mV | 50.2 nA | 50.0 nA | 46.9 nA |
| ss_hot | 1175.8 | 1173.3 | 1130.3 | 67.0 | 66.8 | 63.6 |
| ff_cold | 1188.4 | 1184.2 | 1144.5 | 44.8 | 44.4 | 41.1 |
| fs_hot | 1190.1 | 1187.2 | 1156.8 | 111.7 | 111.3 | 107.5 |
| sf_cold | 1176.6 | 1172.9 | 1111.1 | 26.9 | 26.7 | 23.8 |

After a fall from vdd to 2.2 V in 1 us, held 10 us, VREF is still 30 mV (fs_hot) to 62 mV (sf_cold, 1111 mV) low, since the 40 um mirror devices recover slowly. The comparator still reads "supply low" there, with VREF at least 153 mV above vdiv, so the dip is seen at every corner. por_dip, which judges it, is not drawn yet (signoff/pending: fosrail:bench:por_dip).

### Start-up

Ms1 injects into g while refbad is high, that is until VREF drives Mv2 past the validity hold's pull-up. studies/por_validity.py runs the hold alone at each corner on the design file of commit 240dc8a, with Mv2's gate swept:

| corner | Mv2 takes refbad low at VREF (V) | below VREF's 1.18 V by (mV) | pull-up current (nA) |
|---|---|---|---|
| tt | 0.931 | 249 | 115.7 |
| ss_hot | 0.824 | 356 | 66.6 |
| ff_cold | 0.987 | 193 | 182.5 |
| fs_hot | 0.753 | 427 | 69.3 |
| sf_cold | 1.067 | 113 | 176.9 |
| ff_hot | 0.745 | 435 | 77.7 |

The threshold follows Mv2's own threshold voltage, so it is lowest when hot. The pull-up is two pMOS of 0.5/200 um in series with their gates at VSS, so it does not depend on the reference: a reference in its leakage state (VREF near 0.2 V at 125 C) reads as not valid, and the start-up goes on injecting until it runs. Once VREF is up, Ms1's gate sits at VDD_H and the start-up draws nothing. The pull-up's current then flows through Mv2; the sizing runs the same deck (fosrail.por.pull_up_current) and adds it to the current from VDD_H, and tests/test_size_por.py holds that prediction within 5 % of sign-off's por_iq at each corner.

While VDD_H rises through about 1 V, the channels of Mpu1 and Mpu2 form and take part of their charge from refbad. Without Cv that pulled refbad below VSS, and the pull-up's current at that supply could not lift it past Mhold2's threshold in time. Meanwhile the starved comparator read "good", so on ramps of 20 to 500 us at tt, ss_hot, fs_hot and ff_hot RESET_N was released on a dead reference and rose to 1.02 to 2.72 V before it was asserted again (por_mid on the tree of commit 7a93c6e). Cv, from VDDH to refbad, carries refbad up with VDD_H instead. The least Cv that held RESET_N low on every ramp of por_mid at every corner was 30 fF, and the design takes 0.12 pF, four times that (runs of sign-off's por_mid decks with Cv added, which the message of commit 71cbddf records). Its cost is one 9 um MIM plate and, on a rising edge of VDD_H, a current of Cv times the slope that Mv2 must also sink, 0.12 pF times 0.33 V/us, 40 nA, on the 10 us ramp at 3.3 V.

After a dip that stops the reference, Cv lifts refbad on VDD_H's return and the pull-up keeps it up, so the delay is emptied and the core restarts, and the release comes only after the delay that follows VREF's return past Mv2's threshold. That threshold is lowest when hot, 0.745 to 0.824 V, but Mv2 must first discharge Cv against the pull-up, and VREF goes on recovering meanwhile. On the sign-off run of the tree of commit 71cbddf, RESET_N is released 6.6 to 35.5 us after the return from dips to 1.0, 0.6 and 0 V, and the rising trip that VREF sets at that release is 2.806 to 3.108 V, inside the window at every corner. The falling threshold 400 us later is 2.557 to 2.610 V.

Without Ms1 the reference stays off at every corner and RESET_N is never released; the fault por_no_startup plants that in a copy, and `make por-start-up-check` must then name both rows of por_fast and por_dip.

### Sign-off

signoff/por.toml runs por_ramp, por_iq, por_fast, por_dip, por_slow, por_deep and por_mid at the five corners of the limits and at its own corner ff_hot (ff, 125 C, 3.0 V, bcs passives and hbt), and the rising threshold over 20 fixed seeds at tt, on the schematic netlist that the build writes. Every row of the locked limits is stretch in this release, and signoff's spec check of an analog block with no binding row cannot run ("no binding row is measured by a bench"). The run therefore ends in SIGNOFF OPEN, with the row por:spec on signoff/pending, whose reason says so. `fosrail stretch-check por`, the last step of `make por`, reads sign-off's values.csv and fails CI on a row that is unmet, or measured at fewer corners or samples than the limits ask, unless signoff/pending lists that row (por:spec:ROW) or its bench as not drawn yet (fosrail:bench:BENCH). On the first cut (the tree of commit a091230, with por_ramp's steps of 1 us at most, design review R59) every row of por_ramp and por_iq was met at every corner; the sized design's figures are in subsection "The sizing":

| row | worst | limit |
|---|---|---|
| rising_threshold | 2.793 V at sf_cold (2.765 to 2.793 V) | 2.55 to 2.95 V |
| rising_threshold_mismatch | 2.815 V, sample 9 of 20 at tt | 2.55 to 2.95 V |
| falling_threshold | 2.607 V at fs_hot (2.556 to 2.607 V) | 2.35 to 2.85 V |
| hysteresis | 172 mV at fs_hot | at least 50 mV |
| release_delay | 5.62 us at fs_hot (5.62 to 18.2 us) | 5 to 200 us |
| reset_held_low | 0.24 uV at fs_hot | at most 0.3 V |
| quiescent_current | 0.984 uA at fs_hot | at most 2 uA |
| fast_ramp_pulse | 13.7 us at fs_hot (commit f083430) | at least 1 us |
| brownout_dip | 1 at every corner (commit f083430) | at least 1 |

The crossing runs and the layout stay on signoff/pending, and so does the sizing's choice of the comparator's and the Schmitt trigger's devices (fosrail:sizing:por).

### The fast ramp and the dip

por_fast (xschem/por_fast.sch) ramps VDD_H from 0 V to vdd in 10 us with every node at 0 V, and prints reset_pulse_us, the time from VDD_H = 1.0 V to the release of RESET_N, or 0 when RESET_N is never released within 100 us. por_dip (xschem/por_dip.sch) takes the 1 ms ramp from 0 V, holds to 1.3 ms, falls to 2.2 V in 1 us, holds 10 us and returns in 1 us. It prints reset_asserted, which is 1 only when RESET_N was above half of VDD_H just before the dip and fell below 0.3 V in it, and t_release_after_us, the time from VDD_H's return to the release after the dip, or 0. Both run at the five corners in `make por`. On the tree of commit f083430 (a local run of `make por`), the reset pulse is 13.7 us (fs_hot) to 25.1 us (sf_cold), every dip asserts RESET_N, and RESET_N is released again 6.4 to 17.8 us after VDD_H returns:

| corner | reset_pulse_us | reset_asserted | t_release_after_us |
|---|---|---|---|
| tt | 18.84 | 1 | 11.29 |
| ss_hot | 21.06 | 1 | 13.08 |
| ff_cold | 15.35 | 1 | 8.47 |
| fs_hot | 13.67 | 1 | 6.38 |
| sf_cold | 25.10 | 1 | 17.80 |

The fault por_no_startup (tests/faults/por_no_startup.patch) leaves Ms1 out of the sheet's template. signoff's faults check simulates binding rows only, and every row of this block is stretch, so its two entries in signoff/por.toml each run `make por-check` in the planted copy: the spec check alone and the stretch-row check, which must print "stretch row fast_ramp_pulse unmet" and "stretch row brownout_dip unmet". On a clean copy the same command passes. In the local run both faults were caught.

One hazard of the transient: on the hand values that came before the first cut, a run of the ramp at ngspice's default reltol stopped with 'timestep too small' at vdiv just after the trip (tests/test_por_firstcut.py runs its ramp at reltol 1e-4 for that reason). por_deep runs at reltol 3e-3 for the same kind of stop at Q1 on the return edge of a dip, which the bench's comment describes. On that edge the quasi-static model drives pu, the node between the two 200 um channels of the pull-up, to about -9 V for a fraction of a microsecond. The quasi-static model is not made for channels of 200 um on edges of 1 us, so we do not read that swing as the circuit's, and with Cv at 0.2 pF or more some runs of por_deep stopped there again (commit 71cbddf's message). No other run of sign-off's benches has stopped, at the six corners or over the 20 samples, and a void run would fail CI rather than pass.

por_ramp prints zeros for every threshold of a RESET_N that is never released, and lists its crossing measures under may_fail, so a dead block fails its rows with figures rather than voiding the run. A RESET_N held microvolts below VSS prints 0 V for v_out_max_v, since signoff refuses a negative figure that meets a lone maximum.

## Lookup tables

The sizing and the detector model take the devices' behaviour from tables rather than from ngspice runs. `make lut` (`fosrail lut`) simulates the kit's sg13_hv_nmos and sg13_hv_pmos at each of the five corners of the specification, at the corner's temperature, and stores one table per device and corner in build/lut/DEVICE_CORNER.npz. The passives of the same corner go into build/lut/passives_CORNER.json. The sizing code reads both through fosrail/lookup.py.

### How the tables are made

Each run is a batch ngspice deck in a folder of its own under build/lut/runs, started by fosrail/spice.py, the runner that every ngspice run of the project goes through, beside a copy of the kit's .spiceinit. It holds one length of one device. For every source-bulk voltage there is one unit device with its own bulk source, and all of them share the gate and drain sources, so one nested DC sweep of Vds inside Vgs covers a whole length. The deck saves PSP's operating-point values of every unit device and writes them to a binary raw file, which spice.read_raw reads with spicelib's RawRead. Before anything is stored, the runner checks on top of spicelib that the file holds one plot, its variables in order and as many as announced, exactly the bytes that its points need (spicelib passes over bytes after the values), the point count, both sweep voltages at every point, and that every value is finite. It takes spicelib's stored values and not its get_wave, which returns the magnitude of a vector named time. When spicelib replaced the project's own reader (commit a33608c), `fosrail lut --corner tt` before and after gave tables and a passives file equal in every array and value, and one run of the 10 ps deck of studies/bounce_edge.py at tt, on the extracted cells, gave the same figure and vectors with both readers. A run that exits with an error, logs one or falls back to a transient operating point fails the whole build, and no table of that build is written. The decks load the kit's corner files through spice.corner_lines, as every other deck does, so they also load the 1.2 V MOS and diode sections that they do not use. The first run of each corner also holds the unit passives.

The decks set num_threads=1. Without it, ngspice 45 starts OpenMP threads for the model evaluation whatever OMP_NUM_THREADS says: one pMOS run by hand on 2026-12-23 took 6.9 s of wall time and 13.1 s of processor time, and 11.5 s and 11.2 s with the setting. No compatibility mode (ngbehavior) is set, so the kit's models are read with ngspice's default behaviour.

| axis | sg13_hv_nmos | sg13_hv_pmos |
|---|---|---|
| Vgs and Vds | 0 to 7 V in 50 mV | 0 to 7 V in 50 mV |
| Vsb | 0 to 2 V in 0.25 V | 0 to 6 V in 0.25 V |
| L (um) | 0.45, 0.605, 0.93, 2.0 | 0.40, 0.545, 0.855, 2.0 |
| points a corner | 0.72 million | 1.99 million |

The lengths run from the minimum to 2 um, evenly spaced in 1/L. Voltages and values are magnitudes, because PSP reports a pMOS with the signs of an nMOS. An nMOS table is indexed by Vgs, Vds and Vsb, a pMOS table by Vsg, Vsd and Vbs, the n-well standing above the source as Mp2's does once Mp1 turns off. The unit device is one finger of 10 um with its drain and source area (3.4 um2) and perimeter (20.68 um) given explicitly, as the kit's subcircuit draws one finger.

| value | per | from PSP's operating point |
|---|---|---|
| id | um of width | ide, the drain terminal current |
| gm, gds | um of width | gm, gds |
| cgs, cgd | um of width | cgs + cgsol, cgd + cgdol (intrinsic and overlap) |
| cgb | um of width | cgb |
| vth | | vth at the point |
| cj_area | um2 of drain area | cjdbot |
| cj_perimeter | um of drain edge away from the gate (PD - W) | cjdsti |
| cj_gate_edge | um of drain edge along the gate | cjdgat |

PSP gives no operating-point value for the gate-bulk overlap, so cgs + cgd + cgb reads 0.6 % under the AC gate capacitance of the nMOS. gm/Id is the ratio of the gm and id tables at the point, because both are zero at Vds = 0. The three junction values do not depend on the gate, so they are stored on one axis of drain-bulk voltage, 0 to 9 V for the nMOS and 0 to 13 V for the pMOS, each point taken from the unit device of the lowest Vsb that reaches it at Vgs = 0. `drain_junction(vdb, ad, pd, w)` adds them as the kit's PSP instance counts them.

The passives are two rhigh and two rppd resistors of 0.5 um by 5 and 20 um, each with 0.1 V across it, and two square MIM capacitors of 10 and 20 um measured at 1 MHz. The difference of the two resistors gives the sheet resistance per effective square, over the width that counts the kit's offsets (the section "The circuit"), and the shorter one then gives the end resistance. The two squares give the capacitance per area and per perimeter.

### Look-up

`lookup.load(device, corner)` refuses a missing table and a table whose recorded kit, device or corner differs from what is asked for. Given a corner of the specification, the recorded process, supply, temperature and resistor and capacitor corners must all match. The look-up interpolates linearly in Vgs, Vds, Vsb and 1/L. id, gm and gds are interpolated as asinh(x / s), with s = 1e-15 A/um for id and 1e-14 S/um for the conductances, which is logarithmic in weak inversion and linear through zero. A point outside the grid is refused, never extrapolated.

### Accuracy

studies/lut_accuracy.py compares the look-up with one direct operating point of the same device at a point off the grid in every voltage: Vgs 1.23 V, Vds 2.47 V and Vsb 0.6 V for the nMOS, and Vsg 1.87 V, Vsd 3.33 V and Vbs 3.0 V for the pMOS. Run on commit 3387707, in percent (Vth in mV):

| device | corner | W (um) | L (um) | id (%) | gm (%) | gds (%) | cgs (%) | cgd (%) | cgb (%) | Vth (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13_hv_nmos | tt | 10 | 0.45 | -0.24 | -0.22 | -0.20 | -0.01 | +0.00 | +0.04 | -0.41 |
| sg13_hv_nmos | ss_hot | 10 | 0.45 | -0.24 | -0.21 | -0.19 | -0.01 | +0.01 | +0.06 | -0.48 |
| sg13_hv_nmos | ff_cold | 10 | 0.45 | -0.21 | -0.20 | -0.19 | -0.02 | +0.01 | +0.04 | -0.38 |
| sg13_hv_nmos | fs_hot | 10 | 0.45 | -0.15 | -0.15 | -0.11 | -0.00 | +0.00 | +0.04 | -0.50 |
| sg13_hv_nmos | sf_cold | 10 | 0.45 | -0.34 | -0.29 | -0.29 | -0.02 | +0.01 | +0.03 | -0.37 |
| sg13_hv_nmos | tt | 10 | 0.5 | +1.62 | -0.44 | -1.07 | +1.93 | -0.02 | +2.13 | -8.77 |
| sg13_hv_nmos | tt | 15 | 0.45 | +1.82 | +0.66 | +1.21 | -0.03 | -0.03 | -0.17 | -0.50 |
| sg13_hv_pmos | tt | 10 | 0.4 | -0.28 | -0.17 | -0.16 | -0.02 | +0.00 | +0.03 | -0.00 |
| sg13_hv_pmos | ss_hot | 10 | 0.4 | -0.29 | -0.19 | -0.18 | -0.04 | +0.01 | +0.04 | +0.00 |
| sg13_hv_pmos | ff_cold | 10 | 0.4 | -0.23 | -0.13 | -0.12 | -0.01 | +0.00 | +0.02 | -0.00 |
| sg13_hv_pmos | fs_hot | 10 | 0.4 | -0.25 | -0.15 | -0.14 | -0.03 | +0.01 | +0.03 | +0.00 |
| sg13_hv_pmos | sf_cold | 10 | 0.4 | -0.28 | -0.16 | -0.15 | -0.02 | +0.00 | +0.02 | -0.00 |
| sg13_hv_pmos | tt | 10 | 0.45 | +0.34 | -0.39 | -2.63 | +1.85 | -0.19 | +3.06 | -7.32 |
| sg13_hv_pmos | tt | 25 | 0.4 | +1.66 | +1.65 | +4.29 | +0.19 | -0.28 | +0.64 | -0.18 |

At the tables' own lengths every value lies within 0.35 % at all five corners. Between two lengths the error grows to about 3 % (gds of the pMOS at the first cut's 0.45 um, cgb 3.1 %, Vth 7 to 9 mV), and a finger of another width adds up to 4.3 % (gds at 25 um). The sizing should therefore choose lengths on the grid, or take the lengths' error into its margin.

tests/test_lut_tables.py holds these on every CI run: the off-grid point of both devices at all five corners within 1 % and 10 mV, the pMOS at 0.45 um within 3 % (gds 5 %), the sum of the gate capacitances within 1 % of an AC simulation, gm and gds within 2 % and 10 % of the slopes of id, Vth within 100 mV of the linear extrapolation of id at 50 mV, and the junction within 3 % of the kit's zero-bias values and, for the bottom junction, of its grading at 3.3 V.

### Passives by corner

From `make lut` in the CI run on commit 3387707 (sheet resistance per effective square):

| corner | R and C corner, temperature | rhigh (ohm/sq) | rppd (ohm/sq) | MIM (fF/um2) | MIM (aF/um) |
|---|---|---|---|---|---|
| tt | typ, 27 C | 1360.0 | 260.00 | 1.5000 | 40.00 |
| ss_hot | wcs, 125 C | 1351.1 | 291.86 | 1.6506 | 40.02 |
| ff_cold | bcs, -40 C | 1186.8 | 231.75 | 1.3497 | 39.99 |
| fs_hot | bcs, 125 C | 810.7 | 238.80 | 1.3505 | 40.01 |
| sf_cold | wcs, -40 C | 1978.0 | 283.26 | 1.6496 | 39.99 |

tests/test_lut_tables.py holds every figure against the kit's corner values (cornerRES.lib and cornerCAP.lib) with the models' temperature coefficients about 27 C, within 0.2 % for the sheet resistance and the capacitance per area. The temperature coefficients pull the two resistors apart: rhigh falls by 2300 ppm/K and rppd rises by 170 ppm/K, so from 27 to 125 C the sheet of rhigh drops by 20.5 % and that of rppd rises by 2.0 %. That is the drift of the gl divider of two materials that the power-on and bounce benches will show.

### Run time and size

The time of `make lut` on 8 and 2 cores is in the section "Run times", against the plan's budget of 5 minutes on 8 cores. In the CI run on commit 3387707 on 8 cores, the 40 runs summed to 251 s of ngspice. The tables take 362 MB in build/lut, more than the plan's estimate of 270 MB, because each point holds seven values. `/usr/bin/time -v fosrail lut` on the same commit gave a peak of 1.06 GB, most of it the finished runs' tables held until each device and corner is complete, and the raw files being read.

## The second review's cases

A second review of the plan and the specification raised three cases without simulating them. Each case was then run in the shortest simulation that could show it, and all three held. None of the parts they concern is built yet, so each case is kept as a rule for the part that will be built, and the pending row of that part names the rule in its reason.

The figures below come from `python3 studies/run.py DECK` on commit bb7feb8 on 2026-12-22, on the schematic netlists of the first cut at the five corners of the specification.

### Case 1: the trigger-current rows pass whatever the detector delivers

When the trigger node is free, the clamp's side of the sense source is tied only to the clamp's junctions. Most of what the detector pushes into TRIG can then leave through Mn1 instead of through the sense source. In the bounce, Mtop's drain junction also drives current back through the sense source and cancels part of Mp2's.

studies/free_trigger_node.sp runs the power-on ramp and the 330 mV bounce at tt with the clamp side free and held at 0 V, with and without a fault current of 100 uA from VDDH into the detector's TRIG.

| clamp side of TRIG | fault | power-on, largest sense current | bounce, largest sense current | bounce, least sense current |
|---|---|---|---|---|
| free | none | 0.04 nA | 6.51 uA | -24.2 uA |
| free | 100 uA | 99.9 uA | 6.52 uA | -24.2 uA |
| held at 0 V | none | 0.47 nA | 4.04 uA | -0.37 uA |
| held at 0 V | 100 uA | 100.0 uA | 104.0 uA | 99.6 uA |

With the node free, the bounce row (10 uA) passes with the fault in place, so the case holds there. The power-on ramp still showed this fault with the node free, because Mn1's gate follows VDD_L and Mn1 is off early in the ramp. A fault that starts once VDD_L is up would be hidden in the same way.

The power_on and bounce benches therefore measure itrig_max_ua with the clamp side of TRIG held at 0 V, and a free copy of the block in the same deck gives v_trig_max_mv and the stress figures (section "Power-on and bounce").

### Case 2: least-area sizing shrinks the gl divider

No row limits the current that the divider draws from VDD_L or how far below VDD_L it sets gl. Least area would therefore shrink R3, which loads VDD_L and weakens Mn1.

studies/gl_divider.sp compares the first cut (R2 1 kOhm of rppd, R3 50 kOhm of rhigh) with R3 cut to 1 kOhm, at an operating point with Mn1's drain at 0.1 V. The deck keeps the lengths of the first length formula, which simulate R2 at 991 Ohm and R3 at 54.7 kOhm (section "The circuit").

| corner | gl, first cut (V) | gl, R3 of 1 kOhm (V) | VDD_L current, first cut (uA) | VDD_L current, R3 of 1 kOhm (uA) | Mn1 at 0.1 V, first cut (mA) | Mn1 at 0.1 V, R3 of 1 kOhm (mA) |
|---|---|---|---|---|---|---|
| tt | 1.179 | 0.600 | 21.5 | 606 | 2.83 | 0.30 |
| ss_hot | 1.059 | 0.540 | 19.5 | 499 | 1.81 | 0.14 |
| ff_cold | 1.295 | 0.660 | 27.1 | 728 | 3.65 | 0.63 |
| fs_hot | 1.051 | 0.540 | 32.1 | 595 | 2.03 | 0.33 |
| sf_cold | 1.302 | 0.660 | 16.4 | 614 | 3.57 | 0.32 |

At tt the nominal values give 1.2 V × 50 / 51 = 1.176 V for gl and 1.2 V / 51 kOhm = 23.5 uA, within 0.3 % and 9 % of the simulated figures. Cutting R3 multiplies the VDD_L current by 20 to 40 and divides Mn1's pull-down by 6 to 13, and no row of the specification notices either change.

The sizing must therefore keep R2 + R3 at 51 kOhm or more and gl at 90 % of VDD_L or more in standby at every corner, and its closing runs check both again. The first cut met both (gl was 97 % of VDD_L at fs_hot, its lowest). The divider of one material that replaced it (52.5 kOhm, 0.92) keeps gl at 91.8 % of VDD_L or more at every corner in `studies/gl_window.py point 4200 48300` (commit 1f3da92, schematic netlists). Until the sizing exists, the pending row fosrail:sizing:rail_clamp carries this rule.

### Case 3: the power-on reset has no reference

A divider of VDD_H into a Schmitt trigger of 3.3 V devices trips where the divided voltage reaches an nMOS threshold. That threshold moves with temperature and process by more than the threshold windows allow.

studies/por_threshold.sp takes the gate voltage of a 1 um by 1 um sg13_hv_nmos at 100 nA at each corner's own temperature. With the divider scaled so that tt trips at 2.75 V, the rising threshold at each corner is 2.75 V times the ratio of the gate voltages.

| corner | gate voltage (V) | rising threshold (V) |
|---|---|---|
| tt | 0.585 | 2.75 |
| ss_hot | 0.533 | 2.50 |
| ff_cold | 0.588 | 2.76 |
| fs_hot | 0.464 | 2.18 |
| sf_cold | 0.659 | 3.10 |

The spread is 0.92 V against a window of 0.40 V (2.55 to 2.95 V), and fs_hot, sf_cold and ss_hot fall outside it. Resizing cannot mend this.

The power-on reset will therefore compare the divided VDD_H with a temperature-compensated reference built from the kit's bipolar devices (VBE plus a scaled delta-VBE), within the 2 uA quiescent limit, and make the hysteresis in the comparator. Until it is built, the pending row por:* carries this rule.

## Run times

.ci/run on a fresh clone of commit 6736174 with an empty HOME, on this machine (8 cores, 24 GiB), on 2026-12-23, with the cores limited by taskset. The schematic, netlist and bench steps took a second or less each. Sign-off includes the faults check, which plants four faults, each in its own copy of the project (76 s of it on 8 cores). Two of them build the layout and run `make esd-ramp` in their copy, and the check also runs that command on a clean copy. pytest ran 333 tests.

| cores | CI total | set-up (venv) | tables | layout | KLayout LVS | sign-off | ESD ramp | wiring | pytest |
|---|---|---|---|---|---|---|---|---|---|
| 8 (taskset -c 0-7) | 319 s | 16 s | 34 s | 6 s | 13 s | 157 s | 29 s | 3 s | 59 s |
| 2 (taskset -c 0,1) | 857 s | 20 s | 147 s | 7 s | 14 s | 524 s | 72 s | 2 s | 69 s |

With the power-on, bounce and VDDH-first benches, .ci/run on a fresh clone with an empty HOME took longer, mostly in sign-off's spec check (three more benches at five corners, two of them on two copies of the block; 111 s on 8 cores) and in its faults check (94 s against 76 s on 8 cores). On 8 cores the run of commit 5fa2b24 had no taskset but shared the machine with a few short test runs; the 2-core run is of commit 6909a97, which differs from it only in a test fixture. pytest ran 428 tests and one listed miss.

| cores | CI total | set-up (venv) | tables | layout | KLayout LVS | sign-off | ESD ramp | wiring | pytest |
|---|---|---|---|---|---|---|---|---|---|
| 8 | 430 s | 18 s | 44 s | 9 s | 18 s | 205 s | 36 s | 2 s | 96 s |
| 2 (taskset -c 0,1) | 994 s | 21 s | 146 s | 9 s | 18 s | 601 s | 76 s | 3 s | 119 s |

In the 2-core run sign-off's spec check took 370 s and its faults check 230 s.

Once signoff judged the ESD ramp rows itself and the bounce resolved its edge, the ESD ramp step left the build, and signoff's faults check simulates the two rows that the faults on Mp1 and R1 name instead of running our stand-in. .ci/run on a fresh clone of commit 7cc39f4 with an empty HOME, once on all 8 cores with nothing else running and once with taskset -c 0,1, passed with 428 tests and six listed misses:

| cores | CI total | set-up (venv) | tables | layout | KLayout LVS | sign-off | wiring | pytest |
|---|---|---|---|---|---|---|---|---|
| 8 | 343 s | 21 s | 34 s | 7 s | 13 s | 174 s | 1 s | 91 s |
| 2 (taskset -c 0,1) | 780 s | 20 s | 119 s | 7 s | 13 s | 518 s | 1 s | 100 s |

Sign-off's spec check took 94 s on 8 cores and 376 s on 2, and its faults check 80 s and 141 s.

With the sizing, .ci/run on a fresh clone of commit eb24951 with an empty HOME passed on 8 cores in 475 s, with 518 tests and seven listed misses. Its sizing step took 36 s, of which the closing runs 6 s. The sizing alone (`fosrail size rail_clamp`, on the tree of commit e7f5277, nothing else running) took 33.5 s on 8 cores (taskset -c 0-7) and 43.0 s on 2 (taskset -c 0,1), against the budget of 2 minutes on 8. The search with the Mn1 sweep took 27 s on 8 cores and 28 s on 2, since the search runs on one core and only the Mn1 sweep spreads, and the closing runs took 6 s on 8 cores and 14 s on 2.

With the layout check, the antenna deck and thirteen more faults, .ci/run on a fresh clone of commit 27487f0 with an empty HOME passed on 8 cores in 684 s, with 612 tests and ten listed misses. Nothing else ran on the machine but a layout check of one fault's copy for a few seconds.

| cores | CI total | set-up (venv) | tables | sizing | layout | layout check | antenna | KLayout LVS | sign-off | wiring | pytest |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 8 | 684 s | 21 s | 39 s | 51 s | 8 s | 10 s | 11 s | 13 s | 337 s | 2 s | 189 s |

Sign-off's spec check took 146 s and its faults check 190 s for its 18 faults. Each layout fault draws one cell in its copy and runs the layout check or the antenna deck there. This run was not repeated on 2 cores.

With the LEF, .ci/run on a fresh clone of commit 9d4ae21 with an empty HOME passed on 8 cores in 685 s, with 637 tests and ten listed misses, and sign-off ended in SIGNOFF PASS. The LEF step took under a second, sign-off 334 s (its faults check 179 s for 19 faults) and pytest 198 s. Nothing else ran on the machine but short fits and ngspice runs of the detector model for a few minutes.

With the Verilog-A model and the datasheet, .ci/run on a fresh clone of commit d3fab79 with an empty HOME passed on 8 cores in 804 s, with 693 tests and ten listed misses: sign-off 338 s (its faults check 19 faults), the model's fits 8 s, its comparison on the benches 34 s, the datasheet 43 s and pytest 198 s. Short local runs of `make datasheet`, `make model-check` and two test files shared the machine for about three minutes of it. The datasheet step alone, on the tree of commit 9fd7d89 with nothing else running, took 48.8 s on 8 cores (taskset -c 0-7) and 124.5 s on 2 (taskset -c 0,1), against its budget of 3 minutes on 8. Its 23 ngspice runs take most of it. The whole CI run was not repeated on 2 cores.

The set-up time depends on how fast PyPI answers. The budget is 40 minutes on 8 cores and 55 on 2.

The kit's PCell library writes its preprocessed modules to fixed names in the temporary folder. On a 2-core run of commit 529324e, two fault builds drew layouts at the same time, one removed the other's file, and the faults check failed with a FileNotFoundError from the kit's library. Every layout run now gets a temporary folder of its own under build/tmp.

With the power-on reset, .ci/run gains the step por (`make por`: the first cut, the POR's sheets, netlists and benches, its sign-off at schematic level and the stretch-row check). On a fresh clone of commit a091230 with an empty HOME on 8 cores, it took 13 s, in a run that otherwise took as before: sign-off of rail_clamp 368 s, datasheet 52 s and pytest 264 s (775 tests and ten listed misses), 949 s in all up to the test step. That run failed one test, since doc/datasheet.md still listed the pending rows of before; the commit after it carries the new render. The step alone on the tree of commit a091230, with nothing else running, took 15.0 s on 8 cores (taskset -c 0-7) and 33.8 s on 2 (taskset -c 0,1); its sign-off runs 30 simulations: por_ramp at the five corners and over 20 mismatch samples at tt, and por_iq at the five corners.

With the sizing of the power-on reset, its two faults, por_fast and por_dip, and the ramp's steps of 0.2 us, the step por of .ci/run took 76 s in the CI run of commit b11d3d0 on a fresh clone with an empty HOME on 8 cores, which passed in 1070 s with 808 tests and ten listed misses (sign-off of rail_clamp 398 s, pytest 285 s). `make por` alone on the tree of commit b11d3d0 with nothing else running took 83.6 s on 8 cores (taskset -c 0-7), of which sign-off's spec check 33 s and its faults check 32 s, and 218.8 s on 2 (taskset -c 0,1), of which 114 s and 57 s; `fosrail size por` within it, with its closing runs, 17.8 s and 39.0 s.

.ci/run on fresh clones of commit 8f8c0f3 with an empty HOME, both at once on this machine, one with taskset -c 2-7 and one with taskset -c 0,1, passed in 1197 s on 6 cores and 2048 s on 2, against the budgets of 40 minutes on 8 and 55 on 2, with 809 tests and ten listed misses:

| cores | CI total | set-up | tables | sizing | layout to KLayout LVS | sign-off | model and its check | datasheet | por | pytest |
|---|---|---|---|---|---|---|---|---|---|---|
| 6 (taskset -c 2-7) | 1197 s | 33 s | 58 s | 67 s | 54 s | 424 s | 69 s | 79 s | 98 s | 310 s |
| 2 (taskset -c 0,1) | 2048 s | 31 s | 164 s | 78 s | 61 s | 901 s | 150 s | 170 s | 206 s | 281 s |

The two runs shared the machine's memory and disk; the 2-core run's pytest, the last step, ran after the 6-core run had ended.

With the power-on reset's seven benches at six corners, its sizing and its stretch check, .ci/run on a fresh clone of commit 8125940 with an empty HOME passed with taskset -c 0,1 in 3572 s, with 822 tests and ten listed misses. That is over the plan's 55 minutes on 2 cores, and under CI's limit of 60 minutes by 28 s. Nothing else of weight ran on the machine.

| cores | CI total | set-up (venv) | tables | sizing | layout, layout check, antenna, KLayout LVS | sign-off | model and model-check | datasheet | power-on reset | pytest |
|---|---|---|---|---|---|---|---|---|---|---|
| 2 (taskset -c 0,1) | 3572 s | 31 s | 204 s | 109 s | 68 s | 1409 s | 229 s | 270 s | 627 s | 619 s |

Sign-off's spec check of the clamp took 954 s and its faults check 454 s. The power-on reset's step (sizing, sheets, sign-off with its two faults, and stretch-check) took 627 s, of which its faults check 85 s and its sizing 53 s. Against the 2-core run above, sign-off took 508 s more, the power-on reset's step 421 s more and pytest 338 s more.
