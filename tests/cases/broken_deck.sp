* A deck with a device that has no model, which ngspice refuses
XM1 d g 0 0 no_such_model w=1u l=1u
V1 d 0 1
V2 g 0 1
.control
op
print v(d)
.endc
.end
