* A deck that prints a figure line holding no number
R1 a 0 1k
V1 a 0 1
.control
op
echo r1 = 1.2.3
.endc
.end
