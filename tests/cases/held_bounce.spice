* Held bounce: the detector with its TRIG held at 0 V through the sense source, VDDH stepping 330 mV in 1 ns
* The hold sits on the sense source's far side, so nothing of the clamp or its isolbox could reach the sense
* current, and they are left out. fosrail.benches gives the corner's models, vdd, vddl and the cells.
Vdc vddr 0 {vdd}
Vstep vddh vddr pwl(0 0 100n 0 101n 0.33)
Vlow vddl 0 {vddl}
xdet vddh vddl 0 trig_det esd_detector
Vsense trig_det trig_hold 0
Vhold trig_hold 0 0

.control
set num_threads=1
tran 0.1n 5u 0 1n
let itrig_ua = i(vsense) * 1e6
meas tran itrig_max_ua max itrig_ua from=100n to=5u
.endc
.end
