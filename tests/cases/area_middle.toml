# A second recorded case of tests/test_area.py: the first cut with Mp1 120/0.40 um in 4 fingers, Mp2 80/0.545 um
# in 4, R1 at 750 kOhm, whose length sets the detector's width, C at 1.5 pF and Mtop and Mbot in 16 fingers.

block = "rail_clamp"
kit = "ihp-sg13g2"

[mos.Mp1]
model = "sg13_hv_pmos"
w_um = 120
l_um = 0.4
fingers = 4

[mos.Mp2]
model = "sg13_hv_pmos"
w_um = 80
l_um = 0.545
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
fingers = 16

[mos.Mbot]
model = "sg13_hv_nmos"
w_um = 300
l_um = 0.45
fingers = 16

[resistor.R1]
model = "rhigh"
ohms = 750000.0
w_um = 0.5

[resistor.R2]
model = "rhigh"
ohms = 4200.0
w_um = 0.5

[resistor.R3]
model = "rhigh"
ohms = 48300.0
w_um = 0.5

[resistor.Rg]
model = "rppd"
ohms = 10000.0
w_um = 0.5

[capacitor.C]
model = "cap_cmim"
farads = 1.5e-12

[capacitor.Cgl]
model = "cap_cmim"
farads = 1e-12
