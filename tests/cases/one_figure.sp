* One resistor of 1 kOhm, printed as the figure r1
R1 a 0 1k
V1 a 0 1
.control
op
let r1 = -v(a) / i(v1)
print r1
.endc
.end
