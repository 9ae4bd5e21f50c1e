v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=A}
C {ipin.sym} -300 -320 0 0 {name=p4 lab=B}
C {opin.sym} -300 -300 0 0 {name=p5 lab=Y}
T {2-input NAND} -260 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l_MPA_0 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l_MPA_1 lab=A}
C {lab_pin.sym} 20 -70 0 1 {name=l_MPA_2 lab=Y}
C {lab_pin.sym} 20 -100 0 1 {name=l_MPA_3 lab=VDD}
T {unit, parallel} -20 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -100 0 0 {name=MPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -130 0 1 {name=l_MPB_0 lab=VDD}
C {lab_pin.sym} 140 -100 0 0 {name=l_MPB_1 lab=B}
C {lab_pin.sym} 180 -70 0 1 {name=l_MPB_2 lab=Y}
C {lab_pin.sym} 180 -100 0 1 {name=l_MPB_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 100 0 0 {name=MNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 70 0 1 {name=l_MNA_0 lab=Y}
C {lab_pin.sym} 300 100 0 0 {name=l_MNA_1 lab=A}
C {lab_pin.sym} 340 130 0 1 {name=l_MNA_2 lab=x1}
C {lab_pin.sym} 340 100 0 1 {name=l_MNA_3 lab=VSS}
T {2x, two in series} 300 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=MNB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 70 0 1 {name=l_MNB_0 lab=x1}
C {lab_pin.sym} 460 100 0 0 {name=l_MNB_1 lab=B}
C {lab_pin.sym} 500 130 0 1 {name=l_MNB_2 lab=VSS}
C {lab_pin.sym} 500 100 0 1 {name=l_MNB_3 lab=VSS}
