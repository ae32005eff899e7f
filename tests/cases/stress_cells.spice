* Stand-in cells for the stress measures of fosrail.stress: each inner net of the detector and the clamp is
* a source to VSS at a set voltage, and gl rises to glpk at 1 us and falls back to 0 V by 2 us, so that a
* measure that reads the last point instead of the largest fails.
.subckt esd_detector VDDH VDDL VSS TRIG
Vrc rc VSS {rc}
Vgl gl VSS pwl(0 0 1u {glpk} 2u 0)
Vmid mid_p VSS {midp}
.ends
.subckt stnmos_clamp VDDH VDDL VSS TRIG
Vgtop gtop VSS {gtop}
Vmidn mid_n VSS {midn}
.ends
