* Second review, case 2: the gl divider of the first cut against one with R3 cut to 1 kOhm
@LIBS@
.temp @TEMP@

* first cut: R2 1 kOhm rppd, R3 50 kOhm rhigh. The lengths are those of the first length formula,
* which the design notes' figures were run with; they simulate R2 at 991 Ohm and R3 at 54.7 kOhm.
VLa VDDLa 0 @VDDL@
XR2a VDDLa gla 0 rppd w=0.5e-6 l=1.675e-6 b=0
XR3a gla 0 0 rhigh w=0.5e-6 l=16.805e-6 b=0
VDa TRIGa 0 0.1
XMn1a TRIGa gla 0 0 sg13_lv_nmos w=20u l=0.13u ng=4

* least area: R3 cut to 1 kOhm of rppd
VLb VDDLb 0 @VDDL@
XR2b VDDLb glb 0 rppd w=0.5e-6 l=1.675e-6 b=0
XR3b glb 0 0 rppd w=0.5e-6 l=1.675e-6 b=0
VDb TRIGb 0 0.1
XMn1b TRIGb glb 0 0 sg13_lv_nmos w=20u l=0.13u ng=4

.control
set num_threads=1
op
let gl_first_cut_v = v(gla)
let gl_cut_r3_v = v(glb)
let i_vddl_first_cut_ua = -i(vla) * 1e6
let i_vddl_cut_r3_ua = -i(vlb) * 1e6
let mn1_sink_first_cut_ma = -i(vda) * 1e3
let mn1_sink_cut_r3_ma = -i(vdb) * 1e3
print gl_first_cut_v gl_cut_r3_v i_vddl_first_cut_ua i_vddl_cut_r3_ua mn1_sink_first_cut_ma mn1_sink_cut_r3_ma
.endc
.end
