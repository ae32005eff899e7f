* A deck that runs and prints no figure
R1 a 0 1k
V1 a 0 1
.control
op
.endc
.end
