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
  instants come before FREF). The first transition of q, of either polarity, at index k gives
  ε·T = (k − ½)·Δ, plus offset_fall − offset for a falling one (ε ∈ [0,1): the time from
  FREF + offset to the next CKV_T rising edge, in CKV periods). The code is valid by FREF + 3.8 ns at
  slow and holds to the next FREF (no reset). The lines run all the time; CKR_CAP is not a TDC
  port.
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
- The filter's output is in fine-bank LSB: FI = clamp(64 − round(G_P·φ_E + I), 0, 128), with
  G_P = α·f_ref/K_fine (minus: the fine bank lowers f).
- The TDC gain (47/1024: 11.47 ps of 250 ps) and the falling transitions' offset (398/1024:
  97.2 ps), K_fine (87.5 kHz, the mean fine step near 4 GHz), the state decode's d and w and θ_ck4
  are parameters of `ilitrace_logic` from the typical benches; learning them in the logic is later
  work (the TDC normalisation, the learned state window), and until then the decode holds at typ
  only.

## Simulation conventions

- ngspice, one thread (`set num_threads=1`), trap integration, fixed seeds.
- Bench scripts run under `signoff` (which sets `$SIGNOFF_DIR`, `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`,
  `$SIGNOFF_CORNER` …) and print `name = number`. They write only in `$SIGNOFF_DIR`, share no results
  and keep no cache: each simulates what it needs at its corner.
- While designing: `signoff sim signoff/ilitrace.toml BENCH --corner typ --out build/sim-BENCH`
  (each worker its own `--out`).

## Logic: signals the benches observe

`rtl/ilitrace_logic.sv`, module `ilitrace_logic` (one module a file in `rtl/`; compile `rtl/*.sv`
with `iverilog -g2012`, every file has `timescale 1ns/1ps`). Ports, in order: inputs `ckr ckr_cap
ck4 rst_n q[45:0] sa[1:0] sb[1:0] cr[2:0] cf[2:0] path`; outputs `co[3:0] mi[5:0] fi[127:0] amp[1:0]
sel_fall force_r lock`. `rst_n` is an asynchronous reset that acts on its falling edge: in Icarus,
drive it from x or 1 to 0 in an `initial` block (a declaration `logic rst_n = 0` makes no edge, and
the registers then stay x). Reset values start the DCO with no register write (R4): co 8, mi 32, fi
count 64 (`fi[63:0]` = 1), amp 2 (the nominal tail; AMP trims by binary fingers around it), sel_fall
0 (R), force_r 0 (dual-edge; the register file comes with later work).

Pipeline, for the FREF edge k (all on CKR except the first stage):

| edge | stage | holds |
|---|---|---|
| CKR_CAP k | S1 | `q sa sb cr cf path` registered, no logic before |
| CKR k+1 | S2 | S1 registered on CKR, no logic before |
| CKR k+2 | D1 | `n_fref` (with `sa` or `sb` chosen by ε, below), `eps_q10`, `pd_path`, `tdc_hit` |
| CKR k+3 | D2 | `rv_q10`, `phr_q10`, `phe_q10`, `dv_q10`, `theta_q12` |
| CKR k+4 | F1 | `p_q22`, `inc_q22` (filter products) |
| CKR k+5 | F2 | `fi`, `fi_cnt`, `integ` |

Loop latency: the fine code reacts to FREF edge k at CKR edge k+5, 5 reference cycles plus CKR's
delay behind FREF (1 to 2 CK4 periods): **5.2 reference cycles**. The gains are set for it
(tracking α 0.0359, ρ 1.50e-4: 1.02 MHz, ≤ 0.86 dB peaking over ±15 % loop gain; wide α 0.0801,
ρ 6.98e-4: 3.5 MHz). `sel_fall` is set at CKR edge k+4 from the theta of FREF edge k, carried
forward by 5 cycles of measured frequency error; the retimer uses it from FREF edge k+5.

Observed signals (hierarchical names in the top module; read them just after a CKR rising edge):

| name | width | meaning |
|---|---|---|
| `n_fref` | 5 | CKV rising edges mod 32 at FREF, n = 4c + (n mod 4), n mod 4 from `sa` or `sb` (gray2bin, below) (D1) |
| `eps_q10` | 10 | ε, 10 fraction bits: (k − ½)·TDC_GAIN_Q10 for the first transition at q index k, plus TDC_RF_Q10 for a falling one, taken mod 1024 (a falling edge before its samplers start is seen as the next edge, one period later), 0 if negative (D1) |
| `rv_q10` | 15 | R_V = n + 1 − ε mod 32, unsigned 5.10, raw (D2) |
| `phr_q10` | 15 | raw φ_E = wrap32(R_R − R_V), signed 5.10 (D2) |
| `phe_q10` | 16 | φ_E the filter uses this cycle, signed 5.10: the glitch filter's output (held one cycle on a jump > ½ UI, loop closed only; held too for a sample whose TDC code has no transition, as after reset); else equal to `phr_q10` (D2). The filter sees it limited to ±2 UI (`phl_q10`) |
| `dv_q10` | 15 | wrap32(R_V[k] − R_V[k−1] − 32), signed 5.10: the frequency error in UI per reference cycle, what the band search sums (D2) |
| `theta_q12` | 12 | θ = (n mod 4 + 1 − ε)/4 − θ_ck4, signed, 2^−12 CK4 periods, wrapped to [−½, ½) (D2) |
| `pd_path` | 1 | the retimer path of this sample (1: F) (D1) |
| `glitch_cnt` | 8 | glitches held since reset, saturating (counted with the loop closed) |
| `seq_state` | 3 | 0 ALIVE (count 16 CKR edges), 1 COARSE search, 2 MID search, 3 ALIGN (R_R ← R_V), 4 WIDE (loop closed, wide gear, until lock), 5 TRACK (tracking gear) |
| `gear` | 1 | 1 wide, 0 tracking |
| `integ` | 32 | integrator ρ·Σφ_E scaled by f_ref/K_fine: fine-bank LSB, signed, 22 fraction bits, clamped to ±64 LSB |
| `fi_cnt` | 8 | the fine code (count of `fi` bits at 1), 0 … 128 |
| `rr_q10` | 15 | R_R mod 32, unsigned 5.10 (R_R += 32 each CKR is a no-op mod 32) |
| `co_q`, `mi_q` | 4, 6 | the coarse and mid codes (drive `co`, `mi`) |
| `lock` | 1 | \|φ_E\| < 1/8 for 64 cycles sets it, > ½ for 4 cycles clears it and restarts the search |

Fine code: FI = clamp(64 − round(G_P·φ + I), 0, 128), with G_P = α·f_ref/K_fine and I the
integrator (`integ`).

State decode (`rtl/il_pd_decode.sv`, stage D1; the contract's "State samples"). gray2bin maps
(g1 g0) 00, 01, 11, 10 to 0, 1, 2, 3. With τ = (1 − ε)·T and x = d − τ, in 2^−10 CKV periods:

- FREF in a switch window, |x − 1024·j| < w/2 (the switch of edge n − j falls at FREF): n mod 4 =
  gray2bin(`sb`) + j. For d in [w/2, 1024 − w/2) only j = 0 exists, the contract's rule; j = −1
  (d < w/2) and j = 1 (d > 1024 − w/2) keep the decode right for any d in (w/2 − 1024, 2048 − w/2).
- Elsewhere: n mod 4 = gray2bin(`sa`) + [x > 0] + [x > 1024] − [x < −1024] (for 0 ≤ d < T: + 1 if
  τ < d; for d < 0, − 1 where the switch of the edge after FREF's frame has already come).
- c as before: `cr` + 1 on the R path if θ < 0, `cf` − 1 on the F path if θ ≥ ½.

Every comparison of ε is an OR over the TDC's one-hot transition vector with a constant mask, so
the decode adds no depth to D1 (when d and w become registers, the masks can be formed from them
off the D1 path and registered).

| parameter | value | meaning |
|---|---|---|
| `STATE_D_Q10` | −105 | d: the state's switch after the TDC's CKV rising edge, in the TDC's frame, 2^−10 CKV periods: the clock path's 129.6 ps after CKV_T, plus the line's offset (−131.5 ps), less sa's instant (23.7 ps), at typ |
| `STATE_W_Q10` | 457 | w: the window around d in which `sb` is used (±55.8 ps): the clock path's 65.5 ps window and the state samplers' 56 ps between rising and falling g bits, no wider than D (111.7 ps at typ) |
| `THETA_CK4_Q12` | 534 | θ_ck4, 2^−12 CK4 periods (= 2^−10 CKV periods): CK4 225 ps after CKV_D, the R sampler 39 ps after CK4, less CKV_T's 2 ps lead and the line's 131.5 ps: 130.5 ps |

What the decode tolerates (the logic's hand benches, ideal front end with the state switching at
d_true ± s/2, s the spread): |d_true − d| ≤ (w − s)/2, and D from w/2 + s/2 + |d_true − d| to
T − w/2 − s/2 − |d_true − d| (looser than the contract's [w, T − w]). The window sits at d in
units of the assumed period (the TDC gain is the 250 ps one): with CKV off by ΔT the window moves
by ΔT against the true switch, so during the band search at |ΔT| > (w − s)/2 (CKV 8 % off or more)
a FREF near the switch can read ±1 count; the search's sums are not moved by it (an error adds +1
and −1 to consecutive dv). Across corners d moves by more than ±20 ps (the state's switch moves
with the TSPC clock-to-Q, the line's offset with its stages: −197 ps slow, −86 ps fast), and D
leaves little room at typ for the state samplers' 56 ps rising/falling skew: the constants hold at
typ only, and the learned d and w of later work end this.

Starting "in lock" (loop bench), two ways, both tried on an ideal DCO:
- TRACK: after the reset pulse and before the first CKR edge, assign by hierarchical name `co_q`,
  `mi_q`, `integ` (the settle run's final values), `rr_q10` = R_V at the deck's first FREF edge,
  i.e. round((n + 1 − ε)·1024) mod 2^15 for the deck's initial state (φ_E then starts near 0),
  `gear` (1 for the phase-step test; it stays), `lock = 1` and `seq_state = 5`. The pipeline fills
  in 5 CKR cycles (samples before the first valid TDC code are held at φ_E = 0, `fi` stays at its
  reset value until the first closed cycle), then `fi` follows from `integ` and φ_E.
- ALIGN: assign `co_q`, `mi_q`, `integ`, `seq_state = 3` and `cnt = 4`: R_R is loaded from the
  first valid R_V at the 4th CKR edge and the loop closes in the wide gear at the 6th; `lock`
  follows 64 cycles later, and with it the switch to the tracking gear (assign `gear` after that if
  the wide gear must stay).