# rail_clamp: power-rail ESD clamp for the 3.3 V pad ring of IHP SG13G2

Rendered by `fosrail datasheet rail_clamp` from the sign-off run of fe2a0cd, made 2026-12-24 04:58 UTC, whose last line was SIGNOFF PASS rail_clamp. Generated; do not edit.

## Function

rail_clamp holds VDDH against VSS during an ESD strike on the 3.3 V pad ring. An RC detector (R1 and C) keeps Mp1's gate low while VDDH rises fast, so Mp1 and Mp2 push current into the clamp's isolated p-well (TRIG). That current forward-biases the source junction of the stacked nMOS clamp (Mtop over Mbot) and turns on its lateral NPN, which carries the ESD current from VDDH to VSS. On a slow power-on, or once the supply settles, Mp1's gate follows VDDH, and Mn1, biased from VDDL through the gl divider, holds TRIG at VSS.

![rail_clamp symbol](datasheet/symbol.png)

## Pins

| pin | direction | type | supply range | layer | shape (um, the cell's own coordinates) |
|---|---|---|---|---|---|
| VDDH | inout | power | 3 to 3.6 V | Metal4 | -5.780 8.900 74.280 14.800 |
| VDDL | inout | power | 1.08 to 1.32 V | Metal2 | 14.375 22.030 74.280 22.530 |
| VSS | inout | ground | 0 V | Metal4 | -5.780 0.200 74.280 6.100 |

The pins run out to the block's outline, where the pad ring's buses reach them; every metal of the block from Metal1 to TopMetal1 is obstructed in lef/rail_clamp.lef, and TopMetal2 is free.

## Corners

| corner | MOS | VDDH (V) | VDDL (V) | temperature (C) | resistors | capacitors |
|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 1.2 | 27 | typ | typ |
| ss_hot | ss | 3 | 1.08 | 125 | wcs | wcs |
| ff_cold | ff | 3.6 | 1.32 | -40 | bcs | bcs |
| fs_hot | fs | 3 | 1.08 | 125 | bcs | bcs |
| sf_cold | sf | 3.6 | 1.32 | -40 | wcs | wcs |

## Parameters

Each row of the locked limits, with its figure at each corner after extraction. The margin is that of the worst corner, in percent of its limit.

| parameter | unit | limit | tt | ss_hot | ff_cold | fs_hot | sf_cold | worst | margin | status |
|---|---|---|---|---|---|---|---|---|---|---|
| standby current from VDD_H at 27 C | nA | at most 200 | 0.0156 | 0.003386 | 0.09107 | 0.02113 | 0.02188 | 0.09107 at ff_cold | 99.95 % | met |
| peak trigger current within 10 ns of the start of the 0 to 7 V, 10 ns ramp | mA | at least 20 | 37.96 | 23.4 | 51.29 | 28.98 | 46.23 | 23.4 at ss_hot | 16.99 % | met |
| time for which the trigger current stays above 10 mA under the 7 V ramp | ns | at least 200, at most 5000 | 459.9 | 451 | 393.3 | 230.7 | 773.3 | 230.7 at fs_hot | 15.33 % | met |
| trigger current during a simultaneous 1 ms power-on of VDD_H and VDD_L | uA | at most 1 | 0.01901 | 0.01413 | 0.02969 | 0.02485 | 0.01752 | 0.02969 at ff_cold | 97.03 % | met |
| trigger current under a 330 mV, 1 ns step on VDD_H | uA | at most 10 | 4.054 | 4.403 | 3.758 | 4.325 | 3.808 | 4.403 at ss_hot | 55.97 % | met |
| largest |Vgs|, |Vgd| or |Vgb| of any 3.3 V device during power-on | V | at most 3.63 | 2.196 | 2.006 | 2.388 | 2.009 | 2.384 | 2.388 at ff_cold | 34.21 % | met |
| largest |Vgs|, |Vgd| or |Vgb| of any 1.2 V device during power-on | V | at most 1.32 | 1.104 | 0.9944 | 1.212 | 0.9911 | 1.216 | 1.216 at sf_cold | 7.907 % | met |
| largest |Vgs|, |Vgd| or |Vgb| of any 3.3 V device during the bounce step | V | at most 3.63 | 2.526 | 2.336 | 2.718 | 2.339 | 2.714 | 2.718 at ff_cold | 25.12 % | met |
| largest |Vgs|, |Vgd| or |Vgb| of any 1.2 V device during the bounce step | V | at most 1.32 | 1.112 | 1.002 | 1.221 | 0.9998 | 1.223 | 1.223 at sf_cold | 7.313 % | met |
| standby current at 27 C over 20 fixed-seed mismatch samples | nA | at most 200 | 20 samples at tt: 0.01536 to 0.01599 |  |  |  |  | 0.01599, the worst sample | 99.99 % | met |
| peak trigger current over 20 fixed-seed mismatch samples | mA | at least 20 | 20 samples at tt: 37.81 to 38.01 |  |  |  |  | 37.81, the worst sample | 89.05 % | met |
| sizing tool's predicted on-time against ngspice on the extracted block | % | at most 30 | 0.4982 | 0.6314 | 0.4137 | 0.9108 | 0.2067 | 0.9108 at fs_hot | 96.96 % | met |
| sizing tool's predicted peak trigger current against ngspice on the extracted block | % | at most 30 | 5.863 | 3.425 | 7.316 | 3.545 | 8.668 | 8.668 at sf_cold | 71.11 % | met |
| standby current from VDD_H at 125 C (stretch) | nA | at most 2000 | 10.63 | 4.932 | 31.84 | 11.78 | 12.74 | 31.84 at ff_cold | 98.41 % | met |
| area of the whole block (stretch) | um2 | at most 20000 | 3484 (the block) |  |  |  |  | 3484 at block | 82.58 % | met |
| largest |Vgs|, |Vgd| or |Vgb| of any 3.3 V device when VDD_H powers up 1 ms before VDD_L (stretch) | V | at most 3.63 | 3.3 | 3 | 3.6 | 3 | 3.6 | 3.6 at ff_cold | 0.8262 % | met |
| largest |Vgs|, |Vgd| or |Vgb| of any 1.2 V device when VDD_H powers up 1 ms before VDD_L (stretch) | V | at most 1.32 | 1.104 | 0.9944 | 1.212 | 0.9911 | 1.216 | 1.216 at sf_cold | 7.907 % | met |

## Plots

Each plot comes from a run of the datasheet's own on the netlists that the sign-off run extracted.

![ESD ramp](datasheet/esd_ramp.png)

![Bounce](datasheet/bounce.png)

![Power-on](datasheet/power_on.png)

Plotted peaks: ESD ramp at tt 37.96 mA, bounce at tt 4.054 uA, free TRIG on power-on at tt 234 mV.

## Supply ramps

The power-on bench with both rails ramped together in each time, at every corner: the trigger current with the clamp's side of TRIG held at 0 V, and the largest voltage of a free TRIG. The specification asks for 1 ms only.

| ramp | tt held (uA) | ss_hot held (uA) | ff_cold held (uA) | fs_hot held (uA) | sf_cold held (uA) | tt free TRIG (mV) | ss_hot free TRIG (mV) | ff_cold free TRIG (mV) | fs_hot free TRIG (mV) | sf_cold free TRIG (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 ms | 0.01901 | 0.01413 | 0.02969 | 0.02485 | 0.01752 | 234 | 126.6 | 303.4 | 15.82 | 493.5 |
| 100 us | 0.02018 | 0.0155 | 0.03091 | 0.02614 | 0.01878 | 389.8 | 267.8 | 437 | 95.54 | 592.3 |
| 10 us | 0.03199 | 0.03568 | 0.04318 | 0.04092 | 0.03138 | 543 | 381.1 | 573.4 | 269.5 | 695 |
| 1 us | 1342 | 1042 | 1051 | 53.55 | 4959 | 831.7 | 603.4 | 938.5 | 458.8 | 1134 |

The fastest of these ramps at which the held trigger current stays under the power-on row's 1 uA at every corner is 10 us.

## Layout

![rail_clamp layout](datasheet/layout.png)

The block's outline is 80.06 by 43.52 um (3484.2 um2, signoff's area). VDDH is a 5.90 um Metal4 strap 80.06 um long; VDDL is a 0.50 um Metal2 strap 59.91 um long; VSS is a 5.90 um Metal4 strap 80.06 um long. The widths are stated without a current claim, since the kit gives only DC electromigration limits.

Wiring resistance from each pin to the nearest and farthest device terminal, and TRIG's wiring capacitance, from the netlists that the sign-off run extracted with resistance (`make wiring`):

rail_clamp:

| net | pins | terminals | nearest (ohm) | farthest (ohm) | nearest at | farthest at |
|---|---|---|---|---|---|---|
| VDDH | ds | 34 | 4.184 | 9.554 | X47.d | X66.s |
| VSS | ds | 24 | 2.384 | 3.393 | X78.d | X49.s |

| net | to | capacitance (fF) |
|---|---|---|
| TRIG | xdet_mid_p | 6.073 |
| TRIG | xdet_gl | 2.705 |
| TRIG | VDDH | 11.580 |
| TRIG | VSS | 95.170 |
| TRIG | every net | 141.571 |

esd_detector:

| net | pins | terminals | nearest (ohm) | farthest (ohm) | nearest at | farthest at |
|---|---|---|---|---|---|---|
| VDDH | ds | 14 | 8.665 | 9.610 | X30.d | X38.s |
| TRIG | ds | 8 | 7.105 | 7.684 | X28.d | X2.d |
| VSS | ds | 4 | 3.381 | 3.400 | X15.s | X28.s |
| gl | g | 2 | 21.571 | 31.320 | X0.g | X28.g |
| rc | g | 1 | 20.643 | 20.643 | X3.g | X3.g |

| net | to | capacitance (fF) |
|---|---|---|
| TRIG | mid_p | 6.073 |
| TRIG | gl | 2.705 |
| TRIG | VDDH | 0.660 |
| TRIG | VSS | 8.295 |
| TRIG | every net | 17.796 |

## ESD strength

The stacked clamp is 300 um wide in 20 fingers at 0.45 um. The width is an estimate from the paper's Table III (300 um at 0.3 um reached 3.75 kV HBM with its detector), scaled to the kit's length. No HBM, MM or TLP figure is claimed: ngspice has no snapback or lateral-bipolar model, and the trigger benches hold the clamp's side of TRIG.

## What is still open

- the crossing runs outside the corners have not been made yet (fosrail:crossings:rail_clamp)
- no substrate-triggered SCR option yet (fosrail:later:scr_option)
- the generator does not run on SKY130 3.3 V devices yet (fosrail:later:sky130)
