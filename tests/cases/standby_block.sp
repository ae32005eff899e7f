* Standby current from VDDH of the schematic block
{corner}
.include {netlist}
.temp {temp}

x1 VDDH VDDL 0 rail_clamp
Vvddh VDDH 0 {vddh}
Vvddl VDDL 0 {vddl}

.control
set num_threads=1
op
let i_vddh_na = -i(vvddh) * 1e9
print i_vddh_na
.endc
.end
