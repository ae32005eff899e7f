* The held bounce current split by TRIG's terminals and by holding the detector's inner nets
@LIBS@
.include @ROOT@/build/netlist/esd_detector.spice
.temp @TEMP@

* The first cut's detector as build/netlist/esd_detector.spice has it, with its inner nets and each device's
* TRIG terminal brought out. The netlisted cell runs beside it (xnet) to show that the copy is exact.
.subckt detector_open VDDH VDDL VSS tp2 tn1 tn2 gl mid_p rc
XR1 VDDH rc VSS rhigh w=0.5e-6 l=77.105e-6 m=1 b=0
XC rc VSS cap_cmim w=36.46e-6 l=36.46e-6 m=1
XMp1 mid_p rc VDDH VDDH sg13_hv_pmos w=100u l=0.45u ng=4 m=1
XMp2 tp2 gl mid_p VDDH sg13_hv_pmos w=100u l=0.45u ng=4 m=1
XMn1 tn1 gl VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XMn2 gl tn2 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XR2 VDDL gl VSS rppd w=0.5e-6 l=1.695e-6 m=1 b=0
XR3 gl VSS VSS rhigh w=0.5e-6 l=15.34e-6 m=1 b=0
XCgl gl VSS cap_cmim w=25.765e-6 l=25.765e-6 m=1
.ends

* supplies: VDDH at vdd, stepping up by 330 mV in 1 ns at 100 ns
Vdc VDDR 0 @VDD@
Vstep VDDH VDDR PWL(0 0 100n 0 101n 0.33)
Vlow VDDL 0 @VDDL@

* netlisted cell, TRIG held at 0 V through the sense source
xnet VDDH VDDL 0 trig_net esd_detector
Vnet trig_net 0 0

* every copy holds each TRIG terminal at 0 V through a sense source of its own. A 1 uF capacitor holds
* gl or mid_p at its operating point for the 5 us, and rc tied to VDDH keeps Mp1's Vsg at 0.
* free: nothing held
xfree VDDH VDDL 0 free_p2 free_n1 free_n2 free_gl free_mid free_rc detector_open
Vfree_p2 free_p2 0 0
Vfree_n1 free_n1 0 0
Vfree_n2 free_n2 0 0
* gl held
xgl VDDH VDDL 0 gl_p2 gl_n1 gl_n2 gl_gl gl_mid gl_rc detector_open
Vgl_p2 gl_p2 0 0
Vgl_n1 gl_n1 0 0
Vgl_n2 gl_n2 0 0
Cgl_hold gl_gl 0 1u
* mid_p held
xmid VDDH VDDL 0 mid_p2 mid_n1 mid_n2 mid_gl mid_mid mid_rc detector_open
Vmid_p2 mid_p2 0 0
Vmid_n1 mid_n1 0 0
Vmid_n2 mid_n2 0 0
Cmid_hold mid_mid 0 1u
* rc tied to VDDH
xrc VDDH VDDL 0 rc_p2 rc_n1 rc_n2 rc_gl rc_mid VDDH detector_open
Vrc_p2 rc_p2 0 0
Vrc_n1 rc_n1 0 0
Vrc_n2 rc_n2 0 0
* all three held: what is left is Mp2's drain junction, with its channel at the 330 mV of added body bias
xall VDDH VDDL 0 all_p2 all_n1 all_n2 all_gl all_mid VDDH detector_open
Vall_p2 all_p2 0 0
Vall_n1 all_n1 0 0
Vall_n2 all_n2 0 0
Call_gl all_gl 0 1u
Call_mid all_mid 0 1u

.control
set num_threads=1
op
let gl_v = v(free_gl)
let mid_p_v = v(free_mid)
print gl_v mid_p_v

tran 0.1n 5u 0 1n
let net_ua = i(vnet) * 1e6
let free_ua = (i(vfree_p2) + i(vfree_n1) + i(vfree_n2)) * 1e6
let gl_ua = (i(vgl_p2) + i(vgl_n1) + i(vgl_n2)) * 1e6
let mid_ua = (i(vmid_p2) + i(vmid_n1) + i(vmid_n2)) * 1e6
let rc_ua = (i(vrc_p2) + i(vrc_n1) + i(vrc_n2)) * 1e6
let all_ua = (i(vall_p2) + i(vall_n1) + i(vall_n2)) * 1e6
let free_mp2_ua = i(vfree_p2) * 1e6
let free_mn1_ua = i(vfree_n1) * 1e6
let free_mn2_ua = i(vfree_n2) * 1e6
meas tran itrig_max_ua max net_ua from=100n to=5u
meas tran free_max_ua max free_ua from=100n to=5u
meas tran gl_held_max_ua max gl_ua from=100n to=5u
meas tran mid_p_held_max_ua max mid_ua from=100n to=5u
meas tran rc_tied_max_ua max rc_ua from=100n to=5u
meas tran all_held_max_ua max all_ua from=100n to=5u
* each peaks within the first two steps of the edge, as the total does on the first
meas tran mp2_max_ua max free_mp2_ua from=100n to=5u
meas tran mn1_max_ua max free_mn1_ua from=100n to=5u
meas tran mn2_max_ua max free_mn2_ua from=100n to=5u
* after the edge: mid_p's charge that Mp2 passes on, and Mp1's added current, which rc tied to VDDH removes
meas tran late_max_ua max net_ua from=102n to=5u
meas tran rc_tied_late_max_ua max rc_ua from=102n to=5u
meas tran gl_top max v(free_gl) from=100n to=5u
meas tran gl_base find v(free_gl) at=99n
meas tran mid_p_top max v(free_mid) from=100n to=5u
meas tran mid_p_base find v(free_mid) at=99n
let gl_rise_mv = (gl_top - gl_base) * 1e3
let mid_p_rise_mv = (mid_p_top - mid_p_base) * 1e3
print gl_rise_mv mid_p_rise_mv
.endc
.end
