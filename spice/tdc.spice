* tdc: the vernier tdc of ilitrace, 46 stages (the level above the cells tdc_front, tdc_stage_even,
* tdc_stage_odd).
*
* fref runs down the slow line (one inverter a stage, loaded by its sampler's clock), ckv/2 down the fast
* line (one inverter a stage, loaded by a sampler's data input). ckv/2 comes from a toggle on CKV_T in the
* front: each of its edges, rising or falling, follows one CKV_T rising edge, so its pulses are one ckv
* period wide (five stage delays at slow, where 4 GHz pulses died in the first line). stage i samples
* ckv/2 at FREF + offset + i x step in CKV_T's time, step = slow stage - fast stage.
* both lines invert at every stage: fref rises at the even stages' FI (tdc_stage_even, a rising-edge
* tspc sampler, Q = not CI) and falls at the odd ones' (tdc_stage_odd, a falling-edge tspc sampler and an
* inverter, Q = CI). ci is ckv/2 at even stages and its complement at odd ones, so q_i is one level,
* ckv/2 as the even stages' CI carry it, inverted: a thermometer with a transition at each ckv/2 edge.
* the toggle runs free from power-up with no reset; its state sets only which transitions rise, and
* nothing downstream depends on it (the logic uses the first transition of either sign).
* the lines run all the time; q_i holds from FREF's edge at stage i to the next one.
* the front samples g_1 g_0 at FREF (sa, clock cks beside stage 0's) and FREF + D (sb, clock ckb after
* an rc delay, D about T/2).
* wire: 1.5 fF on every line node. stage 45's inverters load stage 45's inputs as every stage is
* loaded; their outputs f_46, c_46 go nowhere.
* nodes for benches: f_i and c_i are the slow and fast lines at stage i's inputs; xfront.cks and
* xfront.ckb are the clocks of sa and sb.

.subckt tdc VDD VSS FREF CKV_T g_1 g_0
+ q_45 q_44 q_43 q_42 q_41 q_40 q_39 q_38 q_37 q_36 q_35 q_34
+ q_33 q_32 q_31 q_30 q_29 q_28 q_27 q_26 q_25 q_24 q_23 q_22
+ q_21 q_20 q_19 q_18 q_17 q_16 q_15 q_14 q_13 q_12 q_11 q_10
+ q_9 q_8 q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0
+ sa_1 sa_0 sb_1 sb_0
xfront VDD VSS FREF CKV_T g_1 g_0 f_0 c_0 sa_1 sa_0 sb_1 sb_0 tdc_front
x0 VDD VSS f_0 c_0 f_1 c_1 q_0 tdc_stage_even
x1 VDD VSS f_1 c_1 f_2 c_2 q_1 tdc_stage_odd
x2 VDD VSS f_2 c_2 f_3 c_3 q_2 tdc_stage_even
x3 VDD VSS f_3 c_3 f_4 c_4 q_3 tdc_stage_odd
x4 VDD VSS f_4 c_4 f_5 c_5 q_4 tdc_stage_even
x5 VDD VSS f_5 c_5 f_6 c_6 q_5 tdc_stage_odd
x6 VDD VSS f_6 c_6 f_7 c_7 q_6 tdc_stage_even
x7 VDD VSS f_7 c_7 f_8 c_8 q_7 tdc_stage_odd
x8 VDD VSS f_8 c_8 f_9 c_9 q_8 tdc_stage_even
x9 VDD VSS f_9 c_9 f_10 c_10 q_9 tdc_stage_odd
x10 VDD VSS f_10 c_10 f_11 c_11 q_10 tdc_stage_even
x11 VDD VSS f_11 c_11 f_12 c_12 q_11 tdc_stage_odd
x12 VDD VSS f_12 c_12 f_13 c_13 q_12 tdc_stage_even
x13 VDD VSS f_13 c_13 f_14 c_14 q_13 tdc_stage_odd
x14 VDD VSS f_14 c_14 f_15 c_15 q_14 tdc_stage_even
x15 VDD VSS f_15 c_15 f_16 c_16 q_15 tdc_stage_odd
x16 VDD VSS f_16 c_16 f_17 c_17 q_16 tdc_stage_even
x17 VDD VSS f_17 c_17 f_18 c_18 q_17 tdc_stage_odd
x18 VDD VSS f_18 c_18 f_19 c_19 q_18 tdc_stage_even
x19 VDD VSS f_19 c_19 f_20 c_20 q_19 tdc_stage_odd
x20 VDD VSS f_20 c_20 f_21 c_21 q_20 tdc_stage_even
x21 VDD VSS f_21 c_21 f_22 c_22 q_21 tdc_stage_odd
x22 VDD VSS f_22 c_22 f_23 c_23 q_22 tdc_stage_even
x23 VDD VSS f_23 c_23 f_24 c_24 q_23 tdc_stage_odd
x24 VDD VSS f_24 c_24 f_25 c_25 q_24 tdc_stage_even
x25 VDD VSS f_25 c_25 f_26 c_26 q_25 tdc_stage_odd
x26 VDD VSS f_26 c_26 f_27 c_27 q_26 tdc_stage_even
x27 VDD VSS f_27 c_27 f_28 c_28 q_27 tdc_stage_odd
x28 VDD VSS f_28 c_28 f_29 c_29 q_28 tdc_stage_even
x29 VDD VSS f_29 c_29 f_30 c_30 q_29 tdc_stage_odd
x30 VDD VSS f_30 c_30 f_31 c_31 q_30 tdc_stage_even
x31 VDD VSS f_31 c_31 f_32 c_32 q_31 tdc_stage_odd
x32 VDD VSS f_32 c_32 f_33 c_33 q_32 tdc_stage_even
x33 VDD VSS f_33 c_33 f_34 c_34 q_33 tdc_stage_odd
x34 VDD VSS f_34 c_34 f_35 c_35 q_34 tdc_stage_even
x35 VDD VSS f_35 c_35 f_36 c_36 q_35 tdc_stage_odd
x36 VDD VSS f_36 c_36 f_37 c_37 q_36 tdc_stage_even
x37 VDD VSS f_37 c_37 f_38 c_38 q_37 tdc_stage_odd
x38 VDD VSS f_38 c_38 f_39 c_39 q_38 tdc_stage_even
x39 VDD VSS f_39 c_39 f_40 c_40 q_39 tdc_stage_odd
x40 VDD VSS f_40 c_40 f_41 c_41 q_40 tdc_stage_even
x41 VDD VSS f_41 c_41 f_42 c_42 q_41 tdc_stage_odd
x42 VDD VSS f_42 c_42 f_43 c_43 q_42 tdc_stage_even
x43 VDD VSS f_43 c_43 f_44 c_44 q_43 tdc_stage_odd
x44 VDD VSS f_44 c_44 f_45 c_45 q_44 tdc_stage_even
x45 VDD VSS f_45 c_45 f_46 c_46 q_45 tdc_stage_odd
* wire
cwf0 f_0 VSS 1.5f
cwc0 c_0 VSS 1.5f
cwf1 f_1 VSS 1.5f
cwc1 c_1 VSS 1.5f
cwf2 f_2 VSS 1.5f
cwc2 c_2 VSS 1.5f
cwf3 f_3 VSS 1.5f
cwc3 c_3 VSS 1.5f
cwf4 f_4 VSS 1.5f
cwc4 c_4 VSS 1.5f
cwf5 f_5 VSS 1.5f
cwc5 c_5 VSS 1.5f
cwf6 f_6 VSS 1.5f
cwc6 c_6 VSS 1.5f
cwf7 f_7 VSS 1.5f
cwc7 c_7 VSS 1.5f
cwf8 f_8 VSS 1.5f
cwc8 c_8 VSS 1.5f
cwf9 f_9 VSS 1.5f
cwc9 c_9 VSS 1.5f
cwf10 f_10 VSS 1.5f
cwc10 c_10 VSS 1.5f
cwf11 f_11 VSS 1.5f
cwc11 c_11 VSS 1.5f
cwf12 f_12 VSS 1.5f
cwc12 c_12 VSS 1.5f
cwf13 f_13 VSS 1.5f
cwc13 c_13 VSS 1.5f
cwf14 f_14 VSS 1.5f
cwc14 c_14 VSS 1.5f
cwf15 f_15 VSS 1.5f
cwc15 c_15 VSS 1.5f
cwf16 f_16 VSS 1.5f
cwc16 c_16 VSS 1.5f
cwf17 f_17 VSS 1.5f
cwc17 c_17 VSS 1.5f
cwf18 f_18 VSS 1.5f
cwc18 c_18 VSS 1.5f
cwf19 f_19 VSS 1.5f
cwc19 c_19 VSS 1.5f
cwf20 f_20 VSS 1.5f
cwc20 c_20 VSS 1.5f
cwf21 f_21 VSS 1.5f
cwc21 c_21 VSS 1.5f
cwf22 f_22 VSS 1.5f
cwc22 c_22 VSS 1.5f
cwf23 f_23 VSS 1.5f
cwc23 c_23 VSS 1.5f
cwf24 f_24 VSS 1.5f
cwc24 c_24 VSS 1.5f
cwf25 f_25 VSS 1.5f
cwc25 c_25 VSS 1.5f
cwf26 f_26 VSS 1.5f
cwc26 c_26 VSS 1.5f
cwf27 f_27 VSS 1.5f
cwc27 c_27 VSS 1.5f
cwf28 f_28 VSS 1.5f
cwc28 c_28 VSS 1.5f
cwf29 f_29 VSS 1.5f
cwc29 c_29 VSS 1.5f
cwf30 f_30 VSS 1.5f
cwc30 c_30 VSS 1.5f
cwf31 f_31 VSS 1.5f
cwc31 c_31 VSS 1.5f
cwf32 f_32 VSS 1.5f
cwc32 c_32 VSS 1.5f
cwf33 f_33 VSS 1.5f
cwc33 c_33 VSS 1.5f
cwf34 f_34 VSS 1.5f
cwc34 c_34 VSS 1.5f
cwf35 f_35 VSS 1.5f
cwc35 c_35 VSS 1.5f
cwf36 f_36 VSS 1.5f
cwc36 c_36 VSS 1.5f
cwf37 f_37 VSS 1.5f
cwc37 c_37 VSS 1.5f
cwf38 f_38 VSS 1.5f
cwc38 c_38 VSS 1.5f
cwf39 f_39 VSS 1.5f
cwc39 c_39 VSS 1.5f
cwf40 f_40 VSS 1.5f
cwc40 c_40 VSS 1.5f
cwf41 f_41 VSS 1.5f
cwc41 c_41 VSS 1.5f
cwf42 f_42 VSS 1.5f
cwc42 c_42 VSS 1.5f
cwf43 f_43 VSS 1.5f
cwc43 c_43 VSS 1.5f
cwf44 f_44 VSS 1.5f
cwc44 c_44 VSS 1.5f
cwf45 f_45 VSS 1.5f
cwc45 c_45 VSS 1.5f
cwf46 f_46 VSS 1.5f
cwc46 c_46 VSS 1.5f
.ends tdc
