* standby bench with the isolbox tied to VDDL instead of VDDH
Vvddh VDDH GND {vdd}
Vvddl VDDL GND {vddl}
x1 VDDH VDDL GND rail_clamp
XDiso x1.TRIG VDDL GND isolbox l=21u w=75.5u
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
