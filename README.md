# ilitrace

ilitrace is a 4.0 GHz all-digital PLL (ADPLL) that clocks the transmitter of a 16 Gb/s
quarter-rate serial link, on IHP SG13G2 at 1.2 V (±5 %, −40 to 125 °C). A 125 MHz reference and a
frequency control word of 32 give 4.0 GHz; a differential output drives the serializer's quadrature
generator. Its LC DCO is tuned by coarse and mid capacitor banks and a 128-unit thermometer fine
bank; a synchronous TSPC Johnson ÷4 (in place of the planned ÷2÷2 chain; doc/failures.md) and a 3-bit
counter give the integer phase, a 46-stage vernier TDC on CKV/2 the fraction, and a dual-edge
reference retimer samples FREF on both edges of CKV/4 and picks the one farther from its metastable
window. Synthesisable SystemVerilog on the retimed reference searches
the bands, detects the phase error and filters it (type-II PI, 1 MHz).

Status: first cut, unfinished. Every analog block is first-cut transistors; the DCO core has a
first layout, checked in CI (`signoff run signoff/dco_core.toml`: DRC, LVS, a C-only extraction and
the core bench on the extracted core) but not yet in the loop's decks; extracted, that core fails
range_high at typ as well as at slow (its top code 4.084 GHz at typ, 3.954 at slow, against
4.10), so at slow the loop cannot lock on it. A smaller fixed capacitor met it at typ and fast in
runs outside CI, but needs the logic's TDC period learned from the line's start, and that change
failed checks of the logic bench that now pass, so both are left out after three attempts
(records in doc/failures.md; `signoff/pending`, tdc_reach). The model bench's row tdc_wrap shows
that decode's fault: it fails at typ and fast. Those logic checks turned on the lock phase: the
logic bench's case of a state window that moves in lock passes at the bench's own lock phase, but
fails at 7 of 11 start phases run by hand (`signoff/pending`, state_track). The loop locks from
reset at every corner on behavioural blocks fitted to the transistor benches (settle bench), and
the whole transistor loop deck runs in CI at every corner with a ¼-UI phase step compared with the
model, started in lock (within one fine step of 4.0 GHz) from a state that the loop bench finds from
its own short runs, with its latency and its loop gain checked apart. Every block is driven by its
real neighbour: FREF from a pad source through 50 Ω and the FREF receiver `fref_buf` in every deck
that takes it; CKV from `cml2cmos` on the tank's own swing at the corner in the retimer sweep, the
clock-path fits and the loop's sampler runs; the DCO's rows on the real buffer, whose duty and edges
into the serializer are rows. The retimer rows hold the logic's own φ_E, with the TDC period and
offset that the logic learns from the sweep's codes; the model takes its loop gain from the logic's
own learning at the corner and its gains from `rtl/`. Every bench simulates what it needs at its
corner in its own folder: no bench reads another's results. The logic learns its TDC period and
rise/fall offset, its state window for each kind of divider edge and the DCO's gain at start-up (no
corner constant is left), searches the bands, closes the loop, detects lock and its loss, re-locks
from alignment after a loss in band and ends in FAIL after repeated losses, holds lock under HOLD,
re-centres the fine bank, offsets and dithers its phase error in tracking, has an SPI register file
and a CK4 watchdog; its self-checking bench and the model run in CI; the logic's flow is not built.
`signoff/pending` lists every row not met, with its reason.

## Block diagram

```
            ┌──────────── coil (pi model, L 1 nH diff., Q 10–12, outside the drawn core)
            │ LP/LN
 bias_cgm ─►dco_core ──VP/VN──► cml2cmos ──┬─► CKV_P/N ─► serializer quadrature generator (50 fF/side)
 (rppd)      ▲ ▲ ▲                         ├─► CKV_D ─► tspc_div4 (Johnson, Gray g1 g0) ─CK4=¬g1─► tspc_cnt3 ─c[2:0]
             │ │ │                         │                    │ g1 g0                     │
             │ │ │                         └─► CKV_T ──┐        ▼                           ▼
  coarse[3:0]│ │fine[127:0] thermometer     FREF ──►  tdc (front: ÷2, sa at FREF, sb at FREF+D; retimer ◄── FREF
       mid[5:0]│                                          vernier line on CKV/2, 46 stages) │ CKR, CKR_CAP, cr, cf, PATH
             │ │                                      │ q[45:0], sa[1:0], sb[1:0]            │
             └─┴──────── logic (SystemVerilog, on CKR) ◄─────────────────────────────────────┘
                           │ sel_fall ──► retimer
```

FREF comes from the pad through 50 Ω into the receiver `fref_buf` (two inverters on VDDD), whose
output FREF_I is the FREF of the TDC and the retimer above.

## Results

Every figure below comes from one run of `.ci/run` (`signoff run signoff/ilitrace.toml`) in a
clean clone of commit ead531a with an empty HOME on 2026-12-26, 8 cores ("the CI run"), unless its
line names another run; every figure but the model bench's (whose learning run now takes the TDC
line's own stage instants) reads as in the CI run of e1fb7ca. Every transistor figure is from the schematic (xschem cells with the plan's
wire loads; the DCO core's first layout is not yet in the decks), except the two "drawn" rows,
which are the extracted core's; the settle bench's come from
behavioural blocks fitted on the schematic at that corner; the model's from the model
(model/ilitrace_model.py) with its parameters from its own short runs of the schematic at that
corner and its loop gain from the logic's own learning there; the logic bench's from the logic in
Icarus around a behavioural loop. Limits are the specification's, or the plan's where the row says
"plan"; "pending" means the row is on `signoff/pending` with its reason. The CI run exited 0 with
SIGNOFF OPEN in 83.7 minutes: every row that failed there is on `signoff/pending`; the CI run of
f771ad0, whose code differs only in a check's order and a test, read every figure the same.

| row | figure | typ | slow | fast | limit | status |
|---|---|---|---|---|---|---|
| range_low | dco.f_low_ghz | 3.611 | 3.464 | 3.775 | ≤ 3.90 GHz | met |
| range_high | dco.f_high_ghz | 4.473 | 4.324 | 4.626 | ≥ 4.10 GHz | met on the schematic; fails at typ and slow on the drawn core (next two rows) |
| range_low (drawn) | core.f_low_ghz | 3.465 | 3.325 | 3.618 | ≤ 3.90 GHz | met (`signoff run signoff/dco_core.toml` on 0543c7b) |
| range_high (drawn) | core.f_high_ghz | 4.084 | 3.954 | 4.219 | ≥ 4.10 GHz | pending at typ and slow (same run) |
| coarse_overlap | dco.coarse_overlap_pct | 70.5 | 70.8 | 70.2 | ≥ 20 % | met |
| mid_overlap | dco.mid_overlap_pct | 78.5 | 74.8 | 81.4 | ≥ 20 % | met |
| dco_stress (plan, R13) | dco.peak_v | 1.381 | 1.320 | 1.464 | ≤ 1.5 V | met (gate–source, gate–drain, drain–source) |
| dco_cold_start (plan, R11) | dco.cold_start_growth_pct_ns | – | 58.3 | – | ≥ 20 %/ns | met (the slow run's start-up at ss, 1.14 V, −40 °C) |
| fine_step (plan) | dco.fine_step_khz | 98.3 | 93.7 | 100.6 | ≤ 150 kHz | met |
| buffer_duty (plan) | dco.ckv_duty_pct | 50.96 | 50.67 | 50.40 | 48–52 % | met (CKV_P/N into the serializer's 80 fF) |
| buffer_edge (plan) | dco.ckv_edge_ps | 23.3 | 31.8 | 17.2 | ≤ 40 ps | met |
| tdc_step | tdc.step_ps | 11.59 | 16.14 | 8.39 | ≤ 18 ps at slow | met |
| tdc_range | tdc.range_ps | 522 | 726 | 378 | ≥ 300 ps | met |
| tdc_step_mismatch | tdc.step_ps, seeds 1–3 | – | 16.08, 15.86, 15.88 | – | ≤ 18 ps | met |
| tdc_range_mismatch | tdc.range_ps, seeds 1–3 | – | – | 369.0, 375.2, 369.6 | ≥ 300 ps | met |
| tdc_devices (plan) | tdc.devices | 711 | 711 | 711 | ≤ 720 | met (fref_buf's 4 are its own block) |
| tdc_code_hold (issue 26) | tdc.code_hold_lsb | – | – | 1.43 | ≤ 2 LSB at fast | met (2.41 before the odd stage's mend, signoff sim on cb5a9cc) |
| (reported) | tdc.slide_error_lsb | – | – | 1.09 | – | the retimer row's test on the scan's 16 ps windows |
| sampler_skew (plan, R14) | tdc.sampler_skew_ps | 1.32 | 1.72 | 1.82 | ≤ 15 ps | met at the corners |
| fref_noise (plan) | model.fref_jitter_ps | 0.026 | 0.043 | 0.023 | ≤ 0.3 ps rms | met |
| retimer_monotonic | retimer.backward_steps | 0 | 0 | 0 | 0 steps | met (the logic's own φ_E) |
| retimer_step | retimer.step_error_lsb | 0.71 | 1.02 | 1.29 | ≤ 2 LSB | met (the logic's own φ_E) |
| (reported) | retimer.fit_step_error_lsb | 0.71 | 1.01 | 1.06 | – | the bench's own fit |
| (reported) | retimer.fallback_step_error_lsb | 0.71 | 61.9 | 1.29 | – | – |
| lock_typ | settle.locked | 1 | – | – | 1 | met |
| lock | settle.locked | 1 | 1 | 1 | 1 | met |
| (reported) | settle.lock_time_us | 25.23 | 16.88 | 17.25 | – | – |
| settle_decode (plan) | settle.decode_errors | 0 | 0 | 0 | 0 | met |
| count_typ | loop.count_errors | 0 | – | – | 0 | met |
| count | loop.count_errors | 0 | 0 | 1 | 0 | pending: a one-CK4 (4 UI) slip at fast |
| sign_typ, sign | loop.sign_errors | 0 | 0 | 0 | 0 | met |
| power | loop.power_mw | 14.50 | 12.88 | 16.35 | ≤ 90 mW at typ | met |
| model_agreement | loop.step_error_pct | 1.11 | 4.28 | 3.56 | ≤ 20 % | met (from the loop's first answer) |
| (reported) | loop.step_error_phie_pct | 22.5 | 8.2 | 15.0 | – | – |
| loop_start (plan) | loop.start_offset_steps | 0.78 | 0.25 | 8.29 | ±1 fine step | pending at fast |
| latency_error (plan) | loop.latency_error | 0 | 0 | 0 | 0 | met |
| loop_gain (plan) | loop.gain_error_pct | 12.4 | 12.1 | 7.0 | ≤ 20 % | met (gain seen 0.876 / 0.879 / 0.930) |
| fi_clamped (plan) | loop.fi_clamped | 0 | 0 | 0 | 0 | met |
| bandwidth | model.bandwidth_mhz | 1.076 | 1.045 | 1.035 | 0.7–1.3 MHz | met (loop gain from the logic's learning) |
| peaking | model.peaking_db | 0.74 | 0.75 | 0.75 | ≤ 1.5 dB | met |
| jitter | model.jitter_ps | 0.85 | 1.06 | 0.66 | ≤ 1.5 ps rms (stretch 1.2) | met, and the stretch |
| spur | model.spur_dbc | −55.0 | −49.2 | −56.5 | ≤ −40 dBc (stretch −45) | met, and the stretch |
| tdc_wrap | model.tdc_wrap_error_lsb | 2.15 | 0.48 | 1.61 | ±1 LSB | pending at typ and fast: the decode wraps at the learned mean period, not at the line's reach (22.43 / 15.41 / 29.95 steps) |
| (reported) | model.jitter_fallback_ps, spur_fallback_dbc | 18.8, −24.0 | 22.9, −15.8 | 23.0, −15.6 | – | – |
| (reported) | model.dco_pn_1mhz_dbc | −105.4 | −105.2 | −105.6 | – | – |
| logic | logic.failures | 1 | – | – | 0 | pending: corner_slow's FREF sweep, 58 of 2,000 samples a count off (R28) |
| logic_checks | logic.checks | 235 | – | – | ≥ 100 | met |
| setup, hold, drc, lvs, antenna | flow.* | not built | | | | pending |

FREF reaches the TDC and the retimer through `fref_buf` in every deck (85 / 109 / 69 ps from the
pad's mid-ramp, 28 / 39 / 21 ps edges). The retimer sweep's CKV_D and CKV_T come from `cml2cmos` on a
4 GHz sine of the tank's own swing at the corner (0.405 / 0.419 / 0.465 V, the bench's own DCO run)
behind R_p/2 a side; its rows hold the logic's own φ_E: the captures replayed through the RTL, which
learns its TDC period and rise/fall offset from the sweep's codes (a period of 21.78 / 15.47 / 30.28
steps, against the bench's fit 21.72 / 15.43 / 30.34).

The DCO core's pair is 192/0.13 µm, so that the tank starts at the cold end (doc/failures.md, "DCO:
no start at its reset codes at ss, 1.14 V, -40 °C"). No code's amplitude falls in the dco bench's
read windows (dco.amp_fall_pct_ns −0.68 / −0.70 / −1.04 %/ns). The bench's slow run also starts the
tank from a 1 mV kick at the reset codes at ss, 1.14 V, −40 °C, wcs, Q 10 (row dco_cold_start); the
other codes of the band search and the other crossings of supply, temperature and passives were run
by hand outside the benches (doc/failures.md), so no figure of theirs stands here, and the AMP table by coarse code is not built
(`signoff/pending`, dco_amp_table). The TDC's odd stage has a wider output pull-up (M13 0.8 µm), so
that its late decisions settle as the even stage's (doc/failures.md, issue 26); the tdc bench's
slide scan at fast (row tdc_code_hold) holds it.

The model's loop gain is the learned K̂_DCO and TDC period of the logic's own run at the corner
(benches/logic/tb_learn.sv, its TDC on the line's own stage instants) against the corner's
transistor gains, and its PI gains, dither and
latency are read from `rtl/`; its quantiser takes the TDC line's own stage instants (the line's
INL over one period is 0.8–1.6 LSB, doc/failures.md, "Model: the bin that straddles one CKV
period"). The time-domain run at the worst of 65 lock phases gives the jitter and spur rows.
`doc/phase_noise.png` (phase noise by source at typ) was written by the model bench's plot function
on the parameters of a run at typ made while the TDC front's sizes were still moving, before this
model took the line's own steps: it is not this run's.

The loop rows come from the transistor deck (1,404 transistors and the receiver, 168 ns), FREF from
a pad source through 50 Ω and `fref_buf`, started in lock from a state that the loop bench finds
from its own short runs at that corner (the clock path and the retimer's samplers on the buffer's
CK4, both on the tank's swing in the lock band; the TDC fit; the DCO fit and the fine check over the
deck's own start window at its 5 ps step); the logic's learned registers are computed from them as
the logic learns them (`loop/start_state.txt`). The codes are held at the lock state through the
operating point. The comparison with the model starts at the loop's first answer (eight edges);
the latency (the CKR edge at which the fine code first moves) and the loop gain seen in the run (its
φ_E replayed through the model's filter against the tank's phase) are checked apart.

Tuning bands (the dco bench at each corner): `doc/dco_tuning.png`, written by
`benches/plot_dco.py` from the dco bench's code tables (`make dco-plot`; the plot names its run).
The DCO core's first layout: `doc/dco_core_layout.png` (drawn by layout/plot_layout.py from `make
layout`'s GDS on 0543c7b), 92.9 × 639.5 µm, 59,414 µm²; DRC, LVS and a C-only extraction pass in `signoff run
signoff/dco_core.toml` (run by hand on 0543c7b, and in CI since 6ceb1ea), whose core bench runs
the extracted core in the dco bench's circuit (the drawn rows above); the extracted core is not yet
in the loop's decks.

## Commands

Needs: the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 (with XSPICE d_cosim and Icarus's
`libvvp`), xschem, Icarus Verilog, Yosys (with read_slang), OpenVAF, Python 3 with the packages in
`requirements.txt`, and **signoff**, the project's sign-off tool. Only a last line of `SIGNOFF PASS`
from signoff is signed off; `SIGNOFF OPEN` means that everything that failed is on
`signoff/pending`, the list of what is not met yet.

Run the loop at the typical corner (the settle bench, behavioural from reset to lock, and the
loop bench, the whole transistor deck started in lock from its own short runs with a ¼-UI phase
step) and write its lock-transient plot `doc/lock_transient.png` (not committed yet):

    make loop                 # CORNER=slow or CORNER=fast for the other corners

Run the model at the typical corner (its parameters from its own short runs of the blocks) and
write the phase-noise plot by source `doc/phase_noise.png`:

    make model-plot           # CORNER=slow or CORNER=fast for the other corners

Run the dco bench at the three corners and write the tuning bands' plot `doc/dco_tuning.png`:

    make dco-plot

Draw the DCO core (Magic, into `build/layout/`) and check it (DRC, LVS, C-only extraction, and
the core bench's range on the extracted core):

    make layout && signoff run signoff/dco_core.toml

Pass the tests (the command that CI runs, through `.ci/run`): the measurement code's tests, the
drawn core's `signoff run signoff/dco_core.toml`, every check of `signoff run
signoff/ilitrace.toml` at every corner, then the pending list:

    make check

## Bench times

Every bench prints its own cost: `cpu_minutes` (its own and its simulators' CPU time) and
`wall_minutes`. The CI run of e1fb7ca (`.ci/run` on a clean clone with an empty HOME, 8 cores) took
62.3 minutes: the spec check 3,413 s, then the logic fault 274 s; about 445 core-minutes in all. The benches' new
neighbours (the buffer in the dco bench and the retimer deck, the receiver in every FREF deck, the
loop's longer fine check and sampler runs) are paid for by the retimer deck, which on a sine runs
14 % cheaper than on ideal pulses (no breakpoints cut its steps). Against the plan's 85 minutes (90
with the drawn core, the flow and four faults) about 20 minutes are left for the drawn core in the
decks, the flow, the three faults still to come and the supply rails; the same tree ran a third
slower on another machine of this kind before. The specification's aim of 30 minutes is out of
reach with three-corner transistor sweeps on 8 cores.

Since 6ceb1ea `make check` also runs `signoff run signoff/dco_core.toml` first: 372 s in a
`.ci/run` of c1f5eb0 (a clean clone, empty HOME, 8 cores, nothing else running), whose whole run took
6,775 s (113 minutes): on that day the same benches took about twice their CPU time of the CI run of
e1fb7ca (the dco bench, whose decks differ only in CFIX, 10.2–11.2 core-minutes a corner against
4.6–4.9), so most of the rise is that day's machine; the landing CI of f474cdc read 3,231 s.
The `.ci/run` of cdf053d (a clean clone, empty HOME, 8 cores, nothing else running) took 3,846 s
(64 minutes) and exited 0: SIGNOFF OPEN on both configurations, every failed row on
`signoff/pending`. The CI run of f771ad0 (a clean clone, empty HOME, 8 cores, nothing else
running) took 5,130 s (85.5 minutes) and exited 0, SIGNOFF OPEN on both: the spec check 4,451 s,
the logic fault 384 s. Its benches are those of cdf053d but for the model's learning on the line's
stage instants (model 4.8–5.3 core-minutes a corner against 4.2–4.8), and on that day the dco
bench took 6.1–6.8 core-minutes a corner against 4.6–4.9 and the loop decks 36–50 against
27–37: most of the rise is that day's machine, and it leaves no room under the plan's 85 minutes.
The CI run of ead531a (the same, nothing else running) took 5,022 s (83.7 minutes), exit 0,
SIGNOFF OPEN on both: the spec check 4,386 s, the logic fault 277 s.

signoff starts the jobs in the order of the locked rows (dco, tdc and its six mismatch seeds,
retimer, model, settle, loop, logic), eight at once, and counts the retimer bench as one job
although it runs four chunks at once. The chunks run at nice 10, so they take the cores that the
other jobs leave; the loop decks run at full speed beside them and the retimer benches end last.

| bench | runs a corner | transistor-ns a corner (about) | core-min alone (`signoff sim`) typ / slow / fast | core-min in the CI run of e1fb7ca typ / slow / fast | wall in that run |
|---|---|---|---|---|---|
| dco | 53 of the core with its buffer and bias (about 440 transistors), 3–13.5 ns each (and at slow the 10 ns start-up at −40 °C), and two of the bias alone | 90 k | 4.6 / 4.3 / 4.4 (9815063) | 4.6 / 4.9 / 4.8 | 4.6–4.9 min |
| tdc | the samplers' apertures (8 small decks) and the line with its buffer and the receiver, 10 conversions; at fast (not the seeds) the slide scan, 40 conversions of 1.48 ns | 46 k, and 50 k at fast for the scan | 4.5 / 3.9 / 7.9, 3.9 of it the scan (0c158d6) | 4.1 / 3.5 / 8.5, the scan's included | 3.5–9.6 min |
| tdc, mismatch seeds | as tdc, three at slow and three at fast | 46 k each | – | 3.4, 3.7, 4.3 / 4.8, 4.7, 4.7 (seeds 1–3) | 3.4–6.0 min |
| retimer | short runs (DCO swing, clock path, TDC fit, R aperture), then four chunks of 1,280 transistors and 159 ns | 820 k | 62.6 at typ (cf3ce6c) | 78.6 / 69.1 / 98.5 | 45–52 min |
| model | DCO codes, 30 charge kicks, `.noise`, one TDC line run, the samplers on the divider's CK4, the receiver's noise, the logic's learning in Icarus | 45 k | 4.3 / 4.2 / 4.4 (24c0911) | 4.4 / 4.2 / 4.8 | 4.4–5.0 min |
| settle | its own TDC fit, DCO fit and lock-band run, clock path, then 23 µs of behavioural loop | 45 k | 5.0 / 4.9 / – (d4f724d) | 6.4 / 5.9 / 5.9 | 3.9–4.8 min |
| loop | its own start runs (TDC fit, DCO fit, fine check over the deck's start window, clock path and samplers on the buffer's CK4), then the transistor deck of 1,408 transistors and 168 ns | 290 k | 23.8 / 22.9 / – (d4f724d) | 30.5 / 27.1 / 36.5 | 23–32 min |
| logic | the logic bench's 20 cases in Icarus, once | – | 3.9 | 2.9, and the fault after the spec check | 4.0 min |

"Alone" is `signoff sim` of that bench at one corner with the machine shared with other work, on
the commit named in the cell; the runs' folders were not kept.

## Files

| where | what |
|---|---|
| `cells/` | xschem leaf cells (netlisted by `make netlists` into `build/cells/`) |
| `spice/` | hand-written levels above the cells: coil, DCO, clock path, TDC, analog top |
| `rtl/` | the loop logic (SystemVerilog) |
| `layout/` | the DCO core's layout script (`dco_core.tcl`, run by `make layout`), its EXTBlock step and its plot |
| `behav/` | behavioural blocks for the settle bench: Verilog-A DCO, Verilog dividers, retimer, TDC |
| `benches/` | the benches: `dco.py`, `tdc.py`, `retimer.py` (with its deck `retimer.sp`), `pll.py` (settle, loop), `model.py`, `logic.py` (with the self-checking bench in `benches/logic/`) and their libraries; `plot_dco.py`, `plot_loop.py` (plots); `retimer_unit.py` (by hand) |
| `model/` | the loop's model (`ilitrace_model.py`): the loop in z, noise by source, the reference-rate run with the retimer's error map |
| `tests/` | tests of the measurement code and the model, with their inputs in `tests/cases/` (and the generator of the dither test's values); `tests/faults/` holds the planted fault (a patch) |
| `signoff/` | the sign-off configuration (`ilitrace.toml`; `dco_core.toml` for the drawn core), the locked limits, the pending list |
| `doc/` | design contract, design failures, design review table, plots (`phase_noise.png` is written by the model bench: `make model-plot`) |
