v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 30 60 30 {}
L 4 -60 -40 -60 30 {}
L 4 60 -40 60 30 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 10 -60 10 {}
L 4 60 -10 80 -10 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VDDH dir=inout use=power}
B 5 -82.5 7.5 -77.5 12.5 {name=VSS dir=inout use=ground}
B 5 77.5 -12.5 82.5 -7.5 {name=RESET_N dir=out}
T {VDDH} -55 -36 0 0 0.2 0.2 {}
T {VSS} -55 4 0 0 0.2 0.2 {}
T {RESET_N} 5 -16 0 0 0.2 0.2 {}
T {@symname} -50 -65 0 0 0.3 0.3 {}
T {@name} -50 35 0 0 0.25 0.25 {}
