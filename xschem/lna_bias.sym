v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 120 -40 140 -40 {}
L 4 120 40 140 40 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=IREF dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=B0 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=B1 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=B2 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=B3 dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=REP dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=VCAS dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {IREF} -115 -87 0 0 0.15 0.15 {}
T {B0} -115 -47 0 0 0.15 0.15 {}
T {B1} -115 -27 0 0 0.15 0.15 {}
T {B2} -115 -7 0 0 0.15 0.15 {}
T {B3} -115 13 0 0 0.15 0.15 {}
T {REP} 115 -47 0 1 0.15 0.15 {}
T {VCAS} 115 33 0 1 0.15 0.15 {}
T {VDD} 5 -115 0 0 0.15 0.15 {}
T {VSS} 5 100 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 125 0 0 0.2 0.2 {}
