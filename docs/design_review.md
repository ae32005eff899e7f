# Second review of the plan

A second review read the plan and the specification and raised three cases, without simulating them. Each was checked with the shortest simulation that could show it. All three held, and none of the parts they concern is built yet, so each case is kept as a rule for the part that will be built and named in the reason of its row in signoff/pending.

The figures below come from `python3 studies/run.py DECK` on commit bb7feb8 on 2026-12-22, on the schematic netlists of the first cut at the five corners of the specification.

## Case 1: the trigger-current rows pass whatever the detector delivers

With the trigger node free, the clamp's side of the sense source is tied only to the clamp's junctions, so most of what the detector pushes into TRIG can leave through Mn1 instead of the sense source. In the bounce, Mtop's drain junction also drives current back through the sense source and cancels part of Mp2's.

studies/free_trigger_node.sp runs the power-on ramp and the 330 mV bounce at tt with the clamp side free and held at 0 V, with and without a fault current of 100 uA from VDDH into the detector's TRIG.

| clamp side of TRIG | fault | power-on, largest sense current | bounce, largest sense current | bounce, least sense current |
|---|---|---|---|---|
| free | none | 0.04 nA | 6.51 uA | -24.2 uA |
| free | 100 uA | 99.9 uA | 6.52 uA | -24.2 uA |
| held at 0 V | none | 0.47 nA | 4.04 uA | -0.37 uA |
| held at 0 V | 100 uA | 100.0 uA | 104.0 uA | 99.6 uA |

The bounce row (10 uA) passes with the fault when the node is free, so the case holds there. In the power-on ramp the free node still showed this fault, because Mn1's gate follows VDD_L and is off early in the ramp, but a fault that starts once VDD_L is up would be hidden in the same way.

Rule for the power_on and bounce benches (step 7): itrig_max_ua is measured with the clamp side of TRIG held at 0 V. The free-node runs stay for v_trig_max_mv and the stress figures.

Status: not built yet. The row rail_clamp:spec stays pending with this rule in its reason.

## Case 2: least-area sizing shrinks the gl divider

No row limits the current that the divider draws from VDD_L or how far below VDD_L it sets gl, so least area would shrink R3 and load VDD_L while weakening Mn1.

studies/gl_divider.sp compares the first cut (R2 1 kOhm of rppd, R3 50 kOhm of rhigh) with R3 cut to 1 kOhm, at an operating point with Mn1's drain at 0.1 V.

| corner | gl, first cut (V) | gl, R3 of 1 kOhm (V) | VDD_L current, first cut (uA) | VDD_L current, R3 of 1 kOhm (uA) | Mn1 at 0.1 V, first cut (mA) | Mn1 at 0.1 V, R3 of 1 kOhm (mA) |
|---|---|---|---|---|---|---|
| tt | 1.179 | 0.600 | 21.5 | 606 | 2.83 | 0.30 |
| ss_hot | 1.059 | 0.540 | 19.5 | 499 | 1.81 | 0.14 |
| ff_cold | 1.295 | 0.660 | 27.1 | 728 | 3.65 | 0.63 |
| fs_hot | 1.051 | 0.540 | 32.1 | 595 | 2.03 | 0.33 |
| sf_cold | 1.302 | 0.660 | 16.4 | 614 | 3.57 | 0.32 |

At tt a hand calculation with the nominal values, 1.2 V × 50 / 51 = 1.176 V for gl and 1.2 V / 51 kOhm = 23.5 uA, lies within 0.3 % and 9 % of the simulated figures. Cutting R3 multiplies the VDD_L current by 20 to 40 and divides Mn1's pull-down by 6 to 13, while no row of the specification notices either.

Rule for sizing (step 5): R2 + R3 stays at 51 kOhm or more, and gl stays at 90 % of VDD_L or more in standby at every corner, both checked again in the closing runs. The first cut meets both (gl is 97 % of VDD_L at fs_hot, its lowest).

Status: not built yet. The row fosrail:sizing:rail_clamp stays pending with this rule in its reason.

## Case 3: the power-on reset has no reference

A divider of VDD_H into a Schmitt trigger of 3.3 V devices trips where the divided voltage reaches an nMOS threshold, and that threshold moves with temperature and process more than the threshold windows allow.

studies/por_threshold.sp takes the gate voltage of a 1 um by 1 um sg13_hv_nmos at 100 nA at each corner's own temperature. Scaling the divider so that tt trips at 2.75 V, the rising threshold at each corner is 2.75 V times the ratio of the gate voltages.

| corner | gate voltage (V) | rising threshold (V) |
|---|---|---|
| tt | 0.585 | 2.75 |
| ss_hot | 0.533 | 2.50 |
| ff_cold | 0.588 | 2.76 |
| fs_hot | 0.464 | 2.18 |
| sf_cold | 0.659 | 3.10 |

The spread is 0.92 V against a window of 0.40 V (2.55 to 2.95 V), and fs_hot, sf_cold and ss_hot fall outside it. Resizing cannot mend this.

Rule for the power-on reset (step 10): the divided VDD_H is compared with a temperature-compensated reference built from the kit's bipolar devices (VBE plus a scaled delta-VBE), within the 2 uA quiescent limit, and the hysteresis is made in the comparator.

Status: not built yet. The row por:* stays pending with this rule in its reason.
