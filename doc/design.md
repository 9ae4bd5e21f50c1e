# ilitrace — design contract

How the blocks meet: names, ports, polarities and the conventions that every file keeps. The plan is
the architecture document ("ilitrace — architecture and budgets"); its design review findings R1–R24
are tracked in `doc/design_review.rst`. This page is what the files agree on.

## Files

| where | what |
|---|---|
| `cells/NAME.sch`, `cells/NAME.sym` | xschem leaf cells, hand-written; netlisted by `make netlists` to `build/cells/NAME.spice` (generated, not committed) |
| `spice/*.spice` | hand-written levels above the cells: `coil.spice`, `dco.spice`, `clkpath.spice`, `tdc.spice`, `top.spice` |
| `rtl/*.sv` | the synthesisable logic; top module `ilitrace_logic` in `rtl/ilitrace_logic.sv` |
| `behav/` | behavioural blocks for the settle bench: `dco.va` (OpenVAF), behavioural digital blocks in Verilog |
| `benches/` | ngspice decks and the bench scripts; `benches/common.py` runs ngspice for every script |
| `model/` | the Python model of the loop (later work) |
| `signoff/` | `ilitrace.toml` (the project's configuration), `ilitrace.limits.toml` (locked copy), `pending` |

## Electrical conventions

- Supplies: every cell has ports `VDD VSS` first; the decks feed VDD from `{vdd}` (the corner's).
  Logic levels are full-swing CMOS at `vdd`.
- Devices: `sg13_lv_nmos`, `sg13_lv_pmos` (1.2 V core), `cap_cmim`, `rppd`. No thick-oxide devices.
- Bus bits: inside xschem cells a bus pin is `NAME[msb:0]`, netlisted as `NAME[msb] … NAME[0]`
  (msb first). At the SPICE levels above and in benches, nets are named `name_i` (for example
  `fi_127`, `q_0`), because XSPICE's `[ ]` vector syntax cannot take bracketed node names.
- Bank codes: a bank bit at 1 switches its capacitor **in**: every bank (coarse, mid, fine) lowers
  the frequency as its code rises. The fine bank is a thermometer: FI count k means fi_0 … fi_(k−1)
  are 1. Reset codes: CO 8, MI 32, FI 64 (mid-range).
- The coil (`spice/coil.spice`, subckt `coil LP LN CT`, parameter `coil_q`) stays outside
  `dco_core`; its centre tap goes to VDD.

## Blocks and ports (subcircuit port order)

| subckt | where | ports, in order |
|---|---|---|
| `bias_cgm` | cells | `VDD VSS EN IDCO ICML` — IDCO and ICML are PMOS current outputs that flow into the diode-connected NMOS of the DCO tail and of the CML stage |
| `dco_core` | cells | `VDD VSS VP VN IDCO CO[3:0] MI[5:0] FI[127:0] AMP[1:0]` |
| `coil` | spice/coil.spice | `LP LN CT` |
| `dco` | spice/dco.spice | `VDD VSS VP VN IDCO co_3..co_0 mi_5..mi_0 fi_127..fi_0 amp_1 amp_0` (core + coil) |
| `cml2cmos` | cells | `VDD VSS VP VN ICML CKV_P CKV_N CKV_D CKV_T` |
| `tspc_div4` | cells | `VDD VSS CK G1 G0 CK4` — synchronous Johnson ÷4 of two TSPC flip-flops (replaces the ripple ÷2÷2 and `state_reg`; see below) |
| `tspc_cnt3` | cells | `VDD VSS CK4 c[2:0]` |
| `retimer` | cells | `VDD VSS FREF CK4 c[2:0] SEL_FALL FORCE_R CKR CKR_CAP cr[2:0] cf[2:0] PATH` |
| `tdc_stage_even`, `tdc_stage_odd` | cells | one vernier stage (FREF rising and falling at its FI): `VDD VSS FI CI FO CO Q` (FREF line in, CKV/2 line in, their outputs, sampled bit) |
| `tdc_front` | cells | `VDD VSS FREF CKV_T g_1 g_0 FO CO sa_1 sa_0 sb_1 sb_0`: the ÷2 of CKV_T, both lines' starts, the divider state sampled at FREF (sa) and FREF + D (sb) |
| `tdc` | spice/tdc.spice | `VDD VSS FREF CKV_T g_1 g_0 q_45..q_0 sa_1 sa_0 sb_1 sb_0` |
| `clkpath` | spice/clkpath.spice | `VDD VSS VP VN ICML CKV_P CKV_N CKV_D CKV_T g_1 g_0 CK4 c_2 c_1 c_0` |
| `fref_buf` | cells | `VDD VSS A Y`: the FREF receiver, Y = A (two inverters); A from the pad through 50 Ω, Y is the FREF of the TDC and the retimer (`FREF_I` in spice/top.spice) |

## FREF receiver (fref_buf)

Two inverters, 4/2 µm then 12/6 µm (P/N, minimum length), on VDDD. The pad drives A through 50 Ω
with 100 ps edges; Y carries FREF's 30 fF of wire, the TDC front's two FREF inverters and the
retimer's two samplers (about 45 fF). The input stage's 6 µm of gate is 0.4 ps of RC on the pad's
50 Ω; the output stage, three times the input, gives Y 37–39 ps edges (20–80 %) at slow. The first
cut (1.8 then 7.2 µm) gave 76 ps edges and 0.28 ps of noise at slow. By hand (transient decks at each
corner into that load, on the netlist of c4746f5), pad to Y at vdd/2: 107–111 / 84–87 / 69 ps at
slow / typ / fast, edges 37–39 / 27–28 / 20–21 ps. The tdc bench prints both on its own line run
(`tdc.fref_delay_ps` from A, `tdc.fref_edge_ps` the slower direction): 85.4 / 108.8 / 68.5 ps and
27.6 / 38.8 / 20.9 ps at typ / slow / fast (signoff sim on 4ecc35a at typ, 95d3eba at slow and fast,
a comment apart). `tdc.devices` counts the `tdc` subcircuit alone, 711: fref_buf is a block of its
own outside it (4 devices, its own row on the plan), shared with the retimer.

Its own noise, estimated by hand with `.noise` stage by stage: the input held at the dc level where
that stage's output sits at vdd/2, the output noise integrated from 10 kHz (the jitter band's lower
end) to 100 GHz, divided by that node's slew at vdd/2 in the transient from the pad's edges into the
same load; the output stage alone (its devices copied, driven from a noiseless source) for its own
part, the pad's 50 Ω noiseless (it is the source's). The stages add in power, since a stage's
crossing-time error passes to the next stage's crossing one for one. At slow: input stage 1.61 mV
(1.38 of it below 100 MHz: flicker) over 17.9 mV/ps, 0.090 ps; output stage 1.37 mV over 18.8 mV/ps,
0.073 ps; 0.116 ps rms in all (typ 0.074, fast 0.057), against 0.3 ps; the pad's 50 Ω would add
0.010 ps. The whole buffer linearised at its threshold (the noise at Y over Y's slew) reads 1.21 /
0.79 / 0.52 ps: at that operating point the output stage multiplies the input stage's noise by its
full dc gain, which an edge passing through in a few picoseconds never sees, so that figure is an
upper bound and not the estimate.

## The phase detector's contract (from the architecture, restated as the files use it)

- Divider (revised; doc/failures.md, "Clock path: the ripple ÷2÷2 and its re-registered copies"):
  `tspc_div4` is a synchronous Johnson counter of two TSPC flip-flops, both clocked by CKV_D:
  g0 ← ¬g1, g1 ← g0. The state (g1 g0) steps 00 → 01 → 11 → 10 → 00, one bit at a time (a Gray
  code), so a sample taken during a transition is the old or the new state, never a third.
  n mod 4 = gray2bin(g1 g0) (00→0, 01→1, 11→2, 10→3). CK4 = ¬g1 (the g1 flip-flop's QB) rises at
  10 → 00, the wrap to 0, where `tspc_cnt3` steps c (R1). n = 4c + (n mod 4).
- State samples (revised; they replace `state_reg`): the TDC's front samples (g1 g0) twice:
  sa at FREF (the line's start, the instant at which stage 0 samples CKV), and sb at FREF + D,
  D ≈ T/2 at typ from a delay in the TDC's front (D must stay within [w, T − w] at every corner,
  w the width of the state's transition window). The logic: τ = (1 − ε)·T is the time from the
  last CKV rising edge to FREF; the state switches d after a CKV edge (d: a boundary constant, the
  clock-to-Q referred to the TDC's CKV, from the typical bench). If |τ − d| ≥ w/2, copy A is safe:
  n mod 4 = gray2bin(sa) + (1 if τ < d else 0); otherwise copy B is safe and already holds the
  state after the last edge: n mod 4 = gray2bin(sb). (n counts the CKV rising edges up to FREF.)
- TDC (revised: 46 stages, CKV/2 in the fast line, R17, R23): a free-running ÷2 of CKV_T feeds the
  fast line, so each CKV/2 edge, rising or falling, marks one CKV rising edge. q_i is the level of
  CKV/2 at FREF + offset + i·Δ in CKV_T's time (Δ the vernier step; offset the rising transitions'
  and offset_fall the falling ones', both measured by the tdc bench; they are negative: the line's
  instants come before FREF; FREF is fref_buf's output, the TDC's and the retimer's FREF_I). The first transition of q, of either polarity, at index k gives
  ε·T = (k − ½)·Δ, plus offset_fall − offset for a falling one (ε ∈ [0,1): the time from
  FREF + offset to the next CKV_T rising edge, in CKV periods). The code is valid by FREF + 3.8 ns at
  slow and holds to the next FREF (no reset). The lines run all the time; CKR_CAP is not a TDC
  port. A stage's sampler reads data that comes after its clock (rising at the even stages,
  falling at the odd ones) by how far its x node has moved when the data cuts it off, and its
  output stage settles that over the next nanoseconds; the odd stage's pull-up (M13 0.8 against
  M11's 0.6) makes both kinds settle alike, so the falling transitions, like the rising ones, take
  every stage. The tdc bench's slide scan at fast (FREF 4 ps a conversion) holds the longest slide
  that leaves the code unmoved to 2 LSB (row tdc_code_hold).
- Retimer: FREF sampled on CK4 rise (R) and fall (F), two stages each. cr = c captured at the first
  CK4 rising edge that sees FREF high (so cr = c during the CK4 period in which FREF rose); cf = c
  captured at the first CK4 falling edge that sees FREF high. CKR = the selected path's second stage,
  switched only while both candidates are low; PATH = 1 when CKR came from F. CKR_CAP rises at the
  CK4 edge of CKR's polarity 4 CK4 periods after CKR's and is one CK4 period wide (the logic uses its
  rising edge only); it is timed by one pulse shared by both paths, which also re-arms the captures
  and the select, so the FREF period must be at least about 6.5 CK4 periods. FORCE_R = 1 forces R
  (the fallback).
- Logic: R_V = n + 1 − ε, φ_E = wrap32(R_R − R_V) in [−16, 16), R_R += 32 each CKR.

## Loop constants (first cut)

- FREF 125 MHz, FCW 32.
- Latency: the fine code answers FREF edge k at CKR edge k+5, **5.2 reference cycles** (the
  architecture planned 2.2). Decode and filter in one CKR cycle missed the 6.5 ns CKR budget by
  4–15 ns in synthesis on the slow library (doc/failures.md), so they are pipelined over four CKR
  stages after the two capture registers, and the gains are set for 5.2 cycles (z-domain check of
  the logic's design notes; the model bench of later work signs it off):
  tracking α = 147/2^12 = 0.0359, ρ = 1.50e-4 (1.02 MHz; 0.85–1.22 MHz over ±15 % loop gain;
  ≤ 0.86 dB peaking); wide α = 0.080, ρ = 6.98e-4 (3.5 MHz, ≤ 0.96 dB). The plan's values
  (α 0.040 / ρ 1.8e-4, wide α 0.16 / ρ 2.9e-3) reach 1.42 MHz at +15 % gain and 7 dB of peaking
  at this latency.
- Offset and dither (rtl/il_dither.sv, in TRACK only): the filter takes `phd_q10` = `phl_q10` +
  d, d = ((4·256 + (r − 128)·4)·`g_q16`) >> 17 in 2^−10 UI, r the low byte of a 31-bit LFSR
  (x^31 + x^28 + 1, eight shifts a CKR cycle, fixed seed): half a TDC step of offset, which puts the
  lock point on a bin's edge in place of its centre (ALIGN loads R_R from a bin's centre, and a
  phase standing in a bin's dead zone made a limit cycle: doc/failures.md, "Loop: limit cycle
  inside one TDC step"), and a white part half a step wide. WIDE is left without it. The lock
  detector and the glitch filter see φ_E without it. model/ilitrace_model.py holds the same
  equation (`dither_ui`); the amounts (4/8 and 4/8 of a step) are constants of the logic (no
  register yet).
- The filter's output is in fine-bank LSB: FI = clamp(64 − round(G_P·φ_E + I), 0, 128), with
  G_P = α·f_ref/K_fine (minus: the fine bank lowers f).
- The TDC gain, the falling transitions' offset, K_DCO, the mid step, the state decode's d and w
  and θ_ck4 are learned by the logic at every start ("Logic: calibration and sequencer"). The
  parameters of `ilitrace_logic` with the typical benches' values (TDC gain 47/1024, offset
  398/1024, K_fine 87.5 kHz, d −105, w 457, θ_ck4 534) are only their reset values.

## Model: what it takes from the logic and the runs (R35, R39)

- Gains: model/ilitrace_model.py reads the PI gears (α, ρ = m·2^−s) from the reset values of
  `gain_m`/`gain_s` in rtl/il_spi.sv, which the filter takes whenever no SPI frame is in progress;
  rtl/ilitrace_logic.sv holds a second reset copy (`gain_m_k`/`gain_s_k`, for the first CKR edges)
  and the reader fails where the two differ. il_dither's offset and width, the reset TDC gain and
  K_fine, FCW and FI_CENTRE are read alike (`read_rtl`). Nothing of them is typed in the model.
- Loop gain and latency: the model bench runs the logic's own learning in Icarus
  (benches/logic/tb_learn.sv through `benches/logic.py learn`) on the behavioural loop built from its
  own runs at the corner (the tank from the coarse, mid and fine runs on the real buffer, the TDC
  step from its line run, the samplers' instant and window from their runs; the clock path's
  delays and the TDC front's offsets are benches/logic/model.toml's, which the logic learns itself
  and which move neither its TDC period nor K_DCO). The loop gain is (transistor K_fine / learned
  K_DCO, as f_ref / scale_q12) × (learned g / transistor step / T_CKV); the latency is the fine
  code's answer to a quarter-UI FREF step in that run (CKR edges and time from the FREF edge).
- The quantiser takes the line's own sample instants (stage by stage, from the bench's line run);
  the retimer's samplers are measured on the divider's CK4 (tspc_div4 and tspc_cnt3 on an ideal
  CKV_D with the buffer's measured edges); FREF reaches the TDC and the samplers through fref_buf,
  whose own jitter (estimated stage by stage from `.noise`) adds to the reference's.

signoff sim model on 24c0911, each corner alone (the machine shared by other runs):

| | typ | slow | fast |
|---|---|---|---|
| loop gain (K part × TDC part) | 1.0049 (1.0011 × 1.0038) | 1.0114 (1.0115 × 0.9999) | 0.9971 (0.9967 × 1.0004) |
| bandwidth, peaking | 1.033 MHz, 0.75 dB | 1.042 MHz, 0.75 dB | 1.024 MHz, 0.76 dB |
| the same with the logic's reset K_fine and TDC gain | 1.006 MHz, 0.77 dB | 0.684 MHz, 0.99 dB | 1.531 MHz, 0.60 dB |
| latency (CKR edges) | 5.200 (5) | 5.220 (5) | 5.216 (5) |
| TDC INL over a period, largest DNL | 1.34, 0.29 LSB | 0.83, 0.25 LSB | 1.59, 0.32 LSB |
| jitter, spur (the line's instants) | 2.83 ps, −32.7 dBc | 1.137 ps, −51.7 dBc | 0.547 ps, −58.6 dBc |
| jitter, spur (a uniform line) | 0.717 ps, −53.8 dBc | 1.023 ps, −49.7 dBc | 0.539 ps, −59.1 dBc |
| samplers' apertures R, F (the divider's CK4) | 35.9, −15.8 ps | 46.8, −25.6 ps | 26.9, −9.0 ps |
| fref_buf's own jitter | 0.055 ps | 0.094 ps | 0.037 ps |
| CPU minutes | 4.34 | 4.17 | 4.38 |

At typ the jitter and spur rows fail on the line's own instants: doc/failures.md, "Model: the bin
that straddles one CKV period".

## Simulation conventions

- ngspice, one thread (`set num_threads=1`), trap integration, fixed seeds.
- Bench scripts run under `signoff` (which sets `$SIGNOFF_DIR`, `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`,
  `$SIGNOFF_CORNER` …) and print `name = number`. They write only in `$SIGNOFF_DIR`, share no results
  and keep no cache: each simulates what it needs at its corner.
- While designing: `signoff sim signoff/ilitrace.toml BENCH --corner typ --out build/sim-BENCH`
  (each worker its own `--out`).

## Retimer sweep: its neighbours and the code its rows hold

- Drives (design review R16, R30): CKV_D and CKV_T are cml2cmos's divider and TDC branches, the
  buffer driven by the tank at exactly 4 GHz: a sine of the tank's differential swing at the
  corner, from the bench's own DCO run on the real buffer at the reset codes (0.351 V peak at typ,
  3.957 GHz), behind R_p / 2 = Q w L / 2 a side (138 ohm at Q 11), 20 fF of wire on VP/VN, the
  serializer's 50 fF and 30 fF of wire on CKV_P/N. FREF comes from the pad (100 ps edges) through
  50 ohm into fref_buf (122 ps from the pad's mid-ramp to FREF's crossing at typ), whose Y feeds the
  TDC and both retimers. The clock-path fit (benches/clk_lib.py) takes the same swing and source.
- Rows (R33, R50): the code that the loop filter sees. The chunks' captures go through
  ilitrace_logic in Icarus, which learns its TDC period and rise/fall offset from them and then
  decodes each judged capture; its phi_E, in its own LSB, is judged. The bench's own fit of the
  codes is printed beside it (fit_*).

## Simulation budget

A deck costs its transistors times its simulated nanoseconds: 7.4 ms of one core a transistor-ns
in the retimer chunks of the CI run of cd5a2dd, 6.8 ms on an idle core, up to 11.3 ms when every
job runs at one priority. signoff starts the jobs in the order of the locked rows, eight at once;
the retimer bench runs its four chunks at nice 10, so that they fill the cores the other jobs leave.
The CI run of cd5a2dd (clean clone, empty HOME, 8 cores):

| bench | transistor-ns a corner (about) | core-minutes typ / slow / fast | wall, a corner |
|---|---|---|---|
| dco | 72 k | 4.4 / 4.3 / 4.3 | 4.4 min |
| tdc, and six mismatch seeds | 46 k a run | 4.8 / 4.3 / 4.6, seeds 4.2–4.7 each | 4.3–5.7 min |
| retimer | 745 k | 92.2 / 85.1 / 95.0 | 51–54 min |
| model | 45 k | 4.6 / 5.0 / 5.4 | 5.4–6.8 min |
| settle | 40 k and 23 µs behavioural | 6.6 / 6.3 / 6.7 | 4 min |
| loop | 280 k | 31.3 / 27.4 / 37.4 | 24–34 min |
| logic, and its fault | – | 3.6 and 4.7, once | 4 min each |
| all | | 464 | 64.0 min (spec check 58.5) |

The plan allows 85 minutes, and 90 with the drawn core, the flow and four faults: 21–26 minutes,
about 150–190 core-minutes at the run's 7.25 cores, are left for them and the supply rails. A fault
reruns its row at every corner after the spec check, one after another, so each is aimed at a bench
of at most 5 minutes alone (logic 3.9, model 5.0, tdc 4.7).

## Logic: signals the benches observe

`rtl/ilitrace_logic.sv`, module `ilitrace_logic` (one module a file in `rtl/`; compile `rtl/*.sv`
with `iverilog -g2012`, every file has `timescale 1ns/1ps`; Yosys reads them with `read_slang`).
Ports, in order: inputs `ckr ckr_cap ck4 rst_n q[45:0] sa[1:0] sb[1:0] cr[2:0] cf[2:0] path`;
outputs `co[3:0] mi[5:0] fi[127:0] amp[1:0] sel_fall force_r lock`; then the register port, inputs
`spi_csn spi_sck spi_mosi`, outputs `spi_miso cal_fail` ("Logic: register file"). A bench that does
not use the register port ties `spi_csn` high and `spi_sck`, `spi_mosi` low (`benches/pll.py`
`extra_ports` does it by name). `rst_n` is an asynchronous reset that acts on its falling edge: in
Icarus, drive it from x or 1 to 0 in an `initial` block (a declaration `logic rst_n = 0` makes no
edge, and the registers then stay x); a bench that drives the register port takes `spi_csn` high
after time 0 as well, so that the frame logic sees its reset. Reset values start the DCO with no
register write (R4): co 8, mi 32, fi count 64 (`fi[63:0]` = 1), amp 2 for every coarse code,
sel_fall 0 (R), force_r 0 (dual-edge).

Pipeline, for the FREF edge k (all on CKR except the first stage):

| edge | stage | holds |
|---|---|---|
| CKR_CAP k | S1 | `q sa sb cr cf path` registered, no logic before |
| CKR k+1 | S2 | S1 registered on CKR, no logic before |
| CKR k+2 | D1 | `n_fref` (with `sa` or `sb` chosen by ε, below), `eps_q10`, `pd_path`, `tdc_hit`, the learning samples `obs_d`, `obs_t`, `per_ok`, `per_fall`, `per_dk` |
| CKR k+3 | D2 | `rv_q10`, `phr_q10`, `phe_q10`, `dv_q10`, `theta_q12` |
| CKR k+4 | F1 | `p_q22`, `inc_q22` (filter products; 0 with the loop open, so that in ALIGN the fine code follows the integrator alone) |
| CKR k+5 | F2 | `fi_q` (the `fi` port outside MANUAL), `fi_cnt`, `integ` |

Loop latency: the fine code reacts to FREF edge k at CKR edge k+5, 5 reference cycles plus CKR's
delay behind FREF (1 to 2 CK4 periods): **5.2 reference cycles**. `sel_fall` is set at CKR edge k+4
from the theta of FREF edge k, carried forward by 5 cycles of measured frequency error; the retimer
uses it from FREF edge k+5. D1 now holds a 7 × 14-bit multiply (ε from the learned gain) and the
state decode's comparisons with the learned registers; its depth is for the flow to check.

Observed signals (hierarchical names in the top module; read them just after a CKR rising edge):

| name | width | meaning |
|---|---|---|
| `n_fref` | 5 | CKV rising edges mod 32 at FREF, n = 4c + (n mod 4), n mod 4 from `sa` or `sb` (D1) |
| `eps_q10` | 10 | ε, 10 fraction bits: ((2k − 1)·`g_q16`/2 + 2^5)/2^6 for the first transition at q index k, plus `rf_q10` for a falling one; for the top bin (its lower edge (k − 1)·g + rf·[falling] below one period, its upper edge past it) the smaller of that and the middle of its lower edge and one period; taken mod 1024 (D1); 0 for a code with no transition |
| `rv_q10` | 15 | R_V = n + 1 − ε mod 32, unsigned 5.10, raw (D2) |
| `phr_q10` | 15 | raw φ_E = wrap32(R_R − R_V), signed 5.10 (D2) |
| `phe_q10` | 16 | φ_E the filter uses this cycle, signed 5.10: the glitch filter's output (held one cycle on a jump > ½ UI, loop closed only; held too for a sample whose TDC code has no transition); else equal to `phr_q10` (D2). The filter sees it limited to ±2 UI (`phl_q10`), plus the offset and dither in TRACK (`phd_q10`) |
| `dv_q10` | 15 | wrap32(R_V[k] − R_V[k−1] − 32), signed 5.10: the frequency error in UI per reference cycle, what the band search and the measurements sum (D2) |
| `theta_q12` | 12 | θ = (n mod 4 + 1 − ε)/4 − θ_ck4, signed, 2^−12 CK4 periods, wrapped to [−½, ½) (D2) |
| `pd_path` | 1 | the retimer path of this sample (1: F) (D1) |
| `glitch_cnt` | 8 | glitches held since `rst_n`, saturating |
| `loss_cnt` | 8 | losses of lock since `rst_n`, saturating |
| `seq_state` | 3 | 0 ALIVE, 1 COARSE, 2 MID, 3 ALIGN (R_R ← R_V), 4 WIDE (loop closed, wide gear, until lock), 5 TRACK, 6 CAL, 7 FAIL |
| `cstep` | 4 | the calibration's step within CAL (below); 12 when calibration is complete |
| `cal_fail` | 1 | the port: `seq_state` is FAIL |
| `gear` | 1 | 1 wide, 0 tracking |
| `integ` | 32 | integrator ρ·Σφ_E scaled by f_ref/K̂_DCO: fine-bank LSB, signed, 22 fraction bits, clamped to ±64 LSB |
| `fi_cnt` | 8 | the fine code (count of `fi` bits at 1), 0 … 128 |
| `rr_q10` | 15 | R_R mod 32, unsigned 5.10 |
| `co_q`, `mi_q` | 4, 6 | the coarse and mid codes (drive `co`, `mi` outside MANUAL) |
| `g_q16`, `rf_q10`, `p_q8` | 14, 10, 16 | TDC step / T_CKV in 2^−16; the falling transitions' offset in 2^−10 CKV periods; the CKV period in steps, 8.8 |
| `d_r_pos`, `d_f_pos` | 13, 13 | sa's switch d_r after a rising-bit edge (edges 1 and 2: g0, g1 rise) and d_f after a falling-bit one (3 and 0), after the TDC's CKV edge, signed, 2^−10 CKV periods (`u_trk_d.acc`, `u_trk_df.acc` hold them with 4 more fraction bits); the decode takes d_f within ±512 of d_r (`d_fn`) |
| `e2_r_pos`, `e2_f_pos` | 13, 13 | sb's switch d − D of each kind (`u_trk_e2.acc`, `u_trk_e2f.acc`) |
| `d_pos`, `e2_pos` | 13, 13 | (d_r + d_f)/2 and (e2_r + e2_f)/2 (what the settle bench records as d and e2) |
| `skew_q10` | 13 | d_f − d_r: how much later the samplers see a falling g bit than a rising one |
| `w_q10` | 11 | min(D, 1024 − D), D = `d_pos` − `e2_pos` (reported; the decode needs no window width) |
| `thr_pos`, `thf_pos` | 12, 12 | the R and F samplers' instants after the edge of state 0, signed mod 1, 2^−12 CK4 periods (`u_trk_r.acc`, `u_trk_f.acc`); θ_ck4 = `thr_pos`, the F boundary `thf_rel` = `thf_pos` − `thr_pos` mod 4096 |
| `khat`, `scale_q12`, `mstep_q8` | 16, 24, 16 | K̂_DCO in f_ref·2^−24; f_ref/K̂_DCO with 12 fraction bits (the gains' scale); the mid step in fine LSB, 8.8 |
| `lock` | 1 | \|φ_E\| < 1/8 for 64 cycles sets it; > ½ for 16 cycles, or the fine code railed (0 or 128) with the mid code at the end that a re-centring would need past (0 or 63), clears it: in band it re-locks from ALIGN, else the search restarts ("Loss and restart"); held while HOLD is set |
| `loss_tries` | 2 | losses of lock since lock last held 4,096 cycles; the fourth ends in FAIL |
| `hold_f` | 1 | HOLD, or one of the 4 cycles after it (the filter and the lock detector stay frozen) |

Fine code: FI = clamp(64 − round(G_P·φ + I), 0, 128), with G_P = α·f_ref/K̂_DCO and I the
integrator (`integ`).

State decode (`rtl/il_pd_decode.sv`, stage D1; the contract's "State samples"). gray2bin maps
(g1 g0) 00, 01, 11, 10 to 0, 1, 2, 3. Edges 1 and 2 raise a bit, 3 and 0 lower one, and the state
samplers see the two kinds of switch apart (doc/failures.md, "Logic: the learned state window
against the samplers' skew"): sa at d_r or d_f after the CKV edge, sb at e2_r = d_r − D or
e2_f = d_f − D. A reading s names its two switches: the sampler has seen the switch of edge s
(rising-bit for s = 1, 2, i.e. g0 = 1) and not that of edge s + 1 (rising-bit for s = 0, 1, i.e.
g1 = 0). With τ = (1 − ε)·T, in 2^−10 CKV periods:

- from sa: n mod 4 = gray2bin(`sa`) + [x > 0] + [x > 1024] − [x < −1024], x = d_K(sa+1) − τ;
- from sb: the same with `sb` and x = e2_K(sb+1) − τ;
- each sampler's margin is the circular distance (mod 1024) from τ to the nearer of its reading's
  two switches, and 0 when τ lies between d_K(s) and a later d_K(s+1) (both edge counts fit); the
  decode takes the sampler with the larger margin (sa on a tie).

With d_r = d_f this is the contract's decode with the window reaching half way from sa's switch to
sb's. It decodes right wherever one sampler reads away from both of its switches; with the bench's
samplers (reading either state over the clock path's whole window, and the skew) no decode can at
every phase ("Logic: the learned state window against the samplers' skew").
- c from the capture of this CKR's path, with θ = u − θ_ck4 (u = n mod 4 + 1 − ε in 2^−10 CKV
  periods, θ here unwrapped): R path `cr` + [θ < 0] − [θ ≥ 4096]; F path `cf` − [θ ≥ θ_F] +
  [θ < θ_F − 4096], θ_F the F sampler's instant after the R sampler's (2048 at reset). The second
  term of each only arises in the fallback (R alone) or with θ_ck4 < 0.

Starting "in lock" (loop bench), two ways, both tried on an ideal DCO:
- TRACK: after the reset pulse and before the first CKR edge, assign by hierarchical name `co_q`,
  `mi_q`, `integ` (the loop bench's start codes), the learned registers (below), `rr_q10` = R_V at
  the deck's first FREF edge, i.e. round((n + 1 − ε)·1024) mod 2^15 for the deck's initial state,
  `gear`, `lock = 1` and `seq_state = 5`. The pipeline fills in 5 CKR cycles (samples before the
  first valid TDC code are held at φ_E = 0), then `fi` follows from `integ` and φ_E.
- ALIGN (what `benches/cosim/loop_top.v` does): assign `co_q`, `mi_q`, `integ`, `fi_cnt`, `fi_q`,
  `seq_state = 3` and `cnt = 4`: R_R is loaded from the first valid R_V at the 4th CKR edge and the
  loop closes in the wide gear at the 6th; `lock` follows 64 cycles later, and with it the switch to
  the tracking gear.
- In both, the learned registers are preloaded from values that the loop bench computes from its
  own short runs at the corner, as the logic would learn them (`benches/pll.py`, the `# start
  state` block of `loop/start_state.txt`, written to `learned.vh`): `g_q16`, `rf_q10`, `p_q8`
  (the TDC fit), the trackers' `acc` of each kind of state edge (`u_trk_d`, `u_trk_df`, `u_trk_e2`,
  `u_trk_e2f`: the clock path's switch of each direction against the TDC fit's sampler instants),
  `th_r_q12`, `thf_abs_q12` (the retimer's R and F samplers on the top's own CK4), `khat`,
  `scale_q12`, `mstep_q8` (the DCO fit at the deck's own time step), `cstep = 12`. No result of
  another bench is read. Left at their reset values they are the typical constants, which miscount
  at slow and fast.

## Logic: calibration and sequencer

After `rst_n` (or RESTART, or the CK4 watchdog) the sequencer runs on the reset codes, with no
register write:

| seq_state / cstep | what | ends |
|---|---|---|
| ALIVE | counts 16 CKR edges | CKR is alive |
| CAL / 0 (C_P) | TDC period samples; sweep check | 16 period samples of each polarity and the sweep check full |
| CAL / 1 | g = 2^24/P_q8 (serial divider, 25 cycles), rf = RF·g | |
| CAL / 2, 3 | state window histogram (sa ≠ sb against ε) on the samples with sb = 01; scan and D; again on the samples with sb = 10 | sweep check full; 65-cycle scan, each kind |
| CAL / 4, 5 | sampler histogram (cr ≠ cf against u = n mod 4 + 1 − ε); scan | as above |
| COARSE | 4-bit binary search, 32-cycle windows, then the nearer of the last trial and its neighbour | 5 windows |
| MID | 6-bit binary search, 32-cycle windows, nearer code | 7 windows |
| CAL / 6, 7 | found band, FI 0 (window A) and FI 128 (window B), 64 cycles each; period samples again | both windows and 16 period samples of each polarity |
| CAL / 9 | mid code + 1 (− 1 at 63), FI 0: window C; g and rf of the found band divided meanwhile | |
| CAL / 10 | K̂_DCO = 2·(A − B) (f_ref·2^−24), f_ref/K̂_DCO = 2^36/K̂ | |
| ALIGN | FI 64, mid code restored, R_R ← R_V after 8 edges; the mid step 2^15·(A − C)/(A − B) is divided meanwhile | 10 edges |
| WIDE | loop closed, wide gear | lock |
| TRACK | tracking gear, learned edges tracked, re-centring | loss of lock |

Every window has 6 settling cycles before it (a code change at CKR edge j is clean in dv from edge
j + 5). A window's sum of dv telescopes to R_V at its ends, so its error is the two ends' ε error,
about one TDC step: 80–160 kHz over 64–32 cycles, against 2.4 MHz mid steps and the 11 MHz of the
fine bank's whole span (K̂_DCO within about 1 %; the mid step within a few per cent, which moves a
re-centring by under one fine step). A count error at a window's end would not cancel: one count at
window A's last sample moved K̂_DCO by 16 % and the mid step by 61 % at typ (R36; the logic bench's
case kdco_count_error with that error alone, run by hand on the RTL of 513132a). So a window is
taken again when its first dv, or the dv after its last, differs by more than ½ UI from the dv
before it (the test that the select's `dvp` already makes, `dv_agree`): a count error at R_V[k]
moves dv[k] and dv[k + 1] by opposite counts (±1, or ±4 for a retimer slip), so one at either end
fails the test, while one inside the window cancels in the sum. Within a window dv moves by under
0.1 UI a cycle (FI 0 to 128 is 0.09 UI), so a clean window passes after its settling cycles. A
window is taken at most four times running; the fourth is kept whatever its ends read. Summing the
last agreeing dv in place of a failing one (tried first) broke the telescoping: each replaced sample
adds up to one TDC step to the sum, about 3.7 % of the mid step's A − C at typ, and with a 4-cycle
slip at window C's end the mid step read 6.4 % off (hand run). With both errors planted the case
reads K̂_DCO 0.08 % and the mid step −1.5 % off the loop's (signoff sim of the logic bench on
d739683).

TDC period (R18). The line carries CKV/2, so the first two transitions of a code are neighbouring
CKV edges: k2 − k1 = P − RF after a rising first transition and P + RF after a falling one (P the
CKV period and RF the falling transitions' offset, in steps). The sums of 16 distances of each kind
give P_q8 = 8·(S_r + S_f) and RF_q8 = 8·(S_f − S_r); a distance under 3 steps (a sampler left
between the rails) is not taken. Then ε = (k − ½ + RF·[falling])/P: the loop's gain follows the
corner's step. In the top bin (its lower edge (k − 1 + RF·[falling])/P below one period, its upper
edge past it) ε is the smaller of that and ((k − 1 + RF·[falling])/P + 1)/2, the middle of its lower
edge and one period; a bin wholly past one period (the edge before it fell before its samplers
started) keeps its centre; then mod 1. P and RF are learned on the reset band and again on the found
band (FI at 0 and 128, where the phase sweeps).

State window (R14). sa and sb disagree exactly when FREF falls between sb's switch and sa's: in
τ = (1 − ε)·T, on (d − D, d). The window is learned for each kind of edge in turn, on the samples
whose sb reads 01 (edge 1, rising g0) and then 10 (edge 3, falling g0): on those, sa and sb
disagree on that edge's window alone, while a reading of 00 or 11 on both samplers near d also
arises from the sb switch of a neighbouring edge. A histogram of 32 ε bins holds a vote a bin (+1
disagree, −1 agree, ±7; 12 samples in each group of 4 bins) and the scan (twice around the bins)
takes the longest run of positive bins. Near either switch the samplers may read either state over
the clock path's window, so the run ends anywhere in those regions; its middle is the window's
middle all the same, and the share of disagreements among the pass's samples (the phase sweeps
evenly) is D/T, divided out during the scan. d = middle + D/2, e2 = middle − D/2; d_f is taken
within half a period of d_r, so that both count the same edge. The retimer's samplers are
learned alike from the counter captures after d is known: cr and cf differ when FREF falls between
the F sampler's instant and the R sampler's, so the run of (cr ≠ cf) over 32 bins of u (the CK4
phase after the edge of state 0) ends at θ_ck4 and starts at θ_ck4 + θ_F. An empty bin takes no
side, and an edge across empty bins is put in the middle of the gap.

Sweep check (R24). The TDC's step at slow (16 ps) is two 32nd bins wide, so not every bin of ε can
be hit; learning waits instead until each of 8 groups of 4 bins (31 ps, wider than any step the
specification allows) holds 12 samples. A phase that stands still (a band within about 0.5 MHz of a
multiple of f_ref) fills no new group: after 512 cycles without one, CO steps by one and the
calibration starts again from the period samples; 16 such steps end in FAIL.

Tracking. Each learned edge (d_r, d_f, and each kind's d − D; θ_ck4, θ_ck4 + θ_F) is moved by one
step whenever a sample within 128 (256 for θ) of it contradicts it: the estimate settles at the
edge's 50 % point, or the middle of a region over which the samplers read either state, and
follows it as temperature moves it. The state's edges are tracked from their learning on, through
the band search and in FAIL, by 2 units (32 tracking steps) until TRACK: the histogram's result may
lie anywhere in the either-state region, and the phase sweeps there (a larger step rides the sweep
instead of averaging it); then d_r on the samples with sb = 01 and d_f on those with sb = 10, as
they are learned, and each kind's d − D follows its d. In TRACK (steps of 1/16) FREF stands still,
so its samples come from one state of the divider: a sample counts for the d of the kind of sb's
last switch (sb[0] = 1: rising-bit), and for the d − D of that kind when sa and sb disagree, else of
the kind of sb's next switch (sb[1] = 0: rising-bit); each edge moves on its own (moving the four as
one let the edge whose either-state region holds FREF drag the others by up to half that region).
θ_ck4 and θ_ck4 + θ_F are tracked in TRACK only.

Re-centring (R3). In TRACK, when the fine code leaves 32 … 96 the integrator moves by the measured
mid step at one edge and the mid code by one at the next, when the fine code that follows from the
moved integrator reaches the DCO with it: the step is hitless to the mid step's accuracy. At most
one re-centring every 8 cycles. At a band end (the mid code at 63 and the fine code above 96, or at
0 and below 32) there is no re-centring: the loop holds lock on the fine bank's outer codes, and
loses it only when the fine code rails (128 at mid code 63, 0 at mid code 0).

Loss and restart. Loss of lock is |φ_E| > ½ for 16 cycles (three times the loop's 5.2-cycle
latency, so that a FREF phase hit of ½ UI, which reads just over ½ until the loop's answer arrives,
is no loss; R49), or the fine code railed at a band end. A loss with the frequency still in band (no
railed fine code, and the integrator within ±48 fine LSB) re-locks from ALIGN on the codes and the
integrator it had: in ALIGN the filter takes no phase, so the fine code follows the integrator
alone, R_R is loaded from R_V after 8 cycles, and the wide gear closes the loop. Any other loss, and
a wide gear that does not lock within 4096 cycles, restart the coarse search from the reset codes
with the learned registers kept. Four wide-gear timeouts in a row end in FAIL; so does the fourth
loss of lock before lock has held 4,096 cycles (`loss_tries`, R37), so that a target that no band
holds (the fine code railing in lock at a band end) does not cycle search, lock, loss without end.
A re-centring waits while |φ_E| > ½: after a phase hit the proportional path alone takes the fine
code out of 32 … 96. The logic bench's case phase_hit: after a ½ UI hit LOCK stays and |φ_E| is
under 1/8 again for 64 cycles from 0.32 µs after it; after a 1.5 UI hit lock is lost once and
comes back from ALIGN on the same codes in 0.75 µs (signoff sim of the logic bench on d739683; the
RTL of 513132a lost lock at both and searched again, 6.4 µs).

HOLD (R34). While HOLD is set the fine code, the integrator, the learning, the sequencer, LOCK and
its counters are frozen (a loss of lock is neither seen nor acted on), so the learned registers can
be read as one. The DCO runs on the held codes and the phase drifts meanwhile; at HOLD's release,
with the loop closed, R_R is loaded from R_V again (the lock phase moves by the drift), and the
filter and the lock detector stay frozen 4 cycles more, until the realigned φ_E reaches them; the
glitch filter is off over the same time.

FAIL and `cal_fail`. Calibration cannot succeed when: the phase never sweeps (16 CO steps; a stuck
TDC gives no samples at all); P lies outside 8 … 48 steps; a histogram has no edge (sa and sb never
or always disagree, cr and cf likewise); K̂_DCO lies outside 4,096 … 40,000 (30 … 300 kHz a fine
step); the mid step lies outside 2 … 100 fine LSB; the period samples at the found band take over
1,024 cycles; four wide-gear timeouts in a row; four losses of lock, none after lock held 4,096
cycles. FAIL leaves the loop open on the codes it had,
raises `cal_fail` (STATUS bit 1) and holds until RESTART, `rst_n` or the CK4 watchdog; it never
hangs in a search.

CK4 watchdog (R4, R24). A toggle on CKR is synchronised into CK4; after it has moved once, 32 CK4
periods (4 reference cycles) without a move fire the watchdog: its flip-flop resets the CKR domain
asynchronously (sequencer, filter, codes, learned registers; not the counters or the register bank),
so the codes return to 8, 32, 64 and LOCK clears at once, with CKR stopped. When CKR moves again the
reset is released 2–3 CK4 periods after a CKR edge (5 before the next, so it needs no synchroniser)
and the sequencer starts from ALIVE. STATUS bit 7 records the firing until STATUS is read.

The settle bench with this logic (`signoff sim signoff/ilitrace.toml settle --corner C --samples 0
-j 1`, schematic fits, behavioural loop): lock from reset at 8.34 µs (slow), 8.52 µs (fast) and
8.10 µs (typ), no count error with the loop closed at any of them, and 36, 30 and 6 count
errors before lock. The learned TDC step and falling offset match the settle runs' own tdc fits to
0.2 % and 0.3 ps: 16.10 ps and 148.2 ps against 16.08 ps and 148.4 ps (slow), 11.57 ps and 97.2 ps
against 11.56 ps and 97.3 ps (typ), 8.45 ps and 65.9 ps against 8.43 ps and 66.2 ps (fast).
Learned there: K̂_DCO 91.0, 94.6 and 96.4 kHz, mid step 28.8, 24.2 and 20.3 fine LSB, d
832, 864 and 928 and w 448, 448 and 352 (2^−10 CKV periods), slow, typ and fast. The loop bench at slow (`signoff sim ... loop --corner slow`, on the logic as
it was before its four gains came to share one multiplier), started on the learned registers of its
own settle run, gave 1 count error and no sign error in its ten counted cycles (the CI run of the typical constants gave 5 and 0); doc/failures.md, "Loop deck at
slow: a window learned on behavioural blocks". The loop bench at fast with this logic gave no count
error and no sign error (the CI run of the typical constants: 2 and 1). These figures are of the
logic before the state window was learned for each kind of edge. With it, the settle bench at typ
(hand run, `--out build/work-logic/settle-typ`) locks from reset at 18.06 µs (the two histogram
passes of 12 samples a group take longer), no count error with the loop closed, 32 count errors
before lock (the decode runs on the reset values until both kinds' windows are learned); learned
d 934, e2 445, w 489, K̂_DCO 94.4 kHz. Slow and fast were not run again.

Hand runs in Icarus on behavioural blocks fitted by those settle runs (build/work-logic/iv, not
kept): lock from reset at 8.2 µs (slow) and 8.5 µs (fast); no count error with the loop closed; the count
errors left before lock fall in the learning steps (before d and θ_ck4 are known) and in one or
two pairs in the band search, where the trial band is up to 10 % off the period that d and g were
learned at. The sums telescope, so a pair inside a window cancels; one across a window's end
moves that window's sum by one UI, which may cost one mid code, within the fine bank's reach.
A fine bank ten times too weak or too strong ends in FAIL at CAL / 10; a TDC with no transition in
FAIL after 33 µs; FREF stopped for 1 µs in lock clears LOCK, reloads the reset codes and locks again
9.2 µs after FREF returns; a frequency drift of 0.7 MHz/µs in lock makes two hitless re-centrings
(no loss, no count error).

## Logic: register file

The register file is reached through an SPI port on `ilitrace_logic`, appended after `lock`:
inputs `spi_csn` (active low), `spi_sck`, `spi_mosi`; outputs `spi_miso`, `cal_fail`. With no
access (`spi_csn` high, `spi_sck` and `spi_mosi` low) every register keeps its reset value, and the
part starts, calibrates and locks from `rst_n` alone.

Protocol: SPI mode 0 (`spi_mosi` sampled on `spi_sck` rising edges, `spi_miso` changed on falling
edges), `spi_sck` ≤ 10 MHz, one 16-bit frame for each `spi_csn` low, MSB first.

| frame bit | meaning |
|---|---|
| 15 | 1 read, 0 write |
| 14:8 | address |
| 7:0 | write data (ignored on a read) |

A write is stored at the frame's 16th `spi_sck` rising edge in the register bank, which is clocked
by `spi_sck` and reset by `rst_n`; a frame with fewer than 16 rising edges writes nothing. The CKR
domain takes a new copy of the bank through two-flop synchronisers only while the synchronised
`spi_csn` is high, so a write takes effect two to three CKR cycles after `spi_csn` rises and a
multi-byte value is never taken half written. On a read, `spi_miso` shifts out the addressed
register's 8 bits, MSB first, during frame bits 7:0: bit 7 is driven from the falling edge after the
8th rising edge, each later bit from the next falling edge. The value is sampled at that falling
edge from the CKR domain without a handshake, so a read while the value changes may return a torn
byte; set HOLD to read learned values as one. `spi_miso` is 0 outside a read. Unmapped addresses
read 0 and ignore writes. A value of more than one byte has its low byte at the lower address.

Writable registers:

| address | name | reset | bits |
|---|---|---|---|
| 0x00 | CTRL | 0x00 | [0] FORCE_R: retime on CK4 rising edges only (the fallback); [1] MANUAL: loop open, the codes come from CO_MAN, MI_MAN and FI_MAN, the sequencer waits in ALIVE; [2] HOLD: the fine code, the integrator, the learning, the sequencer and LOCK are frozen (at its release R_R is realigned; "Logic: calibration and sequencer"); [7] RESTART: writing 1 re-arms the sequencer from the reset codes, reads 0 |
| 0x01 | CO_MAN | 8 | [3:0] coarse code in MANUAL |
| 0x02 | MI_MAN | 32 | [5:0] mid code in MANUAL |
| 0x03 | FI_MAN | 64 | [7:0] fine count in MANUAL, 0 … 128 (larger values read as 128) |
| 0x04 | ALPHA_TRK_M | 147 | tracking α mantissa: α = M·2^−S |
| 0x05 | ALPHA_TRK_S | 12 | [4:0] tracking α shift |
| 0x06 | RHO_TRK_M | 157 | tracking ρ mantissa |
| 0x07 | RHO_TRK_S | 20 | [4:0] tracking ρ shift |
| 0x08 | ALPHA_WID_M | 164 | wide α mantissa |
| 0x09 | ALPHA_WID_S | 11 | [4:0] wide α shift |
| 0x0A | RHO_WID_M | 183 | wide ρ mantissa |
| 0x0B | RHO_WID_S | 18 | [4:0] wide ρ shift |
| 0x10–0x13 | AMP | 0xAA each | the DCO tail trim for each coarse code, 2 bits a code: code 0 in bits 1:0 of 0x10 … code 15 in bits 7:6 of 0x13 (reset 2 for every code, the nominal tail) |

The reset gains are the loop constants above: tracking α 0.0359, ρ 1.50e-4; wide α 0.0801,
ρ 6.98e-4. The filter's gains in fine LSB per UI are G_P = α·f_ref/K̂_DCO and G_I = ρ·f_ref/K̂_DCO,
formed from these registers and the measured K̂_DCO; a shift above 24 acts as 24.

Read-only registers:

| address | name | bits and unit |
|---|---|---|
| 0x20 | STATUS | [0] lock; [1] cal_fail; [2] retimer path of the last sample (1: F); [3] gear (1 wide); [6:4] seq_state; [7] the CK4 watchdog has fired since the last read of STATUS or reset (cleared by the read) |
| 0x21 | CO | [3:0] coarse code driven |
| 0x22 | MI | [5:0] mid code driven |
| 0x23 | FI | fine count driven, 0 … 128 |
| 0x24–0x25 | KDCO | K̂_DCO, the fine step, unsigned, in f_ref·2^−24 (7.45 Hz): 12,080 is 90 kHz |
| 0x26–0x27 | TDC_P | the CKV period in TDC steps, unsigned 8.8 (15.5 steps read 3,968) |
| 0x28–0x29 | STATE_D | d, the mean of the rising-bit and falling-bit edges' switches as sa sees them, (d_r + d_f)/2, signed, 2^−10 CKV periods |
| 0x2A–0x2B | STATE_W | min(D, 1024 − D), D the learned delay from sa to sb, unsigned, 2^−10 CKV periods |
| 0x2C–0x2D | THETA_CK4 | θ_ck4, signed, 2^−12 CK4 periods |
| 0x2E | GLITCH | glitches held since reset, saturating at 255 |
| 0x2F | LOSS | losses of lock since reset (lock cleared by |φ_E| or by the fine code railed at a band end), saturating at 255 |
| 0x30–0x31 | TDC_RF | the falling CKV/2 transitions' offset rf, unsigned, 2^−10 CKV periods |
| 0x32–0x33 | MID_STEP | the mid step in fine LSB, unsigned 8.8 |
| 0x34–0x35 | STATE_SKEW | d_f − d_r: how much later the state samplers see a falling g bit than a rising one, signed, 2^−10 CKV periods (0 for samplers that decide alike) |

seq_state: 0 ALIVE, 1 COARSE, 2 MID, 3 ALIGN, 4 WIDE, 5 TRACK, 6 CAL (learning and measuring),
7 FAIL (calibration could not succeed; `cal_fail` is 1, the loop is open on the codes it had, and
only RESTART, `rst_n` or a firing of the CK4 watchdog leaves it).

## DCO bench: the real buffer, and its clock into the serializer

Every run of the dco bench (benches/dco.py, benches/dco_lib.py `circuit`) has the real cml2cmos on
the tank: 20 fF of wire a side, ICML from bias_cgm, the buffer on its own supply source (VDDO, so
that `power_mw` stays the core's, coil's and bias's and `buffer_power_mw` is the buffer's), CKV_P and
CKV_N into 80 fF each (the serializer's 50 fF and 30 fF of wire), CKV_D 30 fF, CKV_T 40 fF. The
band's peak run (coarse nearest 4.0 GHz, mid 32, fine 64) runs 10 to 13.5 ns after the kick (at
slow the duty's last 0.3 points settle with a time constant of about 6 ns), and its 13-14 whole
cycles give the rows `buffer_duty` (dco.ckv_duty_pct: the duty at VDD/2 of CKV_P or
CKV_N, whichever lies farther from 50 %; 48-52 %) and `buffer_edge` (dco.ckv_edge_ps: the slowest
20-80 % edge of either; at most 40 ps), both from the architecture's cml2cmos row. A duty that moves
by more than 0.05 points between the window's halves fails the bench (not settled).

signoff sim dco on 21ce098, typ / slow / fast: duty 50.91 / 49.16 / 50.41 %, edge 23.3 / 32.4 /
17.2 ps, the buffer's supply 7.72 / 6.21 / 8.98 mW; 4.4 / 4.4 / 4.5 core-minutes with other jobs
on the cores. The DCO's own figures there are those of doc/failures.md's note on the stand-in.

## Loop deck: FREF, start, latency and gain

The loop bench's deck (benches/loop_lib.py) and its start runs (benches/pll.py `loop_start`):

- FREF: a pad source at 125 MHz with 100 ps edges (0–100 %) through 50 Ω into the top's FREF, the
  input of `fref_buf`; its output FREF_I (`xtop.fref_i`, 30 fF of wire) feeds the TDC and the
  retimer. The ¼-UI step moves the pad's edges. "FREF edge k" is the rising mid-swing crossing of
  FREF_I after the pad's edge k, measured on each edge of the run. The retimer's sampler instants
  (`retimer_samplers`) are bisected on FREF_I too, from the same pad source through 50 Ω and
  `fref_buf`, with the buffer's delay timed on one pad edge of the same deck.
- Clock path: the start runs and the settle bench's fits drive `clk_lib.delays` with the tank's
  own swing (`dco_lib.swings`, on the real buffer at the corner) in the lock band: the fine check's
  two short runs at the codes that the band search finds on the DCO fit (loop), or one run there
  (settle). The DCO fit's own points are no stand-in: at slow they end at 0.11–0.42 V and the one
  nearest 4.0 GHz (3.86 GHz) at 0.278 V, against 0.345 V in the lock band.
- Start in lock: the codes (co, mi, fi, amp) are held at the lock state's levels through the
  operating point (d_cosim's outputs are 0 there) until the logic drives the same levels. The fine
  check (`lock_state`) reads the tank on the DCO alone over the deck's own start window, 19–75 ns
  after t = 0 (first counted FREF edge to the loop's first answer), and moves the fine code until
  it is the nearest to 4.0 GHz there (at most three runs). Row `loop_start`: the deck's tank over
  that window within ±1 fine step of 4.0 GHz.
- Pipeline: the bench reads the stages D1, D2, F2 of the table "Pipeline" above (`pipeline()`),
  not a copy of them. Row `latency_error`: the CKR edge at which the fine code first moves by half
  the filter's answer to the step is STEP_EDGE + F2.
- Loop gain: the run's φ_E codes from the loop's closing on are replayed through the model's filter
  and fine step (`replay`: step_response's equations, the gains as the model takes them from the
  RTL and the learned scale) against the tank's phase at the FREF edges, the step and the start
  ramp (the tank's frequency before the first answer) taken out; row `loop_gain`: 100 × |ratio − 1|
  ≤ 20 (a gain ×1.5 reads 50, ÷1.5 33).
- Comparison with the model (row model_agreement) over the FREF edges from the loop's first answer
  (closing edge + F2 + 1) to the last logged one: eight edges; the edges before it agree by
  construction. Row `fi_clamped`: no fine code at 0 or 128 in the record.
