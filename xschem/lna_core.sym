v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=G dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=S dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=D dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VCAS dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=REP dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
T {G} -75 -47.5 0 0 0.2 0.2 {}
T {S} -75 -7.5 0 0 0.2 0.2 {}
T {VCAS} -75 32.5 0 0 0.2 0.2 {}
T {D} 75 -47.5 0 1 0.2 0.2 {}
T {REP} 75 -7.5 0 1 0.2 0.2 {}
T {VSS} 75 32.5 0 1 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
