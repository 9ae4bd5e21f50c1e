v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=VP}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=VN}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=IDCO}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=CO[3:0]}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=MI[5:0]}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=FI[127:0]}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=AMP[1:0]}
T {dco_core: NMOS cross-coupled LC core (coil outside, centre tap at VDD). Tail 2.5 mA = 50 x IDCO (50 uA) at AMP = 2 (nominal); AMP 0/1/2/3 = 2.1/2.3/2.5/2.7 mA. Range 3.61-4.47 GHz at typ (the CI run of e1fb7ca).} -400 -800 0 0 0.2 0.2 {}
T {Banks: bit = 1 switches a capacitor in and lowers f. Coarse 4-bit and mid 6-bit binary cap_cmim pairs across VP/VN with NMOS switches; fine: 128 MOS capacitors a side behind a series cap_cmim divider.} -400 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=192u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {pair: 192/0.13 in 48 fingers, near weak inversion, so that its gm holds where bias_cgm's current falls: gm 18.0 mS at 1.29 mA a side (typ), 14.3 mS at 0.79 mA at ss, 1.14 V, -40 C, wcs (gm - gds 13.5 mS against the 10 mS that the Q 10 tank takes)} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=192u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VN}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VP}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MT0 l=0.5u w=2u ng=1 m=42 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=NG}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
T {tail: 42 fingers of the diode's unit, 2.1 mA always on; L 0.5 for output resistance} 50 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MT1 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l13 lab=T1}
C {lab_pin.sym} 280 300 0 0 {name=l14 lab=NG}
C {lab_pin.sym} 320 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l16 lab=VSS}
T {AMP[0]: 4 fingers, 0.2 mA} 350 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MA1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 280 150 0 0 {name=l18 lab=AMP[0]}
C {lab_pin.sym} 320 180 0 1 {name=l19 lab=T1}
C {lab_pin.sym} 320 150 0 1 {name=l20 lab=VSS}
T {AMP[0] switch, wide: 10 mV drop} 350 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MT2 l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l21 lab=T2}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=NG}
C {lab_pin.sym} 620 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l24 lab=VSS}
T {AMP[1]: 8 fingers, 0.4 mA} 650 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MA2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 580 150 0 0 {name=l26 lab=AMP[1]}
C {lab_pin.sym} 620 180 0 1 {name=l27 lab=T2}
C {lab_pin.sym} 620 150 0 1 {name=l28 lab=VSS}
T {AMP[1] switch} 650 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MD l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l29 lab=IDCO}
C {lab_pin.sym} 880 300 0 0 {name=l30 lab=IDCO}
C {lab_pin.sym} 920 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=l32 lab=VSS}
T {diode: takes IDCO = 50 uA, the tail's unit} 950 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RF w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l33 lab=IDCO}
C {lab_pin.sym} 1200 330 0 0 {name=l34 lab=NG}
T {RF-CF: 20 kohm, 0.6 pF, 13 MHz pole on the tail gate: bias noise kept off the tank} 1250 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=CF model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l35 lab=NG}
C {lab_pin.sym} 1200 530 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CFIX model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l37 lab=VP}
C {lab_pin.sym} 1500 30 0 0 {name=l38 lab=VN}
T {fixed tank capacitance: sets the top of the range with the pair's own capacitance (4.47 GHz at typ, the CI run of e1fb7ca)} 1550 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CCOP0 model=cap_cmim w=7.5u l=7.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l39 lab=VP}
C {lab_pin.sym} 0 830 0 0 {name=l40 lab=COA0}
T {CO[0]: weight 1: coarse LSB 7.5 um square a side, about 37 fF differential on, 47 MHz at 4 GHz, 64 at the top} 50 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 800 0 0 {name=CCON0 model=cap_cmim w=7.5u l=7.5u m=1 spiceprefix=X}
C {lab_pin.sym} 150 770 0 0 {name=l41 lab=VN}
C {lab_pin.sym} 150 830 0 0 {name=l42 lab=COB0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 950 0 0 {name=MSCO0 l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l43 lab=COA0}
C {lab_pin.sym} -20 950 0 0 {name=l44 lab=CO[0]}
C {lab_pin.sym} 20 980 0 1 {name=l45 lab=COB0}
C {lab_pin.sym} 20 950 0 1 {name=l46 lab=VSS}
T {switch 28/0.13: Ron about 23 ohm a unit, Q of the switched pair about 40; off, its 15 fF junction leaves 1/6 of the pair} 50 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1100 0 0 {name=MRCOA0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1070 0 1 {name=l47 lab=COA0}
C {lab_pin.sym} 130 1100 0 0 {name=l48 lab=CO[0]}
C {lab_pin.sym} 170 1130 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 170 1100 0 1 {name=l50 lab=VSS}
T {bit 1: minimum pull-downs hold the plates at VSS; m with the bit's weight so that every bit is exact copies of its unit (binary)} 200 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MRCOB0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l51 lab=COB0}
C {lab_pin.sym} 280 1100 0 0 {name=l52 lab=CO[0]}
C {lab_pin.sym} 320 1130 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 320 1100 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1250 0 0 {name=MUCOA0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 1220 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 130 1250 0 0 {name=l56 lab=CO[0]}
C {lab_pin.sym} 170 1280 0 1 {name=l57 lab=COA0}
C {lab_pin.sym} 170 1250 0 1 {name=l58 lab=VDD}
T {bit 0: weak pull-ups (about 100 kohm) bias the plates at VDD: switch firmly off, junctions reverse-biased} 200 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1250 0 0 {name=MUCOB0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 280 1250 0 0 {name=l60 lab=CO[0]}
C {lab_pin.sym} 320 1280 0 1 {name=l61 lab=COB0}
C {lab_pin.sym} 320 1250 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 700 800 0 0 {name=CCOP1 model=cap_cmim w=7.5u l=7.5u m=2 spiceprefix=X}
C {lab_pin.sym} 700 770 0 0 {name=l63 lab=VP}
C {lab_pin.sym} 700 830 0 0 {name=l64 lab=COA1}
T {CO[1]: weight 2} 750 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 800 0 0 {name=CCON1 model=cap_cmim w=7.5u l=7.5u m=2 spiceprefix=X}
C {lab_pin.sym} 850 770 0 0 {name=l65 lab=VN}
C {lab_pin.sym} 850 830 0 0 {name=l66 lab=COB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 950 0 0 {name=MSCO1 l=0.13u w=28u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 920 0 1 {name=l67 lab=COA1}
C {lab_pin.sym} 680 950 0 0 {name=l68 lab=CO[1]}
C {lab_pin.sym} 720 980 0 1 {name=l69 lab=COB1}
C {lab_pin.sym} 720 950 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1100 0 0 {name=MRCOA1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1070 0 1 {name=l71 lab=COA1}
C {lab_pin.sym} 830 1100 0 0 {name=l72 lab=CO[1]}
C {lab_pin.sym} 870 1130 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 870 1100 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1100 0 0 {name=MRCOB1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l75 lab=COB1}
C {lab_pin.sym} 980 1100 0 0 {name=l76 lab=CO[1]}
C {lab_pin.sym} 1020 1130 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1020 1100 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1250 0 0 {name=MUCOA1 l=1u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 1220 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 830 1250 0 0 {name=l80 lab=CO[1]}
C {lab_pin.sym} 870 1280 0 1 {name=l81 lab=COA1}
C {lab_pin.sym} 870 1250 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1250 0 0 {name=MUCOB1 l=1u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 980 1250 0 0 {name=l84 lab=CO[1]}
C {lab_pin.sym} 1020 1280 0 1 {name=l85 lab=COB1}
C {lab_pin.sym} 1020 1250 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=CCOP2 model=cap_cmim w=7.5u l=7.5u m=4 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l87 lab=VP}
C {lab_pin.sym} 1400 830 0 0 {name=l88 lab=COA2}
T {CO[2]: weight 4} 1450 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 800 0 0 {name=CCON2 model=cap_cmim w=7.5u l=7.5u m=4 spiceprefix=X}
C {lab_pin.sym} 1550 770 0 0 {name=l89 lab=VN}
C {lab_pin.sym} 1550 830 0 0 {name=l90 lab=COB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 950 0 0 {name=MSCO2 l=0.13u w=28u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 920 0 1 {name=l91 lab=COA2}
C {lab_pin.sym} 1380 950 0 0 {name=l92 lab=CO[2]}
C {lab_pin.sym} 1420 980 0 1 {name=l93 lab=COB2}
C {lab_pin.sym} 1420 950 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1100 0 0 {name=MRCOA2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 1070 0 1 {name=l95 lab=COA2}
C {lab_pin.sym} 1530 1100 0 0 {name=l96 lab=CO[2]}
C {lab_pin.sym} 1570 1130 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1570 1100 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1100 0 0 {name=MRCOB2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1070 0 1 {name=l99 lab=COB2}
C {lab_pin.sym} 1680 1100 0 0 {name=l100 lab=CO[2]}
C {lab_pin.sym} 1720 1130 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1720 1100 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 1250 0 0 {name=MUCOA2 l=1u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 1220 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1530 1250 0 0 {name=l104 lab=CO[2]}
C {lab_pin.sym} 1570 1280 0 1 {name=l105 lab=COA2}
C {lab_pin.sym} 1570 1250 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1250 0 0 {name=MUCOB2 l=1u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1220 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1680 1250 0 0 {name=l108 lab=CO[2]}
C {lab_pin.sym} 1720 1280 0 1 {name=l109 lab=COB2}
C {lab_pin.sym} 1720 1250 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=CCOP3 model=cap_cmim w=7.5u l=7.5u m=8 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l111 lab=VP}
C {lab_pin.sym} 2100 830 0 0 {name=l112 lab=COA3}
T {CO[3]: weight 8} 2150 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2250 800 0 0 {name=CCON3 model=cap_cmim w=7.5u l=7.5u m=8 spiceprefix=X}
C {lab_pin.sym} 2250 770 0 0 {name=l113 lab=VN}
C {lab_pin.sym} 2250 830 0 0 {name=l114 lab=COB3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 950 0 0 {name=MSCO3 l=0.13u w=28u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 920 0 1 {name=l115 lab=COA3}
C {lab_pin.sym} 2080 950 0 0 {name=l116 lab=CO[3]}
C {lab_pin.sym} 2120 980 0 1 {name=l117 lab=COB3}
C {lab_pin.sym} 2120 950 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1100 0 0 {name=MRCOA3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1070 0 1 {name=l119 lab=COA3}
C {lab_pin.sym} 2230 1100 0 0 {name=l120 lab=CO[3]}
C {lab_pin.sym} 2270 1130 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 2270 1100 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=MRCOB3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l123 lab=COB3}
C {lab_pin.sym} 2380 1100 0 0 {name=l124 lab=CO[3]}
C {lab_pin.sym} 2420 1130 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 2420 1100 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1250 0 0 {name=MUCOA3 l=1u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 1220 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 2230 1250 0 0 {name=l128 lab=CO[3]}
C {lab_pin.sym} 2270 1280 0 1 {name=l129 lab=COA3}
C {lab_pin.sym} 2270 1250 0 1 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1250 0 0 {name=MUCOB3 l=1u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1220 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 2380 1250 0 0 {name=l132 lab=CO[3]}
C {lab_pin.sym} 2420 1280 0 1 {name=l133 lab=COB3}
C {lab_pin.sym} 2420 1250 0 1 {name=l134 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CMIP0 model=cap_cmim w=1.75u l=1.75u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l135 lab=VP}
C {lab_pin.sym} 0 1430 0 0 {name=l136 lab=MIA0}
T {MI[0]: weight 1: mid LSB 1.75 um square a side, about 1.6 fF differential on, 2.35 MHz at 4 GHz; 63 LSB = 2.7 coarse LSB} 50 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 1400 0 0 {name=CMIN0 model=cap_cmim w=1.75u l=1.75u m=1 spiceprefix=X}
C {lab_pin.sym} 150 1370 0 0 {name=l137 lab=VN}
C {lab_pin.sym} 150 1430 0 0 {name=l138 lab=MIB0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1550 0 0 {name=MSMI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1520 0 1 {name=l139 lab=MIA0}
C {lab_pin.sym} -20 1550 0 0 {name=l140 lab=MI[0]}
C {lab_pin.sym} 20 1580 0 1 {name=l141 lab=MIB0}
C {lab_pin.sym} 20 1550 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1700 0 0 {name=MRMIA0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1670 0 1 {name=l143 lab=MIA0}
C {lab_pin.sym} 130 1700 0 0 {name=l144 lab=MI[0]}
C {lab_pin.sym} 170 1730 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 170 1700 0 1 {name=l146 lab=VSS}
T {bit 1: minimum pull-downs hold the plates at VSS; m with the bit's weight so that every bit is exact copies of its unit (binary)} 200 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1700 0 0 {name=MRMIB0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1670 0 1 {name=l147 lab=MIB0}
C {lab_pin.sym} 280 1700 0 0 {name=l148 lab=MI[0]}
C {lab_pin.sym} 320 1730 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 320 1700 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1850 0 0 {name=MUMIA0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 1820 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 130 1850 0 0 {name=l152 lab=MI[0]}
C {lab_pin.sym} 170 1880 0 1 {name=l153 lab=MIA0}
C {lab_pin.sym} 170 1850 0 1 {name=l154 lab=VDD}
T {bit 0: weak pull-ups (about 100 kohm) bias the plates at VDD: switch firmly off, junctions reverse-biased} 200 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1850 0 0 {name=MUMIB0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1820 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 280 1850 0 0 {name=l156 lab=MI[0]}
C {lab_pin.sym} 320 1880 0 1 {name=l157 lab=MIB0}
C {lab_pin.sym} 320 1850 0 1 {name=l158 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 700 1400 0 0 {name=CMIP1 model=cap_cmim w=1.75u l=1.75u m=2 spiceprefix=X}
C {lab_pin.sym} 700 1370 0 0 {name=l159 lab=VP}
C {lab_pin.sym} 700 1430 0 0 {name=l160 lab=MIA1}
T {MI[1]: weight 2} 750 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 1400 0 0 {name=CMIN1 model=cap_cmim w=1.75u l=1.75u m=2 spiceprefix=X}
C {lab_pin.sym} 850 1370 0 0 {name=l161 lab=VN}
C {lab_pin.sym} 850 1430 0 0 {name=l162 lab=MIB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1550 0 0 {name=MSMI1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1520 0 1 {name=l163 lab=MIA1}
C {lab_pin.sym} 680 1550 0 0 {name=l164 lab=MI[1]}
C {lab_pin.sym} 720 1580 0 1 {name=l165 lab=MIB1}
C {lab_pin.sym} 720 1550 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1700 0 0 {name=MRMIA1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1670 0 1 {name=l167 lab=MIA1}
C {lab_pin.sym} 830 1700 0 0 {name=l168 lab=MI[1]}
C {lab_pin.sym} 870 1730 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 870 1700 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1700 0 0 {name=MRMIB1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 1 {name=l171 lab=MIB1}
C {lab_pin.sym} 980 1700 0 0 {name=l172 lab=MI[1]}
C {lab_pin.sym} 1020 1730 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 1020 1700 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1850 0 0 {name=MUMIA1 l=1u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 1820 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 830 1850 0 0 {name=l176 lab=MI[1]}
C {lab_pin.sym} 870 1880 0 1 {name=l177 lab=MIA1}
C {lab_pin.sym} 870 1850 0 1 {name=l178 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1850 0 0 {name=MUMIB1 l=1u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1820 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 980 1850 0 0 {name=l180 lab=MI[1]}
C {lab_pin.sym} 1020 1880 0 1 {name=l181 lab=MIB1}
C {lab_pin.sym} 1020 1850 0 1 {name=l182 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 1400 0 0 {name=CMIP2 model=cap_cmim w=1.75u l=1.75u m=4 spiceprefix=X}
C {lab_pin.sym} 1400 1370 0 0 {name=l183 lab=VP}
C {lab_pin.sym} 1400 1430 0 0 {name=l184 lab=MIA2}
T {MI[2]: weight 4} 1450 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 1400 0 0 {name=CMIN2 model=cap_cmim w=1.75u l=1.75u m=4 spiceprefix=X}
C {lab_pin.sym} 1550 1370 0 0 {name=l185 lab=VN}
C {lab_pin.sym} 1550 1430 0 0 {name=l186 lab=MIB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1550 0 0 {name=MSMI2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1520 0 1 {name=l187 lab=MIA2}
C {lab_pin.sym} 1380 1550 0 0 {name=l188 lab=MI[2]}
C {lab_pin.sym} 1420 1580 0 1 {name=l189 lab=MIB2}
C {lab_pin.sym} 1420 1550 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1700 0 0 {name=MRMIA2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 1670 0 1 {name=l191 lab=MIA2}
C {lab_pin.sym} 1530 1700 0 0 {name=l192 lab=MI[2]}
C {lab_pin.sym} 1570 1730 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1570 1700 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1700 0 0 {name=MRMIB2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1670 0 1 {name=l195 lab=MIB2}
C {lab_pin.sym} 1680 1700 0 0 {name=l196 lab=MI[2]}
C {lab_pin.sym} 1720 1730 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 1720 1700 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 1850 0 0 {name=MUMIA2 l=1u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 1820 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 1530 1850 0 0 {name=l200 lab=MI[2]}
C {lab_pin.sym} 1570 1880 0 1 {name=l201 lab=MIA2}
C {lab_pin.sym} 1570 1850 0 1 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1850 0 0 {name=MUMIB2 l=1u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1820 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 1680 1850 0 0 {name=l204 lab=MI[2]}
C {lab_pin.sym} 1720 1880 0 1 {name=l205 lab=MIB2}
C {lab_pin.sym} 1720 1850 0 1 {name=l206 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2100 1400 0 0 {name=CMIP3 model=cap_cmim w=1.75u l=1.75u m=8 spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 0 {name=l207 lab=VP}
C {lab_pin.sym} 2100 1430 0 0 {name=l208 lab=MIA3}
T {MI[3]: weight 8} 2150 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2250 1400 0 0 {name=CMIN3 model=cap_cmim w=1.75u l=1.75u m=8 spiceprefix=X}
C {lab_pin.sym} 2250 1370 0 0 {name=l209 lab=VN}
C {lab_pin.sym} 2250 1430 0 0 {name=l210 lab=MIB3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1550 0 0 {name=MSMI3 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1520 0 1 {name=l211 lab=MIA3}
C {lab_pin.sym} 2080 1550 0 0 {name=l212 lab=MI[3]}
C {lab_pin.sym} 2120 1580 0 1 {name=l213 lab=MIB3}
C {lab_pin.sym} 2120 1550 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1700 0 0 {name=MRMIA3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1670 0 1 {name=l215 lab=MIA3}
C {lab_pin.sym} 2230 1700 0 0 {name=l216 lab=MI[3]}
C {lab_pin.sym} 2270 1730 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 2270 1700 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1700 0 0 {name=MRMIB3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1670 0 1 {name=l219 lab=MIB3}
C {lab_pin.sym} 2380 1700 0 0 {name=l220 lab=MI[3]}
C {lab_pin.sym} 2420 1730 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 2420 1700 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1850 0 0 {name=MUMIA3 l=1u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 1820 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 2230 1850 0 0 {name=l224 lab=MI[3]}
C {lab_pin.sym} 2270 1880 0 1 {name=l225 lab=MIA3}
C {lab_pin.sym} 2270 1850 0 1 {name=l226 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1850 0 0 {name=MUMIB3 l=1u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1820 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 2380 1850 0 0 {name=l228 lab=MI[3]}
C {lab_pin.sym} 2420 1880 0 1 {name=l229 lab=MIB3}
C {lab_pin.sym} 2420 1850 0 1 {name=l230 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2800 1400 0 0 {name=CMIP4 model=cap_cmim w=1.75u l=1.75u m=16 spiceprefix=X}
C {lab_pin.sym} 2800 1370 0 0 {name=l231 lab=VP}
C {lab_pin.sym} 2800 1430 0 0 {name=l232 lab=MIA4}
T {MI[4]: weight 16} 2850 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2950 1400 0 0 {name=CMIN4 model=cap_cmim w=1.75u l=1.75u m=16 spiceprefix=X}
C {lab_pin.sym} 2950 1370 0 0 {name=l233 lab=VN}
C {lab_pin.sym} 2950 1430 0 0 {name=l234 lab=MIB4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1550 0 0 {name=MSMI4 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1520 0 1 {name=l235 lab=MIA4}
C {lab_pin.sym} 2780 1550 0 0 {name=l236 lab=MI[4]}
C {lab_pin.sym} 2820 1580 0 1 {name=l237 lab=MIB4}
C {lab_pin.sym} 2820 1550 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 1700 0 0 {name=MRMIA4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 1670 0 1 {name=l239 lab=MIA4}
C {lab_pin.sym} 2930 1700 0 0 {name=l240 lab=MI[4]}
C {lab_pin.sym} 2970 1730 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 2970 1700 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1700 0 0 {name=MRMIB4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1670 0 1 {name=l243 lab=MIB4}
C {lab_pin.sym} 3080 1700 0 0 {name=l244 lab=MI[4]}
C {lab_pin.sym} 3120 1730 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 3120 1700 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 1850 0 0 {name=MUMIA4 l=1u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 1820 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 2930 1850 0 0 {name=l248 lab=MI[4]}
C {lab_pin.sym} 2970 1880 0 1 {name=l249 lab=MIA4}
C {lab_pin.sym} 2970 1850 0 1 {name=l250 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1850 0 0 {name=MUMIB4 l=1u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 1820 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 3080 1850 0 0 {name=l252 lab=MI[4]}
C {lab_pin.sym} 3120 1880 0 1 {name=l253 lab=MIB4}
C {lab_pin.sym} 3120 1850 0 1 {name=l254 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3500 1400 0 0 {name=CMIP5 model=cap_cmim w=1.75u l=1.75u m=32 spiceprefix=X}
C {lab_pin.sym} 3500 1370 0 0 {name=l255 lab=VP}
C {lab_pin.sym} 3500 1430 0 0 {name=l256 lab=MIA5}
T {MI[5]: weight 32} 3550 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3650 1400 0 0 {name=CMIN5 model=cap_cmim w=1.75u l=1.75u m=32 spiceprefix=X}
C {lab_pin.sym} 3650 1370 0 0 {name=l257 lab=VN}
C {lab_pin.sym} 3650 1430 0 0 {name=l258 lab=MIB5}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1550 0 0 {name=MSMI5 l=0.13u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1520 0 1 {name=l259 lab=MIA5}
C {lab_pin.sym} 3480 1550 0 0 {name=l260 lab=MI[5]}
C {lab_pin.sym} 3520 1580 0 1 {name=l261 lab=MIB5}
C {lab_pin.sym} 3520 1550 0 1 {name=l262 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 1700 0 0 {name=MRMIA5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 1670 0 1 {name=l263 lab=MIA5}
C {lab_pin.sym} 3630 1700 0 0 {name=l264 lab=MI[5]}
C {lab_pin.sym} 3670 1730 0 1 {name=l265 lab=VSS}
C {lab_pin.sym} 3670 1700 0 1 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1700 0 0 {name=MRMIB5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1670 0 1 {name=l267 lab=MIB5}
C {lab_pin.sym} 3780 1700 0 0 {name=l268 lab=MI[5]}
C {lab_pin.sym} 3820 1730 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 3820 1700 0 1 {name=l270 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 1850 0 0 {name=MUMIA5 l=1u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3670 1820 0 1 {name=l271 lab=VDD}
C {lab_pin.sym} 3630 1850 0 0 {name=l272 lab=MI[5]}
C {lab_pin.sym} 3670 1880 0 1 {name=l273 lab=MIA5}
C {lab_pin.sym} 3670 1850 0 1 {name=l274 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 1850 0 0 {name=MUMIB5 l=1u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 1820 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 3780 1850 0 0 {name=l276 lab=MI[5]}
C {lab_pin.sym} 3820 1880 0 1 {name=l277 lab=MIB5}
C {lab_pin.sym} 3820 1850 0 1 {name=l278 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CSP model=cap_cmim w=16.2u l=16.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l279 lab=VP}
C {lab_pin.sym} 0 2230 0 0 {name=l280 lab=XP}
T {series cap of the divider, 400 fF: the bank's change reaches the tank as (Cs/(Cs+Cx))^2, about 0.13; X swings a third of the tank} 50 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2400 0 0 {name=CXP model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2370 0 0 {name=l281 lab=XP}
C {lab_pin.sym} 200 2430 0 0 {name=l282 lab=VSS}
T {fixed C at X, 550 fF: holds the divider's gain near constant over the 128 codes (first step 1.3 x the last)} 250 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2400 0 0 {name=RXP w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2370 0 0 {name=l283 lab=XP}
C {lab_pin.sym} 400 2430 0 0 {name=l284 lab=VSS}
T {10 kohm: holds X at 0 V DC} 450 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=xfP[127:0] l=0.3u w=0.31u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l285 lab=XP}
C {lab_pin.sym} 580 2400 0 0 {name=l286 lab=FI[127:0]}
C {lab_pin.sym} 620 2430 0 1 {name=l287 lab=XP}
C {lab_pin.sym} 620 2400 0 1 {name=l288 lab=VSS}
T {fine unit: MOS capacitor 0.31/0.3, gate on FI: 1 inverts the channel, about 1.1 fF more at X, 0.07 fF at the tank, 86 kHz at 4 GHz} 650 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2200 0 0 {name=CSN model=cap_cmim w=16.2u l=16.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2170 0 0 {name=l289 lab=VN}
C {lab_pin.sym} 1200 2230 0 0 {name=l290 lab=XN}
T {series cap of the divider, 400 fF: the bank's change reaches the tank as (Cs/(Cs+Cx))^2, about 0.13; X swings a third of the tank} 1250 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2400 0 0 {name=CXN model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2370 0 0 {name=l291 lab=XN}
C {lab_pin.sym} 1400 2430 0 0 {name=l292 lab=VSS}
T {fixed C at X, 550 fF: holds the divider's gain near constant over the 128 codes (first step 1.3 x the last)} 1450 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2400 0 0 {name=RXN w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2370 0 0 {name=l293 lab=XN}
C {lab_pin.sym} 1600 2430 0 0 {name=l294 lab=VSS}
T {10 kohm: holds X at 0 V DC} 1650 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=xfN[127:0] l=0.3u w=0.31u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 1 {name=l295 lab=XN}
C {lab_pin.sym} 1780 2400 0 0 {name=l296 lab=FI[127:0]}
C {lab_pin.sym} 1820 2430 0 1 {name=l297 lab=XN}
C {lab_pin.sym} 1820 2400 0 1 {name=l298 lab=VSS}
T {fine unit: MOS capacitor 0.31/0.3, gate on FI: 1 inverts the channel, about 1.1 fF more at X, 0.07 fF at the tank, 86 kHz at 4 GHz} 1850 2360 0 0 0.2 0.2 {}
