v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=A}
C {opin.sym} -300 -320 0 0 {name=p4 lab=Y}
T {fref_buf: the FREF receiver, pad (through 50 ohm, 100 ps edges) to the TDC's line and front and the retimer; two inverters, Y = A (first cut)} -260 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=m}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
T {input stage: 1.8 um of gate (about 3 fF) on the pad's 50 ohm, so the pad's RC stays near 0.15 ps against its 100 ps edge; 2x the NMOS for near-equal edges} -20 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=m}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=m}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDD}
T {output stage, 4x the input (fan-out 4 from it): 7.2 um drives the 30 fF of FREF's wire, the TDC's line start and front and the retimer's samplers (about 50 fF) with edges of about 30 ps} 280 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=m}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=VSS}
