v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=FREF}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=CKV_T}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=g_1}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=g_0}
C {opin.sym} -400 -280 0 0 {name=p7 lab=FO}
C {opin.sym} -400 -260 0 0 {name=p8 lab=CO}
C {opin.sym} -400 -240 0 0 {name=p9 lab=sa_1}
C {opin.sym} -400 -220 0 0 {name=p10 lab=sa_0}
C {opin.sym} -400 -200 0 0 {name=p11 lab=sb_1}
C {opin.sym} -400 -180 0 0 {name=p12 lab=sb_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {delayed clock} 40 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ckx}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CKV_T}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=CKV_T}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=ckx}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {delayed clock: stage 3 pulls down late, as stage 2 pulls up} 840 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=ckl}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ckx}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ckx}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=ckl}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {toggle: d = q} 40 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=dq}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=t1}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock gate} 440 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=t1}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=CKV_T}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=ta}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {toggle input nmos} 840 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=ta}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=dq}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge} 1240 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=CKV_T}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=tx}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M9 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {evaluate} 40 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=tx}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=ta}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=t2}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M10 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock foot} 440 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 1 {name=l37 lab=t2}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=CKV_T}
C {lab_pin.sym} 420 430 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output pull-up} 840 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 370 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l42 lab=tx}
C {lab_pin.sym} 820 430 0 1 {name=l43 lab=dq}
C {lab_pin.sym} 820 400 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output, delayed clock} 1240 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 370 0 1 {name=l45 lab=dq}
C {lab_pin.sym} 1180 400 0 0 {name=l46 lab=ckl}
C {lab_pin.sym} 1220 430 0 1 {name=l47 lab=t3}
C {lab_pin.sym} 1220 400 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output pull-down} 40 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=t3}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=tx}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer: dq drives only the toggle and this} 440 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=te}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=dq}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=dq}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=te}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ckv/2 line start, a line inverter} 1240 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=CO}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=te}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M17 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=te}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=CO}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fref input} 440 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 770 0 1 {name=l69 lab=fb}
C {lab_pin.sym} 380 800 0 0 {name=l70 lab=FREF}
C {lab_pin.sym} 420 830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 780 800 0 0 {name=l74 lab=FREF}
C {lab_pin.sym} 820 830 0 1 {name=l75 lab=fb}
C {lab_pin.sym} 820 800 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fref line start, a line inverter} 1240 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 770 0 1 {name=l77 lab=FO}
C {lab_pin.sym} 1180 800 0 0 {name=l78 lab=fb}
C {lab_pin.sym} 1220 830 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M21 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=fb}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=FO}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M22 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sa clock, beside stage 0's} 440 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 970 0 1 {name=l85 lab=cks}
C {lab_pin.sym} 380 1000 0 0 {name=l86 lab=fb}
C {lab_pin.sym} 420 1030 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=M23 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l90 lab=fb}
C {lab_pin.sym} 820 1030 0 1 {name=l91 lab=cks}
C {lab_pin.sym} 820 1000 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sb clock: rc delay} 1240 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 970 0 1 {name=l93 lab=kd}
C {lab_pin.sym} 1180 1000 0 0 {name=l94 lab=FREF}
C {lab_pin.sym} 1220 1030 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=FREF}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=kd}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R1 w=0.5u l=14u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {14u: D 123 ps typ, 151 slow, 98 fast (tdc bench, sb_delay_ps; sb's 2.8u clock gates load ckb); rc spreads less than gates} 440 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1170 0 1 {name=l101 lab=kd}
C {lab_pin.sym} 400 1230 0 1 {name=l102 lab=kr}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=C1 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l103 lab=kr}
C {lab_pin.sym} 800 1230 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sb clock} 1240 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l105 lab=ckb}
C {lab_pin.sym} 1180 1200 0 0 {name=l106 lab=kr}
C {lab_pin.sym} 1220 1230 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l110 lab=kr}
C {lab_pin.sym} 20 1430 0 1 {name=l111 lab=ckb}
C {lab_pin.sym} 20 1400 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=M28 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {state input, 0.8 against 0.5 p: a rising g_1 reaches the samplers fast and is read later, a falling one slowly and is read earlier; the TSPCs alone read them 55-80 ps apart} 440 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1370 0 1 {name=l113 lab=g1b}
C {lab_pin.sym} 380 1400 0 0 {name=l114 lab=g_1}
C {lab_pin.sym} 420 1430 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 420 1400 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 against M28's 0.8: g1b rises slowly, so a falling g_1 must come early to be read} 840 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1370 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 780 1400 0 0 {name=l118 lab=g_1}
C {lab_pin.sym} 820 1430 0 1 {name=l119 lab=g1b}
C {lab_pin.sym} 820 1400 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=M30 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {state input: 0.8 n, 0.5 p as M28, M29: rising and falling g_0 read alike} 1240 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1370 0 1 {name=l121 lab=g0b}
C {lab_pin.sym} 1180 1400 0 0 {name=l122 lab=g_0}
C {lab_pin.sym} 1220 1430 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1220 1400 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 as M29} 40 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1570 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l126 lab=g_0}
C {lab_pin.sym} 20 1630 0 1 {name=l127 lab=g0b}
C {lab_pin.sym} 20 1600 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=M32 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tspc input, ck low: a = not d} 440 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1570 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 380 1600 0 0 {name=l130 lab=g1b}
C {lab_pin.sym} 420 1630 0 1 {name=l131 lab=n14}
C {lab_pin.sym} 420 1600 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=M33 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock gate} 840 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1570 0 1 {name=l133 lab=n14}
C {lab_pin.sym} 780 1600 0 0 {name=l134 lab=cks}
C {lab_pin.sym} 820 1630 0 1 {name=l135 lab=a4}
C {lab_pin.sym} 820 1600 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tspc input nmos} 1240 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1570 0 1 {name=l137 lab=a4}
C {lab_pin.sym} 1180 1600 0 0 {name=l138 lab=g1b}
C {lab_pin.sym} 1220 1630 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1220 1600 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M35 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge x while ck low} 40 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1770 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l142 lab=cks}
C {lab_pin.sym} 20 1830 0 1 {name=l143 lab=x4}
C {lab_pin.sym} 20 1800 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {evaluate x} 440 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1770 0 1 {name=l145 lab=x4}
C {lab_pin.sym} 380 1800 0 0 {name=l146 lab=a4}
C {lab_pin.sym} 420 1830 0 1 {name=l147 lab=n24}
C {lab_pin.sym} 420 1800 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock foot} 840 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1770 0 1 {name=l149 lab=n24}
C {lab_pin.sym} 780 1800 0 0 {name=l150 lab=cks}
C {lab_pin.sym} 820 1830 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 820 1800 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=M38 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output pull-up} 1240 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1770 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1180 1800 0 0 {name=l154 lab=x4}
C {lab_pin.sym} 1220 1830 0 1 {name=l155 lab=sa_1}
C {lab_pin.sym} 1220 1800 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output stack 0.8 vs 0.3 pmos: late aperture as the odd sampler's} 40 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1970 0 1 {name=l157 lab=sa_1}
C {lab_pin.sym} -20 2000 0 0 {name=l158 lab=cks}
C {lab_pin.sym} 20 2030 0 1 {name=l159 lab=n34}
C {lab_pin.sym} 20 2000 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output pull-down} 440 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1970 0 1 {name=l161 lab=n34}
C {lab_pin.sym} 380 2000 0 0 {name=l162 lab=x4}
C {lab_pin.sym} 420 2030 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 420 2000 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=M41 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tspc input, ck low: a = not d} 840 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1970 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 780 2000 0 0 {name=l166 lab=g0b}
C {lab_pin.sym} 820 2030 0 1 {name=l167 lab=n15}
C {lab_pin.sym} 820 2000 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=M42 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock gate} 1240 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1970 0 1 {name=l169 lab=n15}
C {lab_pin.sym} 1180 2000 0 0 {name=l170 lab=cks}
C {lab_pin.sym} 1220 2030 0 1 {name=l171 lab=a5}
C {lab_pin.sym} 1220 2000 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tspc input nmos} 40 2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2170 0 1 {name=l173 lab=a5}
C {lab_pin.sym} -20 2200 0 0 {name=l174 lab=g0b}
C {lab_pin.sym} 20 2230 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2200 0 0 {name=M44 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge x while ck low} 440 2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2170 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 380 2200 0 0 {name=l178 lab=cks}
C {lab_pin.sym} 420 2230 0 1 {name=l179 lab=x5}
C {lab_pin.sym} 420 2200 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2200 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {evaluate x} 840 2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2170 0 1 {name=l181 lab=x5}
C {lab_pin.sym} 780 2200 0 0 {name=l182 lab=a5}
C {lab_pin.sym} 820 2230 0 1 {name=l183 lab=n25}
C {lab_pin.sym} 820 2200 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock foot} 1240 2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2170 0 1 {name=l185 lab=n25}
C {lab_pin.sym} 1180 2200 0 0 {name=l186 lab=cks}
C {lab_pin.sym} 1220 2230 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1220 2200 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M47 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output pull-up} 40 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2370 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l190 lab=x5}
C {lab_pin.sym} 20 2430 0 1 {name=l191 lab=sa_0}
C {lab_pin.sym} 20 2400 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output stack 0.8 vs 0.3 pmos: late aperture as the odd sampler's} 440 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2370 0 1 {name=l193 lab=sa_0}
C {lab_pin.sym} 380 2400 0 0 {name=l194 lab=cks}
C {lab_pin.sym} 420 2430 0 1 {name=l195 lab=n35}
C {lab_pin.sym} 420 2400 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output pull-down} 840 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2370 0 1 {name=l197 lab=n35}
C {lab_pin.sym} 780 2400 0 0 {name=l198 lab=x5}
C {lab_pin.sym} 820 2430 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 820 2400 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=M50 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tspc input, ck low: a = not d; 2.8 against sa's 1.2: ckb's slow rc-fed edge (about 120 ps 10-90, cks 45) reads a falling g later still; the stronger stack reads a rising g later and holds a up against M52 longer} 1240 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2370 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1180 2400 0 0 {name=l202 lab=g1b}
C {lab_pin.sym} 1220 2430 0 1 {name=l203 lab=n16}
C {lab_pin.sym} 1220 2400 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=M51 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock gate, 2.8 as M50} 40 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2570 0 1 {name=l205 lab=n16}
C {lab_pin.sym} -20 2600 0 0 {name=l206 lab=ckb}
C {lab_pin.sym} 20 2630 0 1 {name=l207 lab=a6}
C {lab_pin.sym} 20 2600 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2600 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tspc input nmos} 440 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2570 0 1 {name=l209 lab=a6}
C {lab_pin.sym} 380 2600 0 0 {name=l210 lab=g1b}
C {lab_pin.sym} 420 2630 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 420 2600 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=M53 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge x while ck low} 840 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2570 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 780 2600 0 0 {name=l214 lab=ckb}
C {lab_pin.sym} 820 2630 0 1 {name=l215 lab=x6}
C {lab_pin.sym} 820 2600 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {evaluate x} 1240 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2570 0 1 {name=l217 lab=x6}
C {lab_pin.sym} 1180 2600 0 0 {name=l218 lab=a6}
C {lab_pin.sym} 1220 2630 0 1 {name=l219 lab=n26}
C {lab_pin.sym} 1220 2600 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock foot} 40 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2770 0 1 {name=l221 lab=n26}
C {lab_pin.sym} -20 2800 0 0 {name=l222 lab=ckb}
C {lab_pin.sym} 20 2830 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 20 2800 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2800 0 0 {name=M56 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output pull-up} 440 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2770 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 380 2800 0 0 {name=l226 lab=x6}
C {lab_pin.sym} 420 2830 0 1 {name=l227 lab=sb_1}
C {lab_pin.sym} 420 2800 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2800 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output stack 0.8 vs 0.3 pmos: late aperture as the odd sampler's} 840 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2770 0 1 {name=l229 lab=sb_1}
C {lab_pin.sym} 780 2800 0 0 {name=l230 lab=ckb}
C {lab_pin.sym} 820 2830 0 1 {name=l231 lab=n36}
C {lab_pin.sym} 820 2800 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output pull-down} 1240 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2770 0 1 {name=l233 lab=n36}
C {lab_pin.sym} 1180 2800 0 0 {name=l234 lab=x6}
C {lab_pin.sym} 1220 2830 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1220 2800 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=M59 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tspc input, ck low: a = not d; 2.8 as M50} 40 2940 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2970 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} -20 3000 0 0 {name=l238 lab=g0b}
C {lab_pin.sym} 20 3030 0 1 {name=l239 lab=n17}
C {lab_pin.sym} 20 3000 0 1 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3000 0 0 {name=M60 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock gate, 2.8 as M50} 440 2940 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2970 0 1 {name=l241 lab=n17}
C {lab_pin.sym} 380 3000 0 0 {name=l242 lab=ckb}
C {lab_pin.sym} 420 3030 0 1 {name=l243 lab=a7}
C {lab_pin.sym} 420 3000 0 1 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3000 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tspc input nmos} 840 2940 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2970 0 1 {name=l245 lab=a7}
C {lab_pin.sym} 780 3000 0 0 {name=l246 lab=g0b}
C {lab_pin.sym} 820 3030 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 820 3000 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=M62 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge x while ck low} 1240 2940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2970 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 1180 3000 0 0 {name=l250 lab=ckb}
C {lab_pin.sym} 1220 3030 0 1 {name=l251 lab=x7}
C {lab_pin.sym} 1220 3000 0 1 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=M63 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {evaluate x} 40 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3170 0 1 {name=l253 lab=x7}
C {lab_pin.sym} -20 3200 0 0 {name=l254 lab=a7}
C {lab_pin.sym} 20 3230 0 1 {name=l255 lab=n27}
C {lab_pin.sym} 20 3200 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3200 0 0 {name=M64 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock foot} 440 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 3170 0 1 {name=l257 lab=n27}
C {lab_pin.sym} 380 3200 0 0 {name=l258 lab=ckb}
C {lab_pin.sym} 420 3230 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 420 3200 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3200 0 0 {name=M65 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output pull-up} 840 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 3170 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 780 3200 0 0 {name=l262 lab=x7}
C {lab_pin.sym} 820 3230 0 1 {name=l263 lab=sb_0}
C {lab_pin.sym} 820 3200 0 1 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output stack 0.8 vs 0.3 pmos: late aperture as the odd sampler's} 1240 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 3170 0 1 {name=l265 lab=sb_0}
C {lab_pin.sym} 1180 3200 0 0 {name=l266 lab=ckb}
C {lab_pin.sym} 1220 3230 0 1 {name=l267 lab=n37}
C {lab_pin.sym} 1220 3200 0 1 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output pull-down} 40 3340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3370 0 1 {name=l269 lab=n37}
C {lab_pin.sym} -20 3400 0 0 {name=l270 lab=x7}
C {lab_pin.sym} 20 3430 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 20 3400 0 1 {name=l272 lab=VSS}
