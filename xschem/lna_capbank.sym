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
L 4 -130 -90 130 -90 {}
L 4 130 -90 130 90 {}
L 4 130 90 -130 90 {}
L 4 -130 90 -130 -90 {}
L 7 -150 -60 -130 -60 {}
L 7 -150 -20 -130 -20 {}
L 7 -150 0 -130 0 {}
L 7 -150 20 -130 20 {}
L 7 -150 40 -130 40 {}
L 7 0 -110 0 -90 {}
L 7 0 90 0 110 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=TOP dir=inout}
B 5 -152.5 -22.5 -147.5 -17.5 {name=C0 dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=C1 dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=C2 dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=C3 dir=in}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {TOP} -125 -67.5 0 0 0.2 0.2 {}
T {C0} -125 -27.5 0 0 0.2 0.2 {}
T {C1} -125 -7.5 0 0 0.2 0.2 {}
T {C2} -125 12.5 0 0 0.2 0.2 {}
T {C3} -125 32.5 0 0 0.2 0.2 {}
T {VDD} 5 -85 0 0 0.2 0.2 {}
T {VSS} 5 70 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} 135 -105 0 0 0.2 0.2 {}
