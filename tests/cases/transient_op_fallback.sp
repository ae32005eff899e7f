* An operating point that takes ngspice's transient fallback: the options skip gmin and source stepping
.option itl1=1 gminsteps=0 srcsteps=0 noopiter
V1 a 0 1
B1 b 0 V = v(a) > 0.5 ? 1 : 0
R1 b c 1k
D1 c 0 dsharp
.model dsharp d is=1e-200 n=0.02
.control
op
let v_c = v(c)
print v_c
.endc
.end
