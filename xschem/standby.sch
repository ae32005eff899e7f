v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Standby bench: the block at rest on its two supplies, and the current that each supply feeds it.} -440 -260 0 0 0.3 0.3 {}
N -400 -100 -400 -30 {lab=VDDH}
N -400 30 -400 80 {lab=GND}
N -280 -100 -280 -30 {lab=VDDL}
N -280 30 -280 80 {lab=GND}
N -80 10 -120 10 {lab=GND}
N -120 10 -120 80 {lab=GND}
C {devices/vsource.sym} -400 0 0 0 {name=Vvddh value=\{vdd\} savecurrent=false}
C {devices/vsource.sym} -280 0 0 0 {name=Vvddl value=\{vddl\} savecurrent=false}
C {devices/lab_pin.sym} -400 -100 1 0 {name=p1 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} -280 -100 1 0 {name=p2 sig_type=std_logic lab=VDDL}
C {devices/gnd.sym} -400 80 0 0 {name=l1 lab=GND}
C {devices/gnd.sym} -280 80 0 0 {name=l2 lab=GND}
C {devices/gnd.sym} -120 80 0 0 {name=l3 lab=GND}
C {rail_clamp.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -30 0 0 {name=p3 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} -80 -10 0 0 {name=p4 sig_type=std_logic lab=VDDL}
C {devices/code_shown.sym} -440 160 0 0 {name=NGSPICE only_toplevel=true
value="
.control
set num_threads=1
op
let i_vddh_na = -i(Vvddh) * 1e9
let i_vddl_na = -i(Vvddl) * 1e9
echo \\"i_vddh_na = $&i_vddh_na\\"
echo \\"i_vddl_na = $&i_vddl_na\\"
.endc
"}
