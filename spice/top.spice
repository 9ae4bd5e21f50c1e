* ilitrace_analog: the analog top of ilitrace, every analog block on transistors (contract: doc/design.md).
*
* bias_cgm -> dco (dco_core + coil) -> VP/VN -> clkpath (cml2cmos, the Johnson divide-by-4
* tspc_div4, tspc_cnt3) -> CKV_T and the divider state g_1 g_0 into the TDC, CK4 and c into the
* retimer; FREF (the pad) -> fref_buf -> FREF_I into the TDC and the retimer.
* The logic (rtl/, ilitrace_logic) is no part of this level: it reads q sa sb cr cf PATH CKR
* CKR_CAP CK4 and drives the codes, sel_fall and force_r.
*
* Supplies: VDD feeds the bias and the oscillator (core and the coil's centre tap), VDDD the clock
* path, the TDC and the retimer: the tank's supply carries no digital switching current (supply
* pushing), and a deck can solve the oscillator's operating point with the digital blocks unpowered
* and bring them up after it (the operating point of all the latches at once does not converge).
*
* Ports: VDD VSS VDDD, EN (bias enable), FREF (the pad side of fref_buf: a deck drives it through
* the source's 50 ohm); the codes in (co_3..0, mi_5..0, fi_127..0, amp_1..0,
* sel_fall, force_r); out CKV_P CKV_N (to the serializer), CK4, CKR, CKR_CAP, q_45..0, sa_1..0,
* sb_1..0, cr_2..0, cf_2..0, PATH.
*
* Wire loads (architecture, "Blocks"), until the blocks are drawn; each counted once:
*   in spice/clkpath.spice already: 50 fF serializer input + 30 fF wire on CKV_P and CKV_N, 15 fF on
*     CKV_D, 40 fF on CKV_T, 10 fF on each divider output (g_1, g_0, CK4). Not repeated here.
*   in spice/tdc.spice and the cells: none (the cells hold their own devices only).
*   here: 20 fF on VP and VN (tank to the buffer); 30 fF on FREF_I (fref_buf to the TDC and the retimer);
*     5 fF on each logic line: the count c_2..0 (clock path to retimer), every output to the
*     logic (q, sa, sb, cr, cf, PATH, CKR, CKR_CAP) and every code line from it (co, mi, fi, amp,
*     sel_fall, force_r).
* Include after the cells' netlists and spice/coil.spice, spice/dco.spice, spice/clkpath.spice,
* spice/tdc.spice (nothing here includes another file).

.subckt ilitrace_analog VDD VSS VDDD EN FREF co_3 co_2 co_1 co_0 mi_5 mi_4 mi_3 mi_2 mi_1 mi_0
+ fi_127 fi_126 fi_125 fi_124 fi_123 fi_122 fi_121 fi_120 fi_119 fi_118 fi_117 fi_116 fi_115 fi_114
+ fi_113 fi_112 fi_111 fi_110 fi_109 fi_108 fi_107 fi_106 fi_105 fi_104 fi_103 fi_102 fi_101 fi_100
+ fi_99 fi_98 fi_97 fi_96 fi_95 fi_94 fi_93 fi_92 fi_91 fi_90 fi_89 fi_88 fi_87 fi_86 fi_85 fi_84
+ fi_83 fi_82 fi_81 fi_80 fi_79 fi_78 fi_77 fi_76 fi_75 fi_74 fi_73 fi_72 fi_71 fi_70 fi_69 fi_68
+ fi_67 fi_66 fi_65 fi_64 fi_63 fi_62 fi_61 fi_60 fi_59 fi_58 fi_57 fi_56 fi_55 fi_54 fi_53 fi_52
+ fi_51 fi_50 fi_49 fi_48 fi_47 fi_46 fi_45 fi_44 fi_43 fi_42 fi_41 fi_40 fi_39 fi_38 fi_37 fi_36
+ fi_35 fi_34 fi_33 fi_32 fi_31 fi_30 fi_29 fi_28 fi_27 fi_26 fi_25 fi_24 fi_23 fi_22 fi_21 fi_20
+ fi_19 fi_18 fi_17 fi_16 fi_15 fi_14 fi_13 fi_12 fi_11 fi_10 fi_9 fi_8 fi_7 fi_6 fi_5 fi_4 fi_3
+ fi_2 fi_1 fi_0 amp_1 amp_0 sel_fall force_r CKV_P CKV_N CK4 CKR CKR_CAP q_45 q_44 q_43 q_42 q_41
+ q_40 q_39 q_38 q_37 q_36 q_35 q_34 q_33 q_32 q_31 q_30 q_29 q_28 q_27 q_26 q_25 q_24 q_23 q_22
+ q_21 q_20 q_19 q_18 q_17 q_16 q_15 q_14 q_13 q_12 q_11 q_10 q_9 q_8 q_7 q_6 q_5 q_4 q_3 q_2 q_1
+ q_0 sa_1 sa_0 sb_1 sb_0 cr_2 cr_1 cr_0 cf_2 cf_1 cf_0 PATH
* bias: 50 uA into the DCO tail's diode (IDCO) and into the CML stage's (ICML)
xbias VDD VSS EN IDCO ICML bias_cgm
* LC DCO: core and coil, centre tap on VDD
xdco VDD VSS VP VN IDCO co_3 co_2 co_1 co_0 mi_5 mi_4 mi_3 mi_2 mi_1 mi_0 fi_127 fi_126 fi_125
+ fi_124 fi_123 fi_122 fi_121 fi_120 fi_119 fi_118 fi_117 fi_116 fi_115 fi_114 fi_113 fi_112 fi_111
+ fi_110 fi_109 fi_108 fi_107 fi_106 fi_105 fi_104 fi_103 fi_102 fi_101 fi_100 fi_99 fi_98 fi_97
+ fi_96 fi_95 fi_94 fi_93 fi_92 fi_91 fi_90 fi_89 fi_88 fi_87 fi_86 fi_85 fi_84 fi_83 fi_82 fi_81
+ fi_80 fi_79 fi_78 fi_77 fi_76 fi_75 fi_74 fi_73 fi_72 fi_71 fi_70 fi_69 fi_68 fi_67 fi_66 fi_65
+ fi_64 fi_63 fi_62 fi_61 fi_60 fi_59 fi_58 fi_57 fi_56 fi_55 fi_54 fi_53 fi_52 fi_51 fi_50 fi_49
+ fi_48 fi_47 fi_46 fi_45 fi_44 fi_43 fi_42 fi_41 fi_40 fi_39 fi_38 fi_37 fi_36 fi_35 fi_34 fi_33
+ fi_32 fi_31 fi_30 fi_29 fi_28 fi_27 fi_26 fi_25 fi_24 fi_23 fi_22 fi_21 fi_20 fi_19 fi_18 fi_17
+ fi_16 fi_15 fi_14 fi_13 fi_12 fi_11 fi_10 fi_9 fi_8 fi_7 fi_6 fi_5 fi_4 fi_3 fi_2 fi_1 fi_0 amp_1
+ amp_0 dco
* clock path: buffer, dividers, state register, counter (its own wire loads inside)
xclk VDDD VSS VP VN ICML CKV_P CKV_N CKV_D CKV_T g_1 g_0 CK4 c_2 c_1 c_0 clkpath
* FREF receiver on the digital rail
xfref VDDD VSS FREF FREF_I fref_buf
* vernier TDC, 46 stages
xtdc VDDD VSS FREF_I CKV_T g_1 g_0 q_45 q_44 q_43 q_42 q_41 q_40 q_39 q_38 q_37 q_36 q_35 q_34 q_33
+ q_32 q_31 q_30 q_29 q_28 q_27 q_26 q_25 q_24 q_23 q_22 q_21 q_20 q_19 q_18 q_17 q_16 q_15 q_14
+ q_13 q_12 q_11 q_10 q_9 q_8 q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0 sa_1 sa_0 sb_1 sb_0 tdc
* reference retimer
xret VDDD VSS FREF_I CK4 c_2 c_1 c_0 sel_fall force_r CKR CKR_CAP cr_2 cr_1 cr_0 cf_2 cf_1 cf_0 PATH
+ retimer
* wire: tank to the buffer, 20 fF a side
cw_vp VP VSS 20f
cw_vn VN VSS 20f
* wire: FREF_I, fref_buf to the TDC and the retimer
cw_fref FREF_I VSS 30f
* wire: logic lines, 5 fF each
cw_c_2 c_2 VSS 5f
cw_c_1 c_1 VSS 5f
cw_c_0 c_0 VSS 5f
cw_q_45 q_45 VSS 5f
cw_q_44 q_44 VSS 5f
cw_q_43 q_43 VSS 5f
cw_q_42 q_42 VSS 5f
cw_q_41 q_41 VSS 5f
cw_q_40 q_40 VSS 5f
cw_q_39 q_39 VSS 5f
cw_q_38 q_38 VSS 5f
cw_q_37 q_37 VSS 5f
cw_q_36 q_36 VSS 5f
cw_q_35 q_35 VSS 5f
cw_q_34 q_34 VSS 5f
cw_q_33 q_33 VSS 5f
cw_q_32 q_32 VSS 5f
cw_q_31 q_31 VSS 5f
cw_q_30 q_30 VSS 5f
cw_q_29 q_29 VSS 5f
cw_q_28 q_28 VSS 5f
cw_q_27 q_27 VSS 5f
cw_q_26 q_26 VSS 5f
cw_q_25 q_25 VSS 5f
cw_q_24 q_24 VSS 5f
cw_q_23 q_23 VSS 5f
cw_q_22 q_22 VSS 5f
cw_q_21 q_21 VSS 5f
cw_q_20 q_20 VSS 5f
cw_q_19 q_19 VSS 5f
cw_q_18 q_18 VSS 5f
cw_q_17 q_17 VSS 5f
cw_q_16 q_16 VSS 5f
cw_q_15 q_15 VSS 5f
cw_q_14 q_14 VSS 5f
cw_q_13 q_13 VSS 5f
cw_q_12 q_12 VSS 5f
cw_q_11 q_11 VSS 5f
cw_q_10 q_10 VSS 5f
cw_q_9 q_9 VSS 5f
cw_q_8 q_8 VSS 5f
cw_q_7 q_7 VSS 5f
cw_q_6 q_6 VSS 5f
cw_q_5 q_5 VSS 5f
cw_q_4 q_4 VSS 5f
cw_q_3 q_3 VSS 5f
cw_q_2 q_2 VSS 5f
cw_q_1 q_1 VSS 5f
cw_q_0 q_0 VSS 5f
cw_sa_1 sa_1 VSS 5f
cw_sa_0 sa_0 VSS 5f
cw_sb_1 sb_1 VSS 5f
cw_sb_0 sb_0 VSS 5f
cw_cr_2 cr_2 VSS 5f
cw_cr_1 cr_1 VSS 5f
cw_cr_0 cr_0 VSS 5f
cw_cf_2 cf_2 VSS 5f
cw_cf_1 cf_1 VSS 5f
cw_cf_0 cf_0 VSS 5f
cw_PATH PATH VSS 5f
cw_CKR CKR VSS 5f
cw_CKR_CAP CKR_CAP VSS 5f
cw_co_3 co_3 VSS 5f
cw_co_2 co_2 VSS 5f
cw_co_1 co_1 VSS 5f
cw_co_0 co_0 VSS 5f
cw_mi_5 mi_5 VSS 5f
cw_mi_4 mi_4 VSS 5f
cw_mi_3 mi_3 VSS 5f
cw_mi_2 mi_2 VSS 5f
cw_mi_1 mi_1 VSS 5f
cw_mi_0 mi_0 VSS 5f
cw_fi_127 fi_127 VSS 5f
cw_fi_126 fi_126 VSS 5f
cw_fi_125 fi_125 VSS 5f
cw_fi_124 fi_124 VSS 5f
cw_fi_123 fi_123 VSS 5f
cw_fi_122 fi_122 VSS 5f
cw_fi_121 fi_121 VSS 5f
cw_fi_120 fi_120 VSS 5f
cw_fi_119 fi_119 VSS 5f
cw_fi_118 fi_118 VSS 5f
cw_fi_117 fi_117 VSS 5f
cw_fi_116 fi_116 VSS 5f
cw_fi_115 fi_115 VSS 5f
cw_fi_114 fi_114 VSS 5f
cw_fi_113 fi_113 VSS 5f
cw_fi_112 fi_112 VSS 5f
cw_fi_111 fi_111 VSS 5f
cw_fi_110 fi_110 VSS 5f
cw_fi_109 fi_109 VSS 5f
cw_fi_108 fi_108 VSS 5f
cw_fi_107 fi_107 VSS 5f
cw_fi_106 fi_106 VSS 5f
cw_fi_105 fi_105 VSS 5f
cw_fi_104 fi_104 VSS 5f
cw_fi_103 fi_103 VSS 5f
cw_fi_102 fi_102 VSS 5f
cw_fi_101 fi_101 VSS 5f
cw_fi_100 fi_100 VSS 5f
cw_fi_99 fi_99 VSS 5f
cw_fi_98 fi_98 VSS 5f
cw_fi_97 fi_97 VSS 5f
cw_fi_96 fi_96 VSS 5f
cw_fi_95 fi_95 VSS 5f
cw_fi_94 fi_94 VSS 5f
cw_fi_93 fi_93 VSS 5f
cw_fi_92 fi_92 VSS 5f
cw_fi_91 fi_91 VSS 5f
cw_fi_90 fi_90 VSS 5f
cw_fi_89 fi_89 VSS 5f
cw_fi_88 fi_88 VSS 5f
cw_fi_87 fi_87 VSS 5f
cw_fi_86 fi_86 VSS 5f
cw_fi_85 fi_85 VSS 5f
cw_fi_84 fi_84 VSS 5f
cw_fi_83 fi_83 VSS 5f
cw_fi_82 fi_82 VSS 5f
cw_fi_81 fi_81 VSS 5f
cw_fi_80 fi_80 VSS 5f
cw_fi_79 fi_79 VSS 5f
cw_fi_78 fi_78 VSS 5f
cw_fi_77 fi_77 VSS 5f
cw_fi_76 fi_76 VSS 5f
cw_fi_75 fi_75 VSS 5f
cw_fi_74 fi_74 VSS 5f
cw_fi_73 fi_73 VSS 5f
cw_fi_72 fi_72 VSS 5f
cw_fi_71 fi_71 VSS 5f
cw_fi_70 fi_70 VSS 5f
cw_fi_69 fi_69 VSS 5f
cw_fi_68 fi_68 VSS 5f
cw_fi_67 fi_67 VSS 5f
cw_fi_66 fi_66 VSS 5f
cw_fi_65 fi_65 VSS 5f
cw_fi_64 fi_64 VSS 5f
cw_fi_63 fi_63 VSS 5f
cw_fi_62 fi_62 VSS 5f
cw_fi_61 fi_61 VSS 5f
cw_fi_60 fi_60 VSS 5f
cw_fi_59 fi_59 VSS 5f
cw_fi_58 fi_58 VSS 5f
cw_fi_57 fi_57 VSS 5f
cw_fi_56 fi_56 VSS 5f
cw_fi_55 fi_55 VSS 5f
cw_fi_54 fi_54 VSS 5f
cw_fi_53 fi_53 VSS 5f
cw_fi_52 fi_52 VSS 5f
cw_fi_51 fi_51 VSS 5f
cw_fi_50 fi_50 VSS 5f
cw_fi_49 fi_49 VSS 5f
cw_fi_48 fi_48 VSS 5f
cw_fi_47 fi_47 VSS 5f
cw_fi_46 fi_46 VSS 5f
cw_fi_45 fi_45 VSS 5f
cw_fi_44 fi_44 VSS 5f
cw_fi_43 fi_43 VSS 5f
cw_fi_42 fi_42 VSS 5f
cw_fi_41 fi_41 VSS 5f
cw_fi_40 fi_40 VSS 5f
cw_fi_39 fi_39 VSS 5f
cw_fi_38 fi_38 VSS 5f
cw_fi_37 fi_37 VSS 5f
cw_fi_36 fi_36 VSS 5f
cw_fi_35 fi_35 VSS 5f
cw_fi_34 fi_34 VSS 5f
cw_fi_33 fi_33 VSS 5f
cw_fi_32 fi_32 VSS 5f
cw_fi_31 fi_31 VSS 5f
cw_fi_30 fi_30 VSS 5f
cw_fi_29 fi_29 VSS 5f
cw_fi_28 fi_28 VSS 5f
cw_fi_27 fi_27 VSS 5f
cw_fi_26 fi_26 VSS 5f
cw_fi_25 fi_25 VSS 5f
cw_fi_24 fi_24 VSS 5f
cw_fi_23 fi_23 VSS 5f
cw_fi_22 fi_22 VSS 5f
cw_fi_21 fi_21 VSS 5f
cw_fi_20 fi_20 VSS 5f
cw_fi_19 fi_19 VSS 5f
cw_fi_18 fi_18 VSS 5f
cw_fi_17 fi_17 VSS 5f
cw_fi_16 fi_16 VSS 5f
cw_fi_15 fi_15 VSS 5f
cw_fi_14 fi_14 VSS 5f
cw_fi_13 fi_13 VSS 5f
cw_fi_12 fi_12 VSS 5f
cw_fi_11 fi_11 VSS 5f
cw_fi_10 fi_10 VSS 5f
cw_fi_9 fi_9 VSS 5f
cw_fi_8 fi_8 VSS 5f
cw_fi_7 fi_7 VSS 5f
cw_fi_6 fi_6 VSS 5f
cw_fi_5 fi_5 VSS 5f
cw_fi_4 fi_4 VSS 5f
cw_fi_3 fi_3 VSS 5f
cw_fi_2 fi_2 VSS 5f
cw_fi_1 fi_1 VSS 5f
cw_fi_0 fi_0 VSS 5f
cw_amp_1 amp_1 VSS 5f
cw_amp_0 amp_0 VSS 5f
cw_sel_fall sel_fall VSS 5f
cw_force_r force_r VSS 5f
.ends ilitrace_analog
