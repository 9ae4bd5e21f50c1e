* ilitrace retimer sweep, one chunk: dual-edge and fallback retimers on one divider, counter and TDC,
* clocked from the buffer on the tank and fed FREF through its receiver
*
* benches/retimer.py runs four of these side by side, each in its own folder with its own FREF phase
* (tfref0) and stop time, and judges them; it rewrites the .include lines below to signoff's header
* and netlist and the project's spice/tdc.spice, and the .param line to the chunk's values and the
* corner's tank (vtank, rtank). By hand, run it in a folder that holds header.spice (the kit's corner:
* models, .temp, .param vdd; signoff sim writes one), cells.spice (the netlisted cells: make
* netlists), tdc.spice (a copy of spice/tdc.spice) and the logic's d_cosim lines in
* retimer_logic.cir with its compiled lg.vvp (benches/retimer.py writes both in each chunk's folder).
*
* What drives each clock:
*   CKV_D, CKV_T  cml2cmos's divider and TDC branches, the buffer driven by the tank at exactly
*                 4 GHz: a sine of vtank (V peak, differential; the swing of the bench's own DCO run
*                 at the corner on the real buffer) around the tank's centre tap, behind rtank a side
*                 (R_p / 2 = Q w L / 2 at the corner's coil Q), 20 fF of wire on VP/VN; its serializer
*                 branch carries the serializer's 50 fF and 30 fF of wire a side
*   FREF          the pad: 125 MHz less 16 ps a period, 100 ps edges, through 50 ohm into fref_buf,
*                 whose Y is the FREF that the TDC and both retimers share (30 fF of wire)
*   CK4, c        the divider and the counter on CKV_D
*   CKR, CKR_CAP  each retimer's own; the logic (d_cosim) runs on them
* FREF slides 16 ps later against the 4 GHz CKV every reference cycle (8 ns + 16 ps a period).
* A chunk is 18 FREF edges from tfref0: one of warm-up, then the 17 judged ones (16 steps); the run
* stops 7.5 ns after the last, once its capture is made.
* Devices: TDC 711, two retimers 400, counter 73, buffer 56, divider 36, receiver 4: 1,280 PSP
* transistors.

.include header.spice
.include cells.spice
.include tdc.spice
.include retimer_logic.cir

.param tfref0=16n tstop=159.8n tmeas0=24.016n tmeas1=152.27n tmax=5p tref=8.016n tpad=100p vtank=0.44 rtank=138.2

* supplies, ramped from 0 in 0.5 ns (the operating point of the whole deck with every latch
* undecided does not converge at full supply); each retimer on its own source, for its power
vdd VDD 0 pwl(0 0 0.5n {vdd})
vddrd VDDRD 0 pwl(0 0 0.5n {vdd})
vddrf VDDRF 0 pwl(0 0 0.5n {vdd})

* the tank at 4.000 GHz around its centre tap, behind R_p / 2 a side (a source impedance, not an
* ideal edge), into the buffer on its own supply, both ramped with the others; ICML an ideal 50 uA
* (bias_cgm's output). The buffer's AC coupling and self-biased stages take time to bias: CK4 runs
* from 3.2 ns at typ, but CKV_D starts only at 7.7 ns at slow and CK4 runs regularly from 12.4 ns
* there, so a chunk's first FREF edge comes at 16 ns or later. (Started at full supply, the
* operating point of this deck needs source stepping at typ.)
vtk tk 0 pwl(0 0 0.5n {vdd})
vtp tkp tk sin(0 {vtank / 2} 4g 0 0 0)
vtn tkn tk sin(0 {-vtank / 2} 4g 0 0 0)
rtp tkp vp {rtank}
rtn tkn vn {rtank}
vddo VDDO 0 pwl(0 0 0.5n {vdd})
iicml VDDO icml pwl(0 0 0.5n 50u)
xbuf VDDO 0 vp vn icml ckv_p ckv_n ckv_d ckv_t cml2cmos

* FREF: the pad, 125 MHz less 16 ps a period from this chunk's phase, 100 ps edges, 50 ohm into the
* receiver
vpad pad 0 pulse(0 {vdd} {tfref0} {tpad} {tpad} {tref / 2 - tpad} {tref})
rpad pad fref_a 50
xfref VDD 0 fref_a fref fref_buf

* rst_n: up with the supply, down at 0.7 ns (the logic resets on this falling edge), up at 1.2 ns
vrst rst_n 0 pwl(0 0 0.5n {vdd} 0.7n {vdd} 0.75n 0 1.2n 0 1.25n {vdd})

* clock path on CKV_D: the Johnson divide-by-4 (state g_1 g_0, a Gray code; CK4 = not g_1) and the
* counter on CK4
xdiv VDD 0 ckv_d g_1 g_0 ck4 tspc_div4
xcnt VDD 0 ck4 c_2 c_1 c_0 tspc_cnt3

* the TDC: q from the vernier line, sa and sb the divider's state at FREF and FREF + D
xtdc VDD 0 fref ckv_t g_1 g_0 q_45 q_44 q_43 q_42 q_41 q_40 q_39 q_38 q_37 q_36 q_35 q_34 q_33 q_32
+ q_31 q_30 q_29 q_28 q_27 q_26 q_25 q_24 q_23 q_22 q_21 q_20 q_19 q_18 q_17 q_16 q_15 q_14 q_13 q_12
+ q_11 q_10 q_9 q_8 q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0 sa_1 sa_0 sb_1 sb_0 tdc

* dual-edge retimer: SEL_FALL and FORCE_R (0) from its logic
xretd VDDRD 0 fref ck4 c_2 c_1 c_0 sel_fall_d force_r_d ckr_d ckr_cap_d cr_d_2 cr_d_1 cr_d_0
+ cf_d_2 cf_d_1 cf_d_0 path_d retimer
* fallback retimer: FORCE_R tied to VDD (R only); its SEL_FALL from its logic is then not used
xretf VDDRF 0 fref ck4 c_2 c_1 c_0 sel_fall_f VDD ckr_f ckr_cap_f cr_f_2 cr_f_1 cr_f_0
+ cf_f_2 cf_f_1 cf_f_0 path_f retimer

* wire loads of the plan: 20 fF on VP/VN, the serializer's 50 fF and 30 fF of wire on CKV_P/N,
* 15 fF on CKV_D, 40 fF on CKV_T, 10 fF on the divider's outputs, 30 fF on FREF, 5 fF on each logic
* line (the two retimers share FREF, CK4 and c: each sees the other's inputs as well, about 7 fF
* more on CK4 than the part has)
cw_vp vp 0 20f
cw_vn vn 0 20f
cser_p ckv_p 0 50f
cser_n ckv_n 0 50f
cw_p ckv_p 0 30f
cw_n ckv_n 0 30f
cw_ckd ckv_d 0 15f
cw_ckt ckv_t 0 40f
cw_g1 g_1 0 10f
cw_g0 g_0 0 10f
cw_ck4 ck4 0 10f
cw_fref fref 0 30f
cw_sa1 sa_1 0 5f
cw_sa0 sa_0 0 5f
cw_sb1 sb_1 0 5f
cw_sb0 sb_0 0 5f
cw_q45 q_45 0 5f
cw_q44 q_44 0 5f
cw_q43 q_43 0 5f
cw_q42 q_42 0 5f
cw_q41 q_41 0 5f
cw_q40 q_40 0 5f
cw_q39 q_39 0 5f
cw_q38 q_38 0 5f
cw_q37 q_37 0 5f
cw_q36 q_36 0 5f
cw_q35 q_35 0 5f
cw_q34 q_34 0 5f
cw_q33 q_33 0 5f
cw_q32 q_32 0 5f
cw_q31 q_31 0 5f
cw_q30 q_30 0 5f
cw_q29 q_29 0 5f
cw_q28 q_28 0 5f
cw_q27 q_27 0 5f
cw_q26 q_26 0 5f
cw_q25 q_25 0 5f
cw_q24 q_24 0 5f
cw_q23 q_23 0 5f
cw_q22 q_22 0 5f
cw_q21 q_21 0 5f
cw_q20 q_20 0 5f
cw_q19 q_19 0 5f
cw_q18 q_18 0 5f
cw_q17 q_17 0 5f
cw_q16 q_16 0 5f
cw_q15 q_15 0 5f
cw_q14 q_14 0 5f
cw_q13 q_13 0 5f
cw_q12 q_12 0 5f
cw_q11 q_11 0 5f
cw_q10 q_10 0 5f
cw_q9 q_9 0 5f
cw_q8 q_8 0 5f
cw_q7 q_7 0 5f
cw_q6 q_6 0 5f
cw_q5 q_5 0 5f
cw_q4 q_4 0 5f
cw_q3 q_3 0 5f
cw_q2 q_2 0 5f
cw_q1 q_1 0 5f
cw_q0 q_0 0 5f
cw_ckrd ckr_d 0 5f
cw_capd ckr_cap_d 0 5f
cw_pathd path_d 0 5f
cw_crd2 cr_d_2 0 5f
cw_crd1 cr_d_1 0 5f
cw_crd0 cr_d_0 0 5f
cw_cfd2 cf_d_2 0 5f
cw_cfd1 cf_d_1 0 5f
cw_cfd0 cf_d_0 0 5f
cw_ckrf ckr_f 0 5f
cw_capf ckr_cap_f 0 5f
cw_pathf path_f 0 5f
cw_crf2 cr_f_2 0 5f
cw_crf1 cr_f_1 0 5f
cw_crf0 cr_f_0 0 5f
cw_cff2 cf_f_2 0 5f
cw_cff1 cf_f_1 0 5f
cw_cff0 cf_f_0 0 5f

* trap, steps of at most 5 ps (the adc_bridges read the logic's inputs at the analog time points;
* 7.5 and 10 ps move TDC codes on which 2.5 and 5 ps agree); KLU for the transient; only what the
* script reads is saved
.options method=trap klu
.save v(fref) v(ck4) v(ckr_d) v(ckr_cap_d) v(path_d) v(sel_fall_d) v(ckr_f) v(ckr_cap_f) i(vddrd)
.tran {tmax} {tstop} 0 {tmax}
* the dual-edge retimer's supply current over the judged edges
.meas tran iret_d avg i(vddrd) from={tmeas0} to={tmeas1}
.control
set num_threads=1
run
set wr_singlescale
wrdata waves.dat v(fref) v(ck4) v(ckr_d) v(ckr_cap_d) v(path_d) v(sel_fall_d) v(ckr_f) v(ckr_cap_f)
* in batch mode ngspice runs the .tran line again after this section unless it quits here
quit
.endc
.end
