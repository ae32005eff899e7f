* A supply strap of three pieces and two fingers, for the wiring resistance tests.
* VDDH to the near finger: 0.5 ohm. To the far one: 2.0 || 2.0, then 1.0, then 0.5, so 2.5 ohm.
.subckt ladder VDDH VSS G B
Rw0 VDDH VDDH__n1 2.0
Rw1 VDDH VDDH__n1 2.0
Rw2 VDDH__n1 VDDH__n2 1.0
Rw3 VDDH VDDH__t0 0.5
Rw4 VDDH__n2 VDDH__t1 0.5
X0 VDDH__t0 G VSS B sg13_hv_nmos w=15u l=0.45u
X1 VDDH__t1 G VSS B sg13_hv_nmos w=15u l=0.45u
Cw0 VDDH__n1 VSS 1e-15
.ends ladder
