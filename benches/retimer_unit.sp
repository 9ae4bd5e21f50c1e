* retimer unit bench: the retimer on the real divider and counter, FREF sliding across one CK4 period
* in each of three modes: SEL_FALL 0 (R), SEL_FALL 1 (F), FORCE_R 1 (R again).
* put the models and `.param vdd=...` in front (signoff's header, or the kit's .lib lines and .temp),
* run from the repository root after `make netlists`; benches/retimer_unit.py does both and judges.
* FREF: 8 ns + 62.5 ps a period, so it moves 62.5 ps later against CK4 each cycle, 16 steps a mode.

.include build/cells/tspc_div4.spice
.include build/cells/tspc_cnt3.spice
.include build/cells/retimer.spice

.param tckv=250p tref=8.0625n tfref0=4n
.param tsel={tfref0 + 18 * tref + 2n}
.param tforce={tfref0 + 35 * tref + 2n}

* supplies up from 0 in 0.5 ns; the retimer on its own source for its power
vdd vdd 0 pwl(0 0 0.5n {vdd})
vddr vddr 0 pwl(0 0 0.5n {vdd})

* 4 GHz CKV_D into the divider: 42 ps edges (25 ps 20-80 %), as the CML-to-CMOS buffer gives
vckd ckv_d 0 pulse(0 {vdd} 0.8n 42p 42p {tckv / 2 - 42p} {tckv})
cw_ckd ckv_d 0 15f
xdiv vdd 0 ckv_d g_1 g_0 ck4 tspc_div4
xcnt vdd 0 ck4 c_2 c_1 c_0 tspc_cnt3
cw_g1 g_1 0 10f
cw_g0 g_0 0 10f
cw_ck4 ck4 0 10f
cw_c2 c_2 0 5f
cw_c1 c_1 0 5f
cw_c0 c_0 0 5f

* FREF from 50 ohm with 100 ps edges, 30 fF of line
vfsrc fsrc 0 pulse(0 {vdd} {tfref0} 100p 100p {tref / 2 - 100p} {tref})
rfsrc fsrc fref 50
cw_fref fref 0 30f

* the logic's select lines: SEL_FALL up 2 ns after FREF edge 18, FORCE_R up 2 ns after edge 35
vsel sel_fall 0 pwl(0 0 {tsel} 0 {tsel + 50p} {vdd})
vforce force_r 0 pwl(0 0 {tforce} 0 {tforce + 50p} {vdd})

xret vddr 0 fref ck4 c_2 c_1 c_0 sel_fall force_r ckr ckr_cap cr_2 cr_1 cr_0 cf_2 cf_1 cf_0 path retimer

* the logic's load: 20 fF on each clock, a line and a flop input (7 fF) on the others
cl_ckr ckr 0 20f
cl_cap ckr_cap 0 20f
cl_path path 0 7f
cl_cr2 cr_2 0 7f
cl_cr1 cr_1 0 7f
cl_cr0 cr_0 0 7f
cl_cf2 cf_2 0 7f
cl_cf1 cf_1 0 7f
cl_cf0 cf_0 0 7f

.options method=trap klu
.save v(fref) v(ck4) v(c_2) v(c_1) v(c_0) v(ckr) v(ckr_cap) v(path) v(cr_2) v(cr_1) v(cr_0)
+ v(cf_2) v(cf_1) v(cf_0) i(vddr)
.control
set num_threads=1
tran 5p 429n 0 5p
set wr_singlescale
set wr_vecnames
wrdata retimer_unit.dat v(fref) v(ck4) v(c_2) v(c_1) v(c_0) v(ckr) v(ckr_cap) v(path) v(cr_2) v(cr_1) v(cr_0) v(cf_2) v(cf_1) v(cf_0) i(vddr)
.endc
.end
