v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=D}
C {ipin.sym} -300 -320 0 0 {name=p4 lab=G}
C {ipin.sym} -300 -300 0 0 {name=p5 lab=GB}
C {opin.sym} -300 -280 0 0 {name=p6 lab=Q}
C {opin.sym} -300 -260 0 0 {name=p7 lab=QN}
T {static latch, transparent while G = 1 (GB its complement): QN = not D; Q = D, held by a weak keeper (gate loads only)} -260 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l_MTN_0 lab=Q}
C {lab_pin.sym} -20 100 0 0 {name=l_MTN_1 lab=G}
C {lab_pin.sym} 20 130 0 1 {name=l_MTN_2 lab=D}
C {lab_pin.sym} 20 100 0 1 {name=l_MTN_3 lab=VSS}
T {input gate} -20 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -100 0 0 {name=MTP l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -130 0 1 {name=l_MTP_0 lab=D}
C {lab_pin.sym} 140 -100 0 0 {name=l_MTP_1 lab=GB}
C {lab_pin.sym} 180 -70 0 1 {name=l_MTP_2 lab=Q}
C {lab_pin.sym} 180 -100 0 1 {name=l_MTP_3 lab=VDD}
T {passes the high level} 140 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -100 0 0 {name=MIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l_MIP_0 lab=VDD}
C {lab_pin.sym} 300 -100 0 0 {name=l_MIP_1 lab=Q}
C {lab_pin.sym} 340 -70 0 1 {name=l_MIP_2 lab=QN}
C {lab_pin.sym} 340 -100 0 1 {name=l_MIP_3 lab=VDD}
T {output inverter, 1.3x} 300 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=MIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 70 0 1 {name=l_MIN_0 lab=QN}
C {lab_pin.sym} 460 100 0 0 {name=l_MIN_1 lab=Q}
C {lab_pin.sym} 500 130 0 1 {name=l_MIN_2 lab=VSS}
C {lab_pin.sym} 500 100 0 1 {name=l_MIN_3 lab=VSS}
T {drives the port or gates} 460 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -100 0 0 {name=MKP l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -130 0 1 {name=l_MKP_0 lab=VDD}
C {lab_pin.sym} 620 -100 0 0 {name=l_MKP_1 lab=QN}
C {lab_pin.sym} 660 -70 0 1 {name=l_MKP_2 lab=Q}
C {lab_pin.sym} 660 -100 0 1 {name=l_MKP_3 lab=VDD}
T {weak keeper, long} 620 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MKN l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l_MKN_0 lab=Q}
C {lab_pin.sym} 780 100 0 0 {name=l_MKN_1 lab=QN}
C {lab_pin.sym} 820 130 0 1 {name=l_MKN_2 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l_MKN_3 lab=VSS}
T {the input gate overrides it} 780 145 0 0 0.15 0.15 {}
