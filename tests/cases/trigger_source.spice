* Stand-in cells for the ESD ramp bench's measures: the detector drives a set current shape into TRIG
* (ipk, rising over trise, then falling with time constant tau), and the clamp is a resistor.
.subckt esd_detector VDDH VDDL VSS TRIG
Bdrive VDDH TRIG I = {ipk} * min(time / {trise}, 1) * exp(-max(time - {trise}, 0) / {tau})
Rvddl VDDL VSS 1e6
.ends
.subckt stnmos_clamp VDDH VDDL VSS TRIG
Rtrig TRIG VSS 1e6
Rvddl VDDL VSS 1e6
.ends
