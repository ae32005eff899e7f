* A bridge that series and parallel rules cannot reduce, for the wiring resistance tests.
* With A-B 1, A-C 2, B-D 2, C-D 1 and B-C 1 ohm, symmetry puts B at 4/7 of the port's voltage,
* 5/7 of a unit current enters, and the port sees 7/5 = 1.4 ohm to the finger at D.
.subckt bridge VSS VDDH G
Rw0 VSS VSS__b 1
Rw1 VSS VSS__c 2
Rw2 VSS__b VSS__t0 2
Rw3 VSS__c VSS__t0 1
Rw4 VSS__b VSS__c 1
X0 VDDH G VSS__t0 VSS__t0 sg13_hv_nmos w=15u l=0.45u
.ends bridge
