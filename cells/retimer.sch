v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=FREF}
C {ipin.sym} -300 -320 0 0 {name=p4 lab=CK4}
C {ipin.sym} -300 -300 0 0 {name=p5 lab=c[2:0]}
C {ipin.sym} -300 -280 0 0 {name=p6 lab=SEL_FALL}
C {ipin.sym} -300 -260 0 0 {name=p7 lab=FORCE_R}
C {opin.sym} -300 -240 0 0 {name=p8 lab=CKR}
C {opin.sym} -300 -220 0 0 {name=p9 lab=CKR_CAP}
C {opin.sym} -300 -200 0 0 {name=p10 lab=cr[2:0]}
C {opin.sym} -300 -180 0 0 {name=p11 lab=cf[2:0]}
C {opin.sym} -300 -160 0 0 {name=p12 lab=PATH}
T {retimer: FREF sampled on CK4 rise (r1 r2) and fall (f1 f2); captures of c shut by the first stage and re-opened after CKR_CAP; CKR_CAP timed by a one-period pulse shifted 4 CK4 periods: 200 devices} -260 -420 0 0 0.3 0.3 {}
C {ret_invx4.sym} 0 0 0 0 {name=xckb}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -100 40 0 0 {name=l3 lab=CK4}
C {lab_pin.sym} 100 0 0 1 {name=l4 lab=ckb}
T {ckb: one stage from CK4} -80 70 0 0 0.15 0.15 {}
C {ret_invx8.sym} 400 0 0 0 {name=xck}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 300 20 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 300 40 0 0 {name=l7 lab=ckb}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=ck}
T {ck: about 14 fF of clock gates} 320 70 0 0 0.15 0.15 {}
C {ret_dff.sym} 800 0 0 0 {name=xr1}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 700 20 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 700 40 0 0 {name=l11 lab=FREF}
C {lab_pin.sym} 700 60 0 0 {name=l12 lab=ck}
C {lab_pin.sym} 700 80 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 900 0 0 1 {name=l14 lab=r1}
T {R sampler: static, resolves} 720 110 0 0 0.15 0.15 {}
C {ret_ddff.sym} 1200 0 0 0 {name=xr2}
C {lab_pin.sym} 1100 0 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1100 20 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1100 40 0 0 {name=l17 lab=r1}
C {lab_pin.sym} 1100 60 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 1100 80 0 0 {name=l19 lab=ckb}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=r2}
T {R second stage: CKR candidate} 1120 110 0 0 0.15 0.15 {}
C {ret_dff.sym} 1600 0 0 0 {name=xf1}
C {lab_pin.sym} 1500 0 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1500 20 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1500 40 0 0 {name=l23 lab=FREF}
C {lab_pin.sym} 1500 60 0 0 {name=l24 lab=ckb}
C {lab_pin.sym} 1500 80 0 0 {name=l25 lab=ck}
C {lab_pin.sym} 1700 0 0 1 {name=l26 lab=f1}
T {F sampler, CK4 fall} 1520 110 0 0 0.15 0.15 {}
C {ret_ddff.sym} 2000 0 0 0 {name=xf2}
C {lab_pin.sym} 1900 0 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1900 20 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1900 40 0 0 {name=l29 lab=f1}
C {lab_pin.sym} 1900 60 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 1900 80 0 0 {name=l31 lab=ck}
C {lab_pin.sym} 2100 0 0 1 {name=l32 lab=f2}
T {F second stage: CKR candidate} 1920 110 0 0 0.15 0.15 {}
C {ret_inv.sym} 2400 0 0 0 {name=xc0}
C {lab_pin.sym} 2300 0 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 2300 20 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 2300 40 0 0 {name=l35 lab=c[0]}
C {lab_pin.sym} 2500 0 0 1 {name=l36 lab=cinv0}
T {c buffered: c floats while CK4 is low} 2320 70 0 0 0.15 0.15 {}
C {ret_inv.sym} 2800 0 0 0 {name=xc1}
C {lab_pin.sym} 2700 0 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 2700 20 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 2700 40 0 0 {name=l39 lab=c[1]}
C {lab_pin.sym} 2900 0 0 1 {name=l40 lab=cinv1}
C {ret_inv.sym} 0 300 0 0 {name=xc2}
C {lab_pin.sym} -100 300 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -100 320 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} -100 340 0 0 {name=l43 lab=c[2]}
C {lab_pin.sym} 100 300 0 1 {name=l44 lab=cinv2}
C {ret_nor3.sym} 400 300 0 0 {name=xrg}
C {lab_pin.sym} 300 300 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 300 320 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 300 340 0 0 {name=l47 lab=armedb}
C {lab_pin.sym} 300 360 0 0 {name=l48 lab=r1}
C {lab_pin.sym} 300 380 0 0 {name=l49 lab=CK4}
C {lab_pin.sym} 500 300 0 1 {name=l50 lab=ropen}
T {cr open: armed, r1 low, CK4 low; shuts on CK4 first} 320 410 0 0 0.15 0.15 {}
C {ret_inv.sym} 800 300 0 0 {name=xrgb}
C {lab_pin.sym} 700 300 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 700 320 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 700 340 0 0 {name=l53 lab=ropen}
C {lab_pin.sym} 900 300 0 1 {name=l54 lab=ropenb}
C {ret_latch.sym} 1200 300 0 0 {name=xcr0}
C {lab_pin.sym} 1100 300 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1100 320 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1100 340 0 0 {name=l57 lab=cinv0}
C {lab_pin.sym} 1100 360 0 0 {name=l58 lab=ropen}
C {lab_pin.sym} 1100 380 0 0 {name=l59 lab=ropenb}
C {lab_pin.sym} 1300 300 0 1 {name=l60 lab=crhold0}
C {lab_pin.sym} 1300 320 0 1 {name=l61 lab=cr[0]}
T {cr shut at the CK4 rise that r1 takes} 1120 410 0 0 0.15 0.15 {}
C {ret_latch.sym} 1600 300 0 0 {name=xcr1}
C {lab_pin.sym} 1500 300 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1500 320 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1500 340 0 0 {name=l64 lab=cinv1}
C {lab_pin.sym} 1500 360 0 0 {name=l65 lab=ropen}
C {lab_pin.sym} 1500 380 0 0 {name=l66 lab=ropenb}
C {lab_pin.sym} 1700 300 0 1 {name=l67 lab=crhold1}
C {lab_pin.sym} 1700 320 0 1 {name=l68 lab=cr[1]}
C {ret_latch.sym} 2000 300 0 0 {name=xcr2}
C {lab_pin.sym} 1900 300 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1900 320 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1900 340 0 0 {name=l71 lab=cinv2}
C {lab_pin.sym} 1900 360 0 0 {name=l72 lab=ropen}
C {lab_pin.sym} 1900 380 0 0 {name=l73 lab=ropenb}
C {lab_pin.sym} 2100 300 0 1 {name=l74 lab=crhold2}
C {lab_pin.sym} 2100 320 0 1 {name=l75 lab=cr[2]}
C {ret_nor2.sym} 2400 300 0 0 {name=xfg}
C {lab_pin.sym} 2300 300 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 2300 320 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 2300 340 0 0 {name=l78 lab=armedb}
C {lab_pin.sym} 2300 360 0 0 {name=l79 lab=f1}
C {lab_pin.sym} 2500 300 0 1 {name=l80 lab=fopen}
T {cf open: armed, f1 low} 2320 390 0 0 0.15 0.15 {}
C {ret_inv.sym} 2800 300 0 0 {name=xfgb}
C {lab_pin.sym} 2700 300 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 2700 320 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 2700 340 0 0 {name=l83 lab=fopen}
C {lab_pin.sym} 2900 300 0 1 {name=l84 lab=fopenb}
C {ret_latch.sym} 0 600 0 0 {name=xcf0}
C {lab_pin.sym} -100 600 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} -100 620 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} -100 640 0 0 {name=l87 lab=cinv0}
C {lab_pin.sym} -100 660 0 0 {name=l88 lab=fopen}
C {lab_pin.sym} -100 680 0 0 {name=l89 lab=fopenb}
C {lab_pin.sym} 100 600 0 1 {name=l90 lab=cfhold0}
C {lab_pin.sym} 100 620 0 1 {name=l91 lab=cf[0]}
T {cf shut as f1 rises, c steady} -80 710 0 0 0.15 0.15 {}
C {ret_latch.sym} 400 600 0 0 {name=xcf1}
C {lab_pin.sym} 300 600 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 300 620 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 300 640 0 0 {name=l94 lab=cinv1}
C {lab_pin.sym} 300 660 0 0 {name=l95 lab=fopen}
C {lab_pin.sym} 300 680 0 0 {name=l96 lab=fopenb}
C {lab_pin.sym} 500 600 0 1 {name=l97 lab=cfhold1}
C {lab_pin.sym} 500 620 0 1 {name=l98 lab=cf[1]}
C {ret_latch.sym} 800 600 0 0 {name=xcf2}
C {lab_pin.sym} 700 600 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 700 620 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 700 640 0 0 {name=l101 lab=cinv2}
C {lab_pin.sym} 700 660 0 0 {name=l102 lab=fopen}
C {lab_pin.sym} 700 680 0 0 {name=l103 lab=fopenb}
C {lab_pin.sym} 900 600 0 1 {name=l104 lab=cfhold2}
C {lab_pin.sym} 900 620 0 1 {name=l105 lab=cf[2]}
C {ret_inv.sym} 1200 600 0 0 {name=xforce}
C {lab_pin.sym} 1100 600 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 1100 620 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1100 640 0 0 {name=l108 lab=FORCE_R}
C {lab_pin.sym} 1300 600 0 1 {name=l109 lab=forceb}
C {ret_nand2.sym} 1600 600 0 0 {name=xseld}
C {lab_pin.sym} 1500 600 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 1500 620 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1500 640 0 0 {name=l112 lab=SEL_FALL}
C {lab_pin.sym} 1500 660 0 0 {name=l113 lab=forceb}
C {lab_pin.sym} 1700 600 0 1 {name=l114 lab=seldb}
T {not (SEL_FALL and not FORCE_R)} 1520 690 0 0 0.15 0.15 {}
C {ret_nor3.sym} 2000 600 0 0 {name=xsg}
C {lab_pin.sym} 1900 600 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1900 620 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1900 640 0 0 {name=l117 lab=armedb}
C {lab_pin.sym} 1900 660 0 0 {name=l118 lab=r2}
C {lab_pin.sym} 1900 680 0 0 {name=l119 lab=f2}
C {lab_pin.sym} 2100 600 0 1 {name=l120 lab=selopen}
T {select open: armed, both candidates low} 1920 710 0 0 0.15 0.15 {}
C {ret_inv.sym} 2400 600 0 0 {name=xsgb}
C {lab_pin.sym} 2300 600 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 2300 620 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 2300 640 0 0 {name=l123 lab=selopen}
C {lab_pin.sym} 2500 600 0 1 {name=l124 lab=selopenb}
C {ret_latch.sym} 2800 600 0 0 {name=xsel}
C {lab_pin.sym} 2700 600 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 2700 620 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 2700 640 0 0 {name=l127 lab=seldb}
C {lab_pin.sym} 2700 660 0 0 {name=l128 lab=selopen}
C {lab_pin.sym} 2700 680 0 0 {name=l129 lab=selopenb}
C {lab_pin.sym} 2900 600 0 1 {name=l130 lab=selb}
C {lab_pin.sym} 2900 620 0 1 {name=l131 lab=PATH}
T {PATH: the select, fixed from CKR to CKR_CAP} 2720 710 0 0 0.15 0.15 {}
C {ret_mux2.sym} 0 900 0 0 {name=xmux}
C {lab_pin.sym} -100 900 0 0 {name=l132 lab=VDD}
C {lab_pin.sym} -100 920 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} -100 940 0 0 {name=l134 lab=r2}
C {lab_pin.sym} -100 960 0 0 {name=l135 lab=f2}
C {lab_pin.sym} -100 980 0 0 {name=l136 lab=PATH}
C {lab_pin.sym} -100 1000 0 0 {name=l137 lab=selb}
C {lab_pin.sym} 100 900 0 1 {name=l138 lab=ckrsel}
T {switched only while both are low} -80 1030 0 0 0.15 0.15 {}
C {ret_inv.sym} 400 900 0 0 {name=xckr0}
C {lab_pin.sym} 300 900 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 300 920 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 300 940 0 0 {name=l141 lab=ckrsel}
C {lab_pin.sym} 500 900 0 1 {name=l142 lab=ckr_bar}
C {ret_invx4.sym} 800 900 0 0 {name=xckr1}
C {lab_pin.sym} 700 900 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 700 920 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 700 940 0 0 {name=l145 lab=ckr_bar}
C {lab_pin.sym} 900 900 0 1 {name=l146 lab=CKR}
T {CKR: 20 fF of logic} 720 970 0 0 0.15 0.15 {}
C {ret_ddff.sym} 1200 900 0 0 {name=xseen}
C {lab_pin.sym} 1100 900 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1100 920 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 1100 940 0 0 {name=l149 lab=CKR}
C {lab_pin.sym} 1100 960 0 0 {name=l150 lab=ck}
C {lab_pin.sym} 1100 980 0 0 {name=l151 lab=ckb}
C {lab_pin.sym} 1300 900 0 1 {name=l152 lab=seen}
T {CKR at the next CK4 rise} 1120 1010 0 0 0.15 0.15 {}
C {ret_nor2.sym} 1600 900 0 0 {name=xstart}
C {lab_pin.sym} 1500 900 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1500 920 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 1500 940 0 0 {name=l155 lab=ckr_bar}
C {lab_pin.sym} 1500 960 0 0 {name=l156 lab=seen}
C {lab_pin.sym} 1700 900 0 1 {name=l157 lab=start}
T {start: CKR up, not yet seen} 1520 990 0 0 0.15 0.15 {}
C {ret_ddff.sym} 2000 900 0 0 {name=xstep1}
C {lab_pin.sym} 1900 900 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 1900 920 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1900 940 0 0 {name=l160 lab=start}
C {lab_pin.sym} 1900 960 0 0 {name=l161 lab=ck}
C {lab_pin.sym} 1900 980 0 0 {name=l162 lab=ckb}
C {lab_pin.sym} 2100 900 0 1 {name=l163 lab=step1}
T {one-period pulse, CKR + 1} 1920 1010 0 0 0.15 0.15 {}
C {ret_ddff.sym} 2400 900 0 0 {name=xstep2}
C {lab_pin.sym} 2300 900 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 2300 920 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 2300 940 0 0 {name=l166 lab=step1}
C {lab_pin.sym} 2300 960 0 0 {name=l167 lab=ck}
C {lab_pin.sym} 2300 980 0 0 {name=l168 lab=ckb}
C {lab_pin.sym} 2500 900 0 1 {name=l169 lab=step2}
C {ret_ddff.sym} 2800 900 0 0 {name=xstep3}
C {lab_pin.sym} 2700 900 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 2700 920 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 2700 940 0 0 {name=l172 lab=step2}
C {lab_pin.sym} 2700 960 0 0 {name=l173 lab=ck}
C {lab_pin.sym} 2700 980 0 0 {name=l174 lab=ckb}
C {lab_pin.sym} 2900 900 0 1 {name=l175 lab=step3}
C {ret_ddff.sym} 0 1200 0 0 {name=xstep4}
C {lab_pin.sym} -100 1200 0 0 {name=l176 lab=VDD}
C {lab_pin.sym} -100 1220 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} -100 1240 0 0 {name=l178 lab=step3}
C {lab_pin.sym} -100 1260 0 0 {name=l179 lab=ck}
C {lab_pin.sym} -100 1280 0 0 {name=l180 lab=ckb}
C {lab_pin.sym} 100 1200 0 1 {name=l181 lab=step4}
T {R: CKR + 4} -80 1310 0 0 0.15 0.15 {}
C {ret_pass.sym} 400 1200 0 0 {name=xcap0}
C {lab_pin.sym} 300 1200 0 0 {name=l182 lab=VDD}
C {lab_pin.sym} 300 1220 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 300 1240 0 0 {name=l184 lab=step4}
C {lab_pin.sym} 300 1260 0 0 {name=l185 lab=selb}
C {lab_pin.sym} 300 1280 0 0 {name=l186 lab=PATH}
C {lab_pin.sym} 500 1200 0 1 {name=l187 lab=capnode}
T {R: step4 straight through} 320 1310 0 0 0.15 0.15 {}
C {ret_pass.sym} 800 1200 0 0 {name=xcap1}
C {lab_pin.sym} 700 1200 0 0 {name=l188 lab=VDD}
C {lab_pin.sym} 700 1220 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 700 1240 0 0 {name=l190 lab=step4}
C {lab_pin.sym} 700 1260 0 0 {name=l191 lab=ckb}
C {lab_pin.sym} 700 1280 0 0 {name=l192 lab=ck}
C {lab_pin.sym} 900 1200 0 1 {name=l193 lab=capnode}
T {F: step4 half a period later} 720 1310 0 0 0.15 0.15 {}
C {ret_inv.sym} 1200 1200 0 0 {name=xcap2}
C {lab_pin.sym} 1100 1200 0 0 {name=l194 lab=VDD}
C {lab_pin.sym} 1100 1220 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 1100 1240 0 0 {name=l196 lab=capnode}
C {lab_pin.sym} 1300 1200 0 1 {name=l197 lab=cap_bar}
C {ret_invx4.sym} 1600 1200 0 0 {name=xcap3}
C {lab_pin.sym} 1500 1200 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 1500 1220 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 1500 1240 0 0 {name=l200 lab=cap_bar}
C {lab_pin.sym} 1700 1200 0 1 {name=l201 lab=CKR_CAP}
T {CKR_CAP: 20 fF of logic} 1520 1270 0 0 0.15 0.15 {}
C {ret_pass.sym} 2000 1200 0 0 {name=xlate}
C {lab_pin.sym} 1900 1200 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 1900 1220 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 1900 1240 0 0 {name=l204 lab=step4}
C {lab_pin.sym} 1900 1260 0 0 {name=l205 lab=ckb}
C {lab_pin.sym} 1900 1280 0 0 {name=l206 lab=ck}
C {lab_pin.sym} 2100 1200 0 1 {name=l207 lab=late}
T {step4 half a period later} 1920 1310 0 0 0.15 0.15 {}
C {ret_aoi21.sym} 2400 1200 0 0 {name=xarm1}
C {lab_pin.sym} 2300 1200 0 0 {name=l208 lab=VDD}
C {lab_pin.sym} 2300 1220 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 2300 1240 0 0 {name=l210 lab=late}
C {lab_pin.sym} 2300 1260 0 0 {name=l211 lab=ck}
C {lab_pin.sym} 2300 1280 0 0 {name=l212 lab=armed}
C {lab_pin.sym} 2500 1200 0 1 {name=l213 lab=armedb}
T {re-armed in the high phase after late} 2320 1310 0 0 0.15 0.15 {}
C {ret_nor2.sym} 2800 1200 0 0 {name=xarm0}
C {lab_pin.sym} 2700 1200 0 0 {name=l214 lab=VDD}
C {lab_pin.sym} 2700 1220 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 2700 1240 0 0 {name=l216 lab=armedb}
C {lab_pin.sym} 2700 1260 0 0 {name=l217 lab=start}
C {lab_pin.sym} 2900 1200 0 1 {name=l218 lab=armed}
T {disarmed by start} 2720 1290 0 0 0.15 0.15 {}
