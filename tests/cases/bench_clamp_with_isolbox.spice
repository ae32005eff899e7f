* the clamp cell alone with its isolbox on its own TRIG port, continued lines and ground as 0
Vvddh vddh 0 3.3
xclamp vddh vddl 0 trig
+ stnmos_clamp
XD trig VDDH gnd isolbox w=75.5u
+ l=21u
.end
