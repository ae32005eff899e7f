* TRIG and mid_p in pieces, for the wiring capacitance tests. TRIG couples to mid_p by 1 + 2 + 4 fF (TRIG's
* piece named first and second, one line continued, one value with a suffix, one piece in lower case), to VSS
* by 8 fF and to gl by 16 aF. The capacitors between two pieces of TRIG and between two pieces of mid_p do not
* count, and VDDL and rc have none to TRIG.
.subckt wiring_couplings VDDH VDDL VSS TRIG
X0 TRIG__t0 gl__t1 mid_p__t0 VDDH sg13_hv_pmos w=25u l=0.45u
X1 rc VDDH VSS rhigh l=76u w=0.5u b=0
Rw0 TRIG TRIG__t0 3.1
Rw1 mid_p__n0 mid_p__t0 2.0
Cw0 TRIG__n0 mid_p__n0 1e-15
Cw1 mid_p__t0
+ trig__t0 2e-15
Cw2 TRIG mid_p__n0 4f
Cw3 TRIG__n0 VSS 8e-15
Cw4 gl__t1 TRIG__n0 16e-18
Cw5 TRIG__n0 TRIG__t0 32e-15
Cw6 mid_p__n0 mid_p__t0 64e-15
Cw7 VDDH VSS 128e-15
.ends wiring_couplings
