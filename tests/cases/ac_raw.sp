* An RC low pass at its pole frequency, written as a complex binary raw file
R1 in out 1k
C1 out 0 1u
V1 in 0 dc 0 ac 1
.control
set filetype=binary
ac lin 1 159.1549430919 159.1549430919
write ac.raw
.endc
.end
