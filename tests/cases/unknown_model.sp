* A MOS device of the made-up model nokit, which ngspice refuses
M1 d g 0 0 nokit w=1u l=1u
V1 d 0 1
V2 g 0 1
.control
op
let id = -i(v1)
print id
.endc
.end
