v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=ibias dir=inout}
L 4 -100 -100 -80 -100 {}
T {ibias} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=en dir=inout}
L 4 -100 -80 -80 -80 {}
T {en} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vclamp dir=inout}
L 4 -100 -60 -80 -60 {}
T {vclamp} -75 -66 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=vbt dir=inout}
L 4 80 -100 100 -100 {}
T {vbt} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vcn dir=inout}
L 4 80 -60 100 -60 {}
T {vcn} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vcp dir=inout}
L 4 80 -20 100 -20 {}
T {vcp} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vbs dir=inout}
L 4 80 20 100 20 {}
T {vbs} 75 14 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vcs dir=inout}
L 4 80 60 100 60 {}
T {vcs} 75 54 0 1 0.2 0.2 {}
B 5 -42.5 137.5 -37.5 142.5 {name=vdd dir=inout}
L 4 -40 120 -40 140 {}
T {vdd} -36 104 0 0 0.2 0.2 {}
B 5 17.5 137.5 22.5 142.5 {name=vss dir=inout}
L 4 20 120 20 140 {}
T {vss} 24 104 0 0 0.2 0.2 {}
T {@symname} 0 -150 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -130 0 0 0.2 0.2 {hcenter=true}
