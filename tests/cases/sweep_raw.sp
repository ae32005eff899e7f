* A resistor swept over three points and written as a binary raw file
R1 a 0 1k
V1 a 0 0
.control
set filetype=binary
dc v1 0 1 0.5
write sweep.raw
.endc
.end
