# Design notes

## The circuit

The detector drives the trigger node of the stacked clamp, which is the local p-substrate under Mtop and Mbot. Under a zap on VDDH the gate of Mp1 stays low through R1 and C, so Mp1 and Mp2 push current into TRIG, which forward-biases the source junction of Mbot and turns on the lateral NPN of the stack. In operation Mp1's gate follows VDDH and Mn1 holds TRIG low. Mn2 pulls gl to VSS once TRIG rises, so that coupling into Mn1's gate cannot shut the trigger off (Ker et al., Section III-B).

We depart from the paper at one node. The paper ties gl to VDD_L through R2, but VDD_L reaches 1.32 V at ff_cold and sf_cold, which is the stress limit of the 1.2 V device Mn1, and a bounce on VDDH lifts gl above it through Mp2. gl is therefore biased below VDD_L by R2 and R3 and filtered by Cgl. The divider draws from VDD_L only. The study of the second review (docs/design_review.md, case 2) gives its current and the pull-down strength of Mn1 at every corner.

The sizes are the first cut of the plan, scaled from the paper's Table I, and stay so until the sizing tool writes the design file. Resistor lengths and MIM sides follow from the values through the kit's nominal sheet resistance, end resistance and capacitance per area and perimeter (fosrail/design.py), rounded to the 5 nm grid.

## The stacked clamp's layout

Mtop and Mbot (300 um at 0.45 um, 20 fingers each, 15 um a finger) are drawn as ten groups in one row. Each group is one strip of Activ with four gates:

| diffusion or gate | net | width (um) |
|---|---|---|
| source | VSS | 0.38 |
| gate of Mbot | VSS | 0.45 |
| shared diffusion | mid_n | 0.38 |
| gate of Mtop | gtop | 0.45 |
| drain | VDDH | 2.16 |
| gate of Mtop | gtop | 0.45 |
| shared diffusion | mid_n | 0.38 |
| gate of Mbot | VSS | 0.45 |
| source | VSS | 0.38 |

The drain contacts sit 1.0 um from each gate, and the drain is salicide-blocked between the contacts and the gates (SalBlock 0.2 um off both), as the paper's clamps were (Ker et al., Section IV). The blocked diffusion adds ballast resistance in each finger, which helps the fingers share the current once the NPN snaps back. The sources and the shared diffusion are at minimum pitch. Every shared diffusion is contacted, because extraction would otherwise see each finger's mid_n as a net of its own.

The devices are drawn with our own primitives rather than the kit's nmosHV PCell, since the PCell cannot give two transistors with different gates one shared diffusion, nor a drain with its own contact spacing. Both extractors recognise the devices from the layers (Activ, GatPoly and ThickGateOx), and both LVS runs match them.

p+ trigger taps (0.30 um of Activ with pSD, contacted along their length) stand between the groups and at both ends of the row, 0.40 um from the sources, so that the trigger current enters the substrate next to the emitters of the lateral NPN. Every tap is on TRIG.

### Metal

Metal1 carries the contact columns and, in each group, a bar that joins the two Mtop gates above the row and one that joins the two Mbot gates and both sources below it. Metal2 runs across the row in bands that reach each column through Via1:

| Metal2 band | net | width (um) |
|---|---|---|
| lower | VSS | 5.9 |
| middle | TRIG | 0.8 |
| middle | mid_n | 0.8 |
| upper | VDDH | 5.9 |
| above the row | gtop | 0.5 |

The VSS and VDDH bands continue to the right over both rings, where Via1 arrays tie them to the guard ring and the n-well ring and where their pins lie. TRIG leaves on the left. The widths are stated without a current claim. The whole block (a later step) will carry wider straps on higher metals.

### Trigger node, guard ring and n-well ring

DigiSub (60/0) and DigiBnd (16/0) cover the same region, the row grown by 1.2 um. Inside it the substrate is the net TRIG, joined by the trigger taps. A closed p+ guard ring on VSS, 1.0 um wide and contacted all round, lies 0.5 um outside the markers, and an n-well ring on VDDH (1.0 um of n+ tap in 2.0 um of NWell) lies 1.0 um outside the guard ring. In silicon the two substrate regions are one, joined by the spreading resistance that turns the trigger current into base voltage. Extraction leaves that resistance out, and the benches will hold the node instead.

Rg (10 kOhm of rppd, the kit's PCell) lies along the top of the n-well ring, from the gtop band to the VDDL pin.

Ports VDDH, VDDL, VSS and TRIG are pins with labels on Metal2, and gtop and mid_n are labelled on Metal2 for probes.

### What each extractor does with the trigger node

The two extractors read different markers, as design review R1 found. `make substrate-split` (scripts/substrate_split) leaves each marker out in turn and runs signoff's lvs (Magic and Netgen) and the kit's KLayout LVS on each copy. Run on commit d93e093 on 2026-12-22:

| left out | signoff lvs (Magic) | KLayout LVS | KLayout's extracted ports |
|---|---|---|---|
| nothing | pass | match | VSS VDDH TRIG mid_n gtop VDDL |
| DigiSub (60/0) | pass | no match | TRIG\|VSS VDDH mid_n gtop VDDL |
| DigiBnd (16/0) | fail, VSS and TRIG shorted | match | VSS VDDH TRIG mid_n gtop VDDL |
| both | fail, VSS and TRIG shorted | no match | TRIG\|VSS VDDH mid_n gtop VDDL |

So Magic splits the substrate at DigiBnd only and KLayout at DigiSub only, and with both drawn over one region each extracts TRIG as a net of its own with every device's bulk on it. The isolated p-well fallback was not needed.

Area: 2130.7 um2 (stnmos_clamp.area_um2 of signoff's lvs, in the CI run on commit 0e0dba0 named in the README), 78.7 um by 27.1 um.

### Known weaknesses

- Magic sees the substrate outside the n-well ring as a region of its own, not tied to anything in this cell, so the extracted netlist holds a floating node with the capacitance of the straps and of Rg over it. KLayout joins it to VSS. The whole block will close it with an outer p+ ring on VSS.
- The trigger taps are 0.30 um wide. Wider taps would lower the resistance from the taps into the base but cost pitch. Neither extraction nor ngspice sees that resistance, so the choice rests on layout practice alone for now.
- No HBM, MM or TLP figure is claimed: ngspice has no snapback model, and the clamp's width is the paper's (Table III) scaled to the kit's length.
