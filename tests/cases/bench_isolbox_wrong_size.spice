* standby bench with the isolbox one grid step wider than the ring
Vvddh VDDH GND {vdd}
Vvddl VDDL GND {vddl}
x1 VDDH VDDL GND rail_clamp
XDiso x1.TRIG VDDH GND isolbox l=21u w=75.505u
.control
op
echo "i_vddh_na = $&i_vddh_na"
.endc
.subckt rail_clamp VDDH VDDL VSS
xdet VDDH VDDL VSS TRIG esd_detector
xclamp VDDH VDDL VSS TRIG stnmos_clamp
.ends
.GLOBAL GND
.end
