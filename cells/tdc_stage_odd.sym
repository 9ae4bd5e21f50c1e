v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
L 4 -80 -60 -60 -60 {}
T {VDD} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
L 4 -80 -40 -60 -40 {}
T {VSS} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=FI dir=in}
L 4 -80 -20 -60 -20 {}
T {FI} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CI dir=in}
L 4 -80 0 -60 0 {}
T {CI} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=FO dir=out}
L 4 80 -60 60 -60 {}
T {FO} 55 -66 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=CO dir=out}
L 4 80 -40 60 -40 {}
T {CO} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=Q dir=out}
L 4 80 -20 60 -20 {}
T {Q} 55 -26 0 1 0.15 0.15 {}
T {@symname} -50 -100 0 0 0.2 0.2 {}
T {@name} -50 85 0 0 0.2 0.2 {}
T {vernier stage: fref falls at FI, Q = CI} -50 105 0 0 0.12 0.12 {}
