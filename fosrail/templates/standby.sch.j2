{%- import 'macros.j2' as x -%}
{{ x.header(generator) }}
T {Standby bench: the block at rest on its two supplies, and the current that each supply feeds it.} -440 -260 0 0 0.3 0.3 {}
T {The extraction leaves the junctions of the clamp's isolated p-well out of the netlist, so the kit's
isolbox stands in for them between TRIG (x1.TRIG), VDDH and VSS. Its w and l are the outer box of the
drawn n-well ring, from the design file (fosrail/isolation.py).} -440 -220 0 0 0.2 0.2 {}
N -400 -100 -400 -30 {lab=VDDH}
N -400 30 -400 80 {lab=GND}
N -280 -100 -280 -30 {lab=VDDL}
N -280 30 -280 80 {lab=GND}
N -80 10 -120 10 {lab=GND}
N -120 10 -120 80 {lab=GND}
N 300 -40 300 -20 {lab=VDDH}
N 300 40 300 80 {lab=GND}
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
C {sg13g2_pr/isolbox.sym} 300 -20 0 0 {name=Diso
model=isolbox
w={{ '%g' % isolbox[0] }}u
l={{ '%g' % isolbox[1] }}u
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -80 0 0 {name=p5 sig_type=std_logic lab=x1.TRIG}
C {devices/lab_pin.sym} 300 -40 0 0 {name=p6 sig_type=std_logic lab=VDDH}
C {devices/gnd.sym} 300 80 0 0 {name=l4 lab=GND}
C {devices/code_shown.sym} -440 160 0 0 {name=NGSPICE only_toplevel=true
value="
* From all nodes at zero, Newton can settle with the isolbox's well junction deep in breakdown,
* TRIG near -0.74 V and mA flowing; starting TRIG at VSS avoids that false operating point.
.nodeset v(x1.TRIG)=0
* ngspice puts gmin across every diode junction, which at its default of 1 pS would add
* 10 pS from VDDH through the isolbox's ten junctions, nearly three times the block's own leakage at 27 C.
.option gmin={{ '%g' % gmin }}
.control
set num_threads=1
op
let i_vddh_na = -i(Vvddh) * 1e9
let i_vddl_na = -i(Vvddl) * 1e9
echo \\"i_vddh_na = $&i_vddh_na\\"
echo \\"i_vddl_na = $&i_vddl_na\\"
.endc
"}
