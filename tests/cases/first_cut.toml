# The first cut of the power-rail clamp, scaled from Ker et al., Table I, to the kit's devices, as it was
# entered by hand before fosrail size wrote the design file; the area and allowance tests read it.

block = "rail_clamp"
kit = "ihp-sg13g2"

# MOS widths are totals over all fingers
[mos.Mp1]
model = "sg13_hv_pmos"
w_um = 100
l_um = 0.45
fingers = 4

[mos.Mp2]
model = "sg13_hv_pmos"
w_um = 100
l_um = 0.45
fingers = 4

[mos.Mn1]
model = "sg13_lv_nmos"
w_um = 20
l_um = 0.13
fingers = 4

[mos.Mn2]
model = "sg13_hv_nmos"
w_um = 10
l_um = 0.45
fingers = 2

[mos.Mtop]
model = "sg13_hv_nmos"
w_um = 300
l_um = 0.45
fingers = 20

[mos.Mbot]
model = "sg13_hv_nmos"
w_um = 300
l_um = 0.45
fingers = 20

# resistor lengths follow from the value, the width and the kit's nominal sheet resistance
[resistor.R1]
model = "rhigh"
ohms = 250e3
w_um = 0.5

# R2 and R3 are one material, so that the divider's ratio holds over temperature; R3 / (R2 + R3) = 0.92 lies
# in the window that the design notes give (section "The gl divider")
[resistor.R2]
model = "rhigh"
ohms = 4.2e3
w_um = 0.5

[resistor.R3]
model = "rhigh"
ohms = 48.3e3
w_um = 0.5

[resistor.Rg]
model = "rppd"
ohms = 10e3
w_um = 0.5

# square MIM plates
[capacitor.C]
model = "cap_cmim"
farads = 2e-12

[capacitor.Cgl]
model = "cap_cmim"
farads = 1e-12
