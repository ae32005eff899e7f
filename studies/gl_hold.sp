* gl window: Mn1's pull-down at standby gl against Mp2's current in the held bounce (deck template of studies/gl_window.py)
@LIBS@
@DETECTOR@
.include @ROOT@/build/netlist/stnmos_clamp.spice
.temp @TEMP@

* supplies: VDDH steps up 330 mV in 1 ns at 100 ns and stays
Vhigh VDDH 0 PWL(0 @VDD@ 100n @VDD@ 101n {@VDD@ + 0.33})
Vlow VDDL 0 @VDDL@

* detector, whose Mp2 reaches TRIG through Vmp2, sense source, clamp with its isolated p-well
xdet VDDH VDDL 0 TRIGD esd_detector
Vsense TRIGD TRIGC 0
xclamp VDDH VDDL 0 TRIGC stnmos_clamp
XDiso TRIGC VDDH 0 isolbox l=@ISO_L@ w=@ISO_W@
Rhold TRIGC 0 1e12

* a copy of Mn1 with its gate at the detector's gl, which Egl does not load, and its drain at 0.1 V
Egl glcopy 0 xdet.gl 0 1
Vdrain drain 0 0.1
XMn1copy drain glcopy 0 0 sg13_lv_nmos w=20u l=0.13u ng=4

.nodeset v(TRIGD)=0 v(TRIGC)=0
.option gmin=1e-15 itl1=2000

.control
set num_threads=1

* standby, node free
op
let gl_standby_v = v(xdet.gl)
let mn1_sink_ma = -i(vdrain) * 1e3
echo "gl_standby_v = $&gl_standby_v"
echo "mn1_sink_ma = $&mn1_sink_ma"

* bounce, clamp side held at 0 V
alter rhold 1e-3
tran 0.1n 5u 0 1n
meas tran mp2_max max i(v.xdet.vmp2)
meas tran i_held_max max i(vsense)
let mp2_max_ua = mp2_max * 1e6
let i_held_max_ua = i_held_max * 1e6
echo "mp2_max_ua = $&mp2_max_ua"
echo "i_held_max_ua = $&i_held_max_ua"
.endc
.end
