v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDD dir=inout}
L 4 -80 -80 -60 -80 {}
T {VDD} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VSS dir=inout}
L 4 -80 -60 -60 -60 {}
T {VSS} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=FREF dir=in}
L 4 -80 -40 -60 -40 {}
T {FREF} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CKV_T dir=in}
L 4 -80 -20 -60 -20 {}
T {CKV_T} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=g_1 dir=in}
L 4 -80 0 -60 0 {}
T {g_1} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=g_0 dir=in}
L 4 -80 20 -60 20 {}
T {g_0} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=FO dir=out}
L 4 80 -80 60 -80 {}
T {FO} 55 -86 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=CO dir=out}
L 4 80 -60 60 -60 {}
T {CO} 55 -66 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=sa_1 dir=out}
L 4 80 -40 60 -40 {}
T {sa_1} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=sa_0 dir=out}
L 4 80 -20 60 -20 {}
T {sa_0} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=sb_1 dir=out}
L 4 80 0 60 0 {}
T {sb_1} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=sb_0 dir=out}
L 4 80 20 60 20 {}
T {sb_0} 55 14 0 1 0.15 0.15 {}
T {@symname} -50 -120 0 0 0.2 0.2 {}
T {@name} -50 105 0 0 0.2 0.2 {}
T {ckv/2 and fref line starts, state samplers} -50 125 0 0 0.12 0.12 {}
