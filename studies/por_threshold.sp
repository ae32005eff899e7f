* Second review, case 3: how far a trip point set by an nMOS threshold moves over the corners
@LIBS@
.temp @TEMP@

* the input device of a divider-fed detector, at a constant current of 100 nA per square
Ibias 0 G 100n
XMn G G 0 0 sg13_hv_nmos w=1u l=1u ng=1

.control
set num_threads=1
op
let vgs_v = v(g)
print vgs_v
.endc
.end
