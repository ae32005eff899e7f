* An extracted detector in pieces: TRIG couples to VDDH (1 + 0.5 fF), mid_p (2 + 3 fF, one line continued, one
* value with a suffix), gl (4 fF) and VSS (8 fF). The capacitor between two pieces of TRIG and the one in another
* cell do not count.
.subckt stnmos_clamp VDDH VDDL VSS TRIG
C0 TRIG VDDH 1e-12
.ends
.subckt esd_detector VDDH VDDL VSS TRIG
X0 TRIG__label3xt0 gl__label5xt5 mid_p__label6xt0 VDDH__label0xt0 sg13_hv_pmos w=25u l=0.45u
Rw0 TRIG TRIG__label3xt0 3.1
Cw0 TRIG__label3xn0 VDDH__label0xn100 1e-15
Cw1 VDDH TRIG__label3xt0 5e-16
Cw2 TRIG__label3xn0 mid_p__label6xn0 2e-15
Cw3 mid_p
+ TRIG__label3xt0 3f
Cw4 TRIG gl__label5xt3 4e-15
Cw5 TRIG__label3xn0 VSS 8e-15
Cw6 TRIG__label3xn0 TRIG__label3xt0 16e-15
Cw7 VDDH__label0xn100 mid_p__label6xn0 32e-15
.ends esd_detector
