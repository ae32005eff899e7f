* standby bench as xschem writes it, without the isolbox
Vvddh VDDH GND {vdd}
Vvddl VDDL GND {vddl}
x1 VDDH VDDL GND rail_clamp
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
