* Second review, case 1: what the sense source reads with the trigger node free and held
@LIBS@
.include @ROOT@/build/netlist/esd_detector.spice
.include @ROOT@/build/netlist/stnmos_clamp.spice
.temp @TEMP@

* supplies: a power-on ramp of both rails (Vramp, Vlow) and a 330 mV, 1 ns step on VDDH (Vstep)
Vramp VDDR 0 PWL(0 0 1m @VDD@)
Vstep VDDH VDDR 0
Vlow VDDL 0 PWL(0 0 1m @VDDL@)

* detector, sense source, clamp; Rhold ties the clamp side to 0 V when it is small
xdet VDDH VDDL 0 TRIGD esd_detector
Vsense TRIGD TRIGC 0
xclamp VDDH VDDL 0 TRIGC stnmos_clamp
Rhold TRIGC 0 1e12
* a faulty detector that also sources some current into its trigger node
Ifault VDDH TRIGD 0

.control
set num_threads=1
foreach hold 1e12 1e-3
  foreach fault 0 100e-6
    alter rhold $hold
    alter ifault dc = $fault
    alter vramp pwl = [ 0 0 1m @VDD@ ]
    alter vlow pwl = [ 0 0 1m @VDDL@ ]
    alter vstep pwl = [ 0 0 1 0 ]
    tran 1u 1.2m 0 1u
    meas tran ion max i(vsense) from=0 to=1.2m
    meas tran vtrig max v(trigd) from=0 to=1.2m
    alter vramp pwl = [ 0 @VDD@ 1 @VDD@ ]
    alter vlow pwl = [ 0 @VDDL@ 1 @VDDL@ ]
    alter vstep pwl = [ 0 0 100n 0 101n 0.33 ]
    tran 0.1n 5u 0 1n
    meas tran ibounce max i(vsense) from=100n to=5u
    meas tran ibounce_min min i(vsense) from=100n to=5u
    echo "hold_ohm = $hold"
    echo "fault_a = $fault"
  end
end
.endc
.end
