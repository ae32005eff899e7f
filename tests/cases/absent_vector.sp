* A deck that reads the current of a source it does not have; ngspice exits with 0 all the same
R1 a 0 1k
V1 a 0 1
.control
op
let r1 = -v(a) / i(v2)
print r1
.endc
.end
