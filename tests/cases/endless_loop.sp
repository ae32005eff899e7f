* A deck whose control loop never ends, for the time-out
R1 a 0 1k
V1 a 0 1
.control
op
let k = 0
while k >= 0
  let k = k + 1
end
.endc
.end
