* Stand-in cells for the power-on and bounce benches' current and voltage measures. The detector drives a
* bump of current into TRIG, ipk at time tpk with width tw; its inner nets sit on the rails through
* resistors. The clamp ties TRIG to VSS through rtrig, so the free copy's TRIG peaks at ipk times rtrig.
.subckt esd_detector VDDH VDDL VSS TRIG
Bdrive VDDH TRIG I = {ipk} * exp(-pow((time - {tpk}) / {tw}, 2))
Rrc rc VDDH 1k
Rgl gl VSS 1k
Rmid mid_p VDDH 1k
Rvddl VDDL VSS 1e6
.ends
.subckt stnmos_clamp VDDH VDDL VSS TRIG
Rtrig TRIG VSS {rtrig}
Rgtop gtop VDDL 1k
Rmidn mid_n VSS 1k
.ends
