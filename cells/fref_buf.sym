v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 60 80 60 {}
L 4 -80 -20 -80 60 {}
L 4 80 -20 80 60 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 64 0 0 0.2 0.2 {}
T {FREF receiver: two inverters, Y = A} -60 84 0 0 0.12 0.12 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -76 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -76 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=A dir=in}
L 4 -100 40 -80 40 {}
T {A} -76 34 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=Y dir=out}
L 4 100 0 80 0 {}
T {Y} 76 -6 0 1 0.15 0.15 {}
