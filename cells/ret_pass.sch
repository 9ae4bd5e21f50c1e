v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=A}
C {ipin.sym} -300 -320 0 0 {name=p4 lab=G}
C {ipin.sym} -300 -300 0 0 {name=p5 lab=GB}
C {opin.sym} -300 -280 0 0 {name=p6 lab=Y}
T {transmission gate: A to Y while G = 1 (GB its complement)} -260 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l_MN_0 lab=Y}
C {lab_pin.sym} -20 100 0 0 {name=l_MN_1 lab=G}
C {lab_pin.sym} 20 130 0 1 {name=l_MN_2 lab=A}
C {lab_pin.sym} 20 100 0 1 {name=l_MN_3 lab=VSS}
T {unit} -20 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -100 0 0 {name=MP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -130 0 1 {name=l_MP_0 lab=A}
C {lab_pin.sym} 140 -100 0 0 {name=l_MP_1 lab=GB}
C {lab_pin.sym} 180 -70 0 1 {name=l_MP_2 lab=Y}
C {lab_pin.sym} 180 -100 0 1 {name=l_MP_3 lab=VDD}
T {same width} 140 -55 0 0 0.15 0.15 {}
