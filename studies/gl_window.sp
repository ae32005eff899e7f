* gl window: standby gl, the free and the held bounce for one gl divider (deck template of studies/gl_window.py)
@LIBS@
@DETECTOR@
.include @ROOT@/build/netlist/stnmos_clamp.spice
.temp @TEMP@

* supplies: VDDH steps up 330 mV in 1 ns at 100 ns and stays
Vhigh VDDH 0 PWL(0 @VDD@ 100n @VDD@ 101n {@VDD@ + 0.33})
Vlow VDDL 0 @VDDL@

* detector, sense source, clamp with its isolated p-well; Rhold holds the clamp side at 0 V when small
xdet VDDH VDDL 0 TRIGD esd_detector
Vsense TRIGD TRIGC 0
xclamp VDDH VDDL 0 TRIGC stnmos_clamp
XDiso TRIGC VDDH 0 isolbox l=@ISO_L@ w=@ISO_W@
Rhold TRIGC 0 1e12

* Newton from all nodes at zero can settle with the isolbox's well junction in breakdown, so TRIG starts at VSS.
* gmin sits across each of the isolbox's junctions and its default would pass more than the block leaks.
.nodeset v(TRIGD)=0 v(TRIGC)=0
.option gmin=1e-15 itl1=2000

.control
set num_threads=1

* standby, node free
op
let gl_standby_v = v(xdet.gl)
let trig_standby_v = v(trigd)
let i_vddl_ua = -i(vlow) * 1e6
echo "gl_standby_v = $&gl_standby_v"
echo "trig_standby_v = $&trig_standby_v"
echo "i_vddl_ua = $&i_vddl_ua"

* bounce, node free
tran 0.1n 5u 0 1n
let stress_gs = abs(v(xdet.gl))
let stress_gd = abs(v(xdet.gl) - v(trigd))
meas tran gl_peak_v max v(xdet.gl)
meas tran mn1_gs_v max stress_gs
meas tran mn1_gd_v max stress_gd
meas tran trig_peak_v max v(trigd)
meas tran trig_least_v min v(trigd)

* bounce, clamp side held at 0 V
alter rhold 1e-3
tran 0.1n 5u 0 1n
meas tran i_held_max max i(vsense)
let i_held_max_ua = i_held_max * 1e6
echo "i_held_max_ua = $&i_held_max_ua"
meas tran gl_held_peak_v max v(xdet.gl)
.endc
.end
