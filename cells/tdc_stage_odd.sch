v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=FI}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=CI}
C {opin.sym} -400 -320 0 0 {name=p5 lab=FO}
C {opin.sym} -400 -300 0 0 {name=p6 lab=CO}
C {opin.sym} -400 -280 0 0 {name=p7 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slow line: 0.8/1.6 with its sampler clock load, 45 ps typ, 63 slow; step = slow - fast} 40 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=FO}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=FI}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slow line pmos} 440 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=FI}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=FO}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast line: 1.2/2.4, 34 ps typ, 47 slow: a ckv/2 pulse is 5 stage delays at slow} 840 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=CO}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=CI}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fast line pmos} 1240 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=CI}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=CO}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tspc input, ck high: a = not d} 40 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=CI}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock gate} 440 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=a}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=FI}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=n1}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tspc input pmos} 840 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=CI}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=a}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {discharge x while ck high} 1240 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=x}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=FI}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {evaluate x} 40 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=n2}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=a}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=x}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock head} 440 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=FI}
C {lab_pin.sym} 420 430 0 1 {name=l39 lab=n2}
C {lab_pin.sym} 420 400 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output 0.6 against the p stack M12/M13 (0.5/0.8): see M13} 840 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 370 0 1 {name=l41 lab=qn}
C {lab_pin.sym} 780 400 0 0 {name=l42 lab=x}
C {lab_pin.sym} 820 430 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output, clock} 1240 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 370 0 1 {name=l45 lab=n3}
C {lab_pin.sym} 1180 400 0 0 {name=l46 lab=FI}
C {lab_pin.sym} 1220 430 0 1 {name=l47 lab=qn}
C {lab_pin.sym} 1220 400 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output pull-up, 0.8 against M11's 0.6 (M12, a load on FREF's line, 0.5): a falling CI after the clock leaves x part-charged, and qn settles over the next ns as the even sampler's Q does, so odd and even stages read late data alike (within 4 ps at the corners, in the line)} 40 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=x}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=n3}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {undoes the odd inversion} 440 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=Q}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=qn}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=qn}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=Q}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=VDD}
