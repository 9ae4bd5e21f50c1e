v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=VP}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=VN}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=ICML}
C {opin.sym} -400 -500 0 0 {name=p6 lab=CKV_P}
C {opin.sym} -400 -480 0 0 {name=p7 lab=CKV_N}
C {opin.sym} -400 -460 0 0 {name=p8 lab=CKV_D}
C {opin.sym} -400 -440 0 0 {name=p9 lab=CKV_T}
T {cml2cmos: the tank (VP VN, about 0.45 V differential around VDD) AC-coupled into an NMOS CML pair with rppd loads,
tail mirrored x20 from ICML = 50 uA (bias_cgm's PMOS output into MD, the diode here): 1 mA. Each CML output is
AC-coupled into a self-biased inverter (rppd feedback: it sits at its own threshold, so the duty is the input's),
then inverters; weak cross-coupled inverters hold the two sides complementary. CKV_P, CKV_D and CKV_T are high
while VP > VN; CKV_N is the complement. Loads: CKV_P/N 80 fF, CKV_D about 45 fF, CKV_T about 45 fF.} -400 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ICML}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ICML}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {ICML diode: 50 uA, L 0.5u for the mirror's accuracy} -20 50 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MT l=0.5u w=1u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=ICML}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VSS}
T {tail: 20 copies of MD, 1 mA (0.5 mA a side)} 220 50 0 0 0.1 0.1 {}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RB1 w=0.5u l=4.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 30 0 1 {name=l10 lab=vb}
T {gate bias divider: vb = 0.88 VDD (about 1.05 V) leaves 0.35 V on the tail} 460 50 0 0 0.1 0.1 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RB2 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l11 lab=vb}
C {lab_pin.sym} 720 30 0 1 {name=l12 lab=VSS}
T {about 19 kohm: 50 uA through the divider} 700 50 0 0 0.1 0.1 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CB model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l13 lab=vb}
C {lab_pin.sym} 960 30 0 1 {name=l14 lab=VSS}
T {vb decoupling, 340 fF: the bias node stays quiet at 4 GHz} 940 50 0 0 0.1 0.1 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CCP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l15 lab=VP}
C {lab_pin.sym} 1200 30 0 1 {name=l16 lab=gp}
T {AC coupling, 96 fF: in series with about 15 fF of gate it loads the tank by < 15 fF} 1180 50 0 0 0.1 0.1 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=CCN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l17 lab=VN}
C {lab_pin.sym} 1440 30 0 1 {name=l18 lab=gn}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RGP w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 1 {name=l19 lab=vb}
C {lab_pin.sym} 1680 30 0 1 {name=l20 lab=gp}
T {gate bias, 20 kohm: high-pass 75 MHz; loads the tank with about 20 kohm} 1660 50 0 0 0.1 0.1 {}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=RGN w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 1 {name=l21 lab=vb}
C {lab_pin.sym} 1920 30 0 1 {name=l22 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=M1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l23 lab=on}
C {lab_pin.sym} 2140 0 0 0 {name=l24 lab=gp}
C {lab_pin.sym} 2180 30 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 2180 0 0 1 {name=l26 lab=VSS}
T {pair: 0.5 mA a side; 10u switches fully with 0.2 V a side} 2140 50 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l27 lab=op}
C {lab_pin.sym} 2380 0 0 0 {name=l28 lab=gn}
C {lab_pin.sym} 2420 30 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 2420 0 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/rppd.sym} 2640 0 0 0 {name=RL1 w=2u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2640 30 0 1 {name=l32 lab=on}
T {load 800 ohm: 0.8 V swing a side, RC corner far above 4 GHz} 2620 50 0 0 0.1 0.1 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RL2 w=2u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 0 350 0 1 {name=l34 lab=op}
C {sg13g2_pr/cap_cmim.sym} 240 320 0 0 {name=CAP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 240 290 0 1 {name=l35 lab=on}
C {lab_pin.sym} 240 350 0 1 {name=l36 lab=ip}
T {96 fF: 85 % of the CML swing reaches the inverter} 220 370 0 0 0.1 0.1 {}
C {sg13g2_pr/cap_cmim.sym} 480 320 0 0 {name=CAN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 480 290 0 1 {name=l37 lab=op}
C {lab_pin.sym} 480 350 0 1 {name=l38 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=MS1p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 700 320 0 0 {name=l40 lab=ip}
C {lab_pin.sym} 740 350 0 1 {name=l41 lab=a1}
C {lab_pin.sym} 740 320 0 1 {name=l42 lab=VDD}
T {self-biased inverter: its input sits at its own threshold} 700 370 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 320 0 0 {name=MS1n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l43 lab=a1}
C {lab_pin.sym} 940 320 0 0 {name=l44 lab=ip}
C {lab_pin.sym} 980 350 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 980 320 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 320 0 0 {name=RF1 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 290 0 1 {name=l47 lab=a1}
C {lab_pin.sym} 1200 350 0 1 {name=l48 lab=ip}
T {feedback 20 kohm: input resistance about 3 kohm, high-pass near 1 GHz} 1180 370 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 320 0 0 {name=MS2p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 290 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1420 320 0 0 {name=l50 lab=in}
C {lab_pin.sym} 1460 350 0 1 {name=l51 lab=a1b}
C {lab_pin.sym} 1460 320 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 320 0 0 {name=MS2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l53 lab=a1b}
C {lab_pin.sym} 1660 320 0 0 {name=l54 lab=in}
C {lab_pin.sym} 1700 350 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1700 320 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/rppd.sym} 1920 320 0 0 {name=RF2 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 290 0 1 {name=l57 lab=a1b}
C {lab_pin.sym} 1920 350 0 1 {name=l58 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 320 0 0 {name=MA2p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 290 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2140 320 0 0 {name=l60 lab=a1}
C {lab_pin.sym} 2180 350 0 1 {name=l61 lab=a2}
C {lab_pin.sym} 2180 320 0 1 {name=l62 lab=VDD}
T {second stage, fanout 1: regenerates towards the rails} 2140 370 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 320 0 0 {name=MA2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 1 {name=l63 lab=a2}
C {lab_pin.sym} 2380 320 0 0 {name=l64 lab=a1}
C {lab_pin.sym} 2420 350 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 2420 320 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 320 0 0 {name=MB2p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 290 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2620 320 0 0 {name=l68 lab=a1b}
C {lab_pin.sym} 2660 350 0 1 {name=l69 lab=a2b}
C {lab_pin.sym} 2660 320 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MB2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l71 lab=a2b}
C {lab_pin.sym} -20 640 0 0 {name=l72 lab=a1b}
C {lab_pin.sym} 20 670 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 640 0 0 {name=MA3p l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 610 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 220 640 0 0 {name=l76 lab=a2}
C {lab_pin.sym} 260 670 0 1 {name=l77 lab=a3}
C {lab_pin.sym} 260 640 0 1 {name=l78 lab=VDD}
T {third stage: a3 is in phase with VP - VN} 220 690 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 640 0 0 {name=MA3n l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 610 0 1 {name=l79 lab=a3}
C {lab_pin.sym} 460 640 0 0 {name=l80 lab=a2}
C {lab_pin.sym} 500 670 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 500 640 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 640 0 0 {name=MB3p l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 610 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 700 640 0 0 {name=l84 lab=a2b}
C {lab_pin.sym} 740 670 0 1 {name=l85 lab=a3b}
C {lab_pin.sym} 740 640 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 640 0 0 {name=MB3n l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 610 0 1 {name=l87 lab=a3b}
C {lab_pin.sym} 940 640 0 0 {name=l88 lab=a2b}
C {lab_pin.sym} 980 670 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 980 640 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=MX1p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1180 640 0 0 {name=l92 lab=a3}
C {lab_pin.sym} 1220 670 0 1 {name=l93 lab=a3b}
C {lab_pin.sym} 1220 640 0 1 {name=l94 lab=VDD}
T {cross-coupled keepers, 1/8 of the stage: pull the two sides to complementary edges} 1180 690 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 640 0 0 {name=MX1n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 610 0 1 {name=l95 lab=a3b}
C {lab_pin.sym} 1420 640 0 0 {name=l96 lab=a3}
C {lab_pin.sym} 1460 670 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1460 640 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 640 0 0 {name=MX2p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1660 640 0 0 {name=l100 lab=a3b}
C {lab_pin.sym} 1700 670 0 1 {name=l101 lab=a3}
C {lab_pin.sym} 1700 640 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 640 0 0 {name=MX2n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 610 0 1 {name=l103 lab=a3}
C {lab_pin.sym} 1900 640 0 0 {name=l104 lab=a3b}
C {lab_pin.sym} 1940 670 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1940 640 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 640 0 0 {name=MP2p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 610 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 2140 640 0 0 {name=l108 lab=a3b}
C {lab_pin.sym} 2180 670 0 1 {name=l109 lab=p2}
C {lab_pin.sym} 2180 640 0 1 {name=l110 lab=VDD}
T {CKV_P first stage, fanout 1.5: at 5u/2.5u (fanout 2.3) its slow rise at slow took 1.8 points off the duty} 2140 690 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 640 0 0 {name=MP2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 610 0 1 {name=l111 lab=p2}
C {lab_pin.sym} 2380 640 0 0 {name=l112 lab=a3b}
C {lab_pin.sym} 2420 670 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2420 640 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 640 0 0 {name=MP3p l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 610 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2620 640 0 0 {name=l116 lab=p2}
C {lab_pin.sym} 2660 670 0 1 {name=l117 lab=p3}
C {lab_pin.sym} 2660 640 0 1 {name=l118 lab=VDD}
T {CKV_P predriver, fanout 3} 2620 690 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MP3n l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l119 lab=p3}
C {lab_pin.sym} -20 960 0 0 {name=l120 lab=p2}
C {lab_pin.sym} 20 990 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 960 0 0 {name=MP4p l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 930 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 220 960 0 0 {name=l124 lab=p3}
C {lab_pin.sym} 260 990 0 1 {name=l125 lab=CKV_P}
C {lab_pin.sym} 260 960 0 1 {name=l126 lab=VDD}
T {CKV_P: 80 fF (serializer 50 + wire 30) in <= 40 ps 20-80 % at typ; PMOS 2.3x for 50 % duty} 220 1010 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 960 0 0 {name=MP4n l=0.13u w=13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 930 0 1 {name=l127 lab=CKV_P}
C {lab_pin.sym} 460 960 0 0 {name=l128 lab=p3}
C {lab_pin.sym} 500 990 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 500 960 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=MN2p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 700 960 0 0 {name=l132 lab=a3}
C {lab_pin.sym} 740 990 0 1 {name=l133 lab=n2}
C {lab_pin.sym} 740 960 0 1 {name=l134 lab=VDD}
T {CKV_N first stage, as CKV_P's} 700 1010 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 960 0 0 {name=MN2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l135 lab=n2}
C {lab_pin.sym} 940 960 0 0 {name=l136 lab=a3}
C {lab_pin.sym} 980 990 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 980 960 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=MN3p l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1180 960 0 0 {name=l140 lab=n2}
C {lab_pin.sym} 1220 990 0 1 {name=l141 lab=n3}
C {lab_pin.sym} 1220 960 0 1 {name=l142 lab=VDD}
T {CKV_N predriver} 1180 1010 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 960 0 0 {name=MN3n l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=l143 lab=n3}
C {lab_pin.sym} 1420 960 0 0 {name=l144 lab=n2}
C {lab_pin.sym} 1460 990 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1460 960 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 960 0 0 {name=MN4p l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1660 960 0 0 {name=l148 lab=n3}
C {lab_pin.sym} 1700 990 0 1 {name=l149 lab=CKV_N}
C {lab_pin.sym} 1700 960 0 1 {name=l150 lab=VDD}
T {CKV_N: 80 fF} 1660 1010 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 960 0 0 {name=MN4n l=0.13u w=13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 930 0 1 {name=l151 lab=CKV_N}
C {lab_pin.sym} 1900 960 0 0 {name=l152 lab=n3}
C {lab_pin.sym} 1940 990 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1940 960 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 960 0 0 {name=MK1p l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 930 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 2140 960 0 0 {name=l156 lab=p3}
C {lab_pin.sym} 2180 990 0 1 {name=l157 lab=n3}
C {lab_pin.sym} 2180 960 0 1 {name=l158 lab=VDD}
T {cross-coupled pair on the predrivers, 1/2 of them: CKV_P and CKV_N cross together (50 % duty)} 2140 1010 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 960 0 0 {name=MK1n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 1 {name=l159 lab=n3}
C {lab_pin.sym} 2380 960 0 0 {name=l160 lab=p3}
C {lab_pin.sym} 2420 990 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 2420 960 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 960 0 0 {name=MK2p l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 930 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 2620 960 0 0 {name=l164 lab=n3}
C {lab_pin.sym} 2660 990 0 1 {name=l165 lab=p3}
C {lab_pin.sym} 2660 960 0 1 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MK2n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l167 lab=p3}
C {lab_pin.sym} -20 1280 0 0 {name=l168 lab=n3}
C {lab_pin.sym} 20 1310 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 20 1280 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1280 0 0 {name=MD3p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1250 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 220 1280 0 0 {name=l172 lab=a3}
C {lab_pin.sym} 260 1310 0 1 {name=l173 lab=d3}
C {lab_pin.sym} 260 1280 0 1 {name=l174 lab=VDD}
T {CKV_D predriver} 220 1330 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1280 0 0 {name=MD3n l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1250 0 1 {name=l175 lab=d3}
C {lab_pin.sym} 460 1280 0 0 {name=l176 lab=a3}
C {lab_pin.sym} 500 1310 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 500 1280 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1280 0 0 {name=MD4p l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1250 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 700 1280 0 0 {name=l180 lab=d3}
C {lab_pin.sym} 740 1310 0 1 {name=l181 lab=CKV_D}
C {lab_pin.sym} 740 1280 0 1 {name=l182 lab=VDD}
T {CKV_D: 15 fF of wire and the Johnson divider's two flip-flops} 700 1330 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1280 0 0 {name=MD4n l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1250 0 1 {name=l183 lab=CKV_D}
C {lab_pin.sym} 940 1280 0 0 {name=l184 lab=d3}
C {lab_pin.sym} 980 1310 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 980 1280 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1280 0 0 {name=MT3p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 1180 1280 0 0 {name=l188 lab=a3}
C {lab_pin.sym} 1220 1310 0 1 {name=l189 lab=t3}
C {lab_pin.sym} 1220 1280 0 1 {name=l190 lab=VDD}
T {CKV_T predriver} 1180 1330 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1280 0 0 {name=MT3n l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1250 0 1 {name=l191 lab=t3}
C {lab_pin.sym} 1420 1280 0 0 {name=l192 lab=a3}
C {lab_pin.sym} 1460 1310 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1460 1280 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1280 0 0 {name=MT4p l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 1660 1280 0 0 {name=l196 lab=t3}
C {lab_pin.sym} 1700 1310 0 1 {name=l197 lab=CKV_T}
C {lab_pin.sym} 1700 1280 0 1 {name=l198 lab=VDD}
T {CKV_T: 40 fF of wire and the TDC's input gate} 1660 1330 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1280 0 0 {name=MT4n l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1250 0 1 {name=l199 lab=CKV_T}
C {lab_pin.sym} 1900 1280 0 0 {name=l200 lab=t3}
C {lab_pin.sym} 1940 1310 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 1940 1280 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1280 0 0 {name=MY3p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1250 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 2140 1280 0 0 {name=l204 lab=a3b}
C {lab_pin.sym} 2180 1310 0 1 {name=l205 lab=y3}
C {lab_pin.sym} 2180 1280 0 1 {name=l206 lab=VDD}
T {dummy: a3b carries the same load as a3} 2140 1330 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1280 0 0 {name=MY3n l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1250 0 1 {name=l207 lab=y3}
C {lab_pin.sym} 2380 1280 0 0 {name=l208 lab=a3b}
C {lab_pin.sym} 2420 1310 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 2420 1280 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 1280 0 0 {name=MZ3p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 1250 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 2620 1280 0 0 {name=l212 lab=a3b}
C {lab_pin.sym} 2660 1310 0 1 {name=l213 lab=z3}
C {lab_pin.sym} 2660 1280 0 1 {name=l214 lab=VDD}
T {dummy} 2620 1330 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MZ3n l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l215 lab=z3}
C {lab_pin.sym} -20 1600 0 0 {name=l216 lab=a3b}
C {lab_pin.sym} 20 1630 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1600 0 0 {name=MK3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1570 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 220 1600 0 0 {name=l220 lab=d3}
C {lab_pin.sym} 260 1630 0 1 {name=l221 lab=y3}
C {lab_pin.sym} 260 1600 0 1 {name=l222 lab=VDD}
T {cross-coupled pair, 1/3 of the predriver: the dummy holds CKV_D's crossings to 50 %} 220 1650 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1600 0 0 {name=MK3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1570 0 1 {name=l223 lab=y3}
C {lab_pin.sym} 460 1600 0 0 {name=l224 lab=d3}
C {lab_pin.sym} 500 1630 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 500 1600 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1600 0 0 {name=MK4p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1570 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 700 1600 0 0 {name=l228 lab=y3}
C {lab_pin.sym} 740 1630 0 1 {name=l229 lab=d3}
C {lab_pin.sym} 740 1600 0 1 {name=l230 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1600 0 0 {name=MK4n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 1 {name=l231 lab=d3}
C {lab_pin.sym} 940 1600 0 0 {name=l232 lab=y3}
C {lab_pin.sym} 980 1630 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 980 1600 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MK5p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 1180 1600 0 0 {name=l236 lab=t3}
C {lab_pin.sym} 1220 1630 0 1 {name=l237 lab=z3}
C {lab_pin.sym} 1220 1600 0 1 {name=l238 lab=VDD}
T {the same for CKV_T} 1180 1650 0 0 0.1 0.1 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1600 0 0 {name=MK5n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 1 {name=l239 lab=z3}
C {lab_pin.sym} 1420 1600 0 0 {name=l240 lab=t3}
C {lab_pin.sym} 1460 1630 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 1460 1600 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1600 0 0 {name=MK6p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 1660 1600 0 0 {name=l244 lab=z3}
C {lab_pin.sym} 1700 1630 0 1 {name=l245 lab=t3}
C {lab_pin.sym} 1700 1600 0 1 {name=l246 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1600 0 0 {name=MK6n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1570 0 1 {name=l247 lab=t3}
C {lab_pin.sym} 1900 1600 0 0 {name=l248 lab=z3}
C {lab_pin.sym} 1940 1630 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 1940 1600 0 1 {name=l250 lab=VSS}
