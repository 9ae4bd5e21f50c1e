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
T {fref_buf: the FREF receiver, pad (through 50 ohm, 100 ps edges) to the TDC's line and front and the retimer; two inverters, Y = A} -260 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=m}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
T {input stage: 6 um of gate (about 8 fF on the pad's 50 ohm: 0.4 ps of RC against its 100 ps edge); 2x the NMOS for near-equal edges. its flicker sets the receiver's noise: 1.8 um gave 0.23 ps at slow, 6 um 0.09 ps (.noise, below)} -20 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=m}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=0.13u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=m}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDD}
T {noise (hand .noise at each corner, stage by stage: the input held where that stage's output sits at vdd/2, output noise 10 kHz-100 GHz over its slew at vdd/2 into this load): 0.116 / 0.074 / 0.057 ps rms at slow / typ / fast, against 0.3; delay pad to Y 107-111 / 84-87 / 69 ps} 0 170 0 0 0.15 0.15 {}
T {output stage, 3x the input: 18 um drives FREF's 30 fF of wire, the TDC front's two inverters and the retimer's samplers (about 45 fF) with 37-39 ps edges (20-80 %) at slow; 7.2 um gave 76 ps, 24 um 32 ps for 3 ps less delay} 280 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=m}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=VSS}
