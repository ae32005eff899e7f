* An extracted detector whose capacitor to mid_p has lost its value's exponent
.subckt esd_detector VDDH VDDL VSS TRIG
Cw0 TRIG__label3xn0 VDDH__label0xn100 1e-15
Cw1 TRIG__label3xn0 mid_p__label6xn0 4.26518e-
.ends
