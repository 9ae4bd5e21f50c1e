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
first layout (DRC and LVS clean by hand, not yet in the loop's decks or CI). The loop locks from
reset at every corner on behavioural blocks fitted to the transistor benches (settle bench), and
the whole transistor loop deck runs in CI at every corner with a ¼-UI phase step compared with the
model, started in lock from a state that the loop bench finds from its own short runs. Every bench
simulates what it needs at its corner in its own folder: no bench reads another's results. The
logic learns its TDC period and rise/fall offset, its state window for each kind of divider edge and
the DCO's gain at start-up (no corner constant is left), searches the bands, closes the loop,
detects lock and its loss, re-locks from alignment after a loss in band and ends in FAIL after
repeated losses, holds lock under HOLD, re-centres the fine bank, offsets and dithers its phase
error in tracking, has an SPI register file and a CK4 watchdog; its self-checking bench and the
model run in CI; the logic's flow is not built. `signoff/pending` lists every row not met, with its
reason.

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

## Results

Every figure below comes from one run of `.ci/run` (`signoff run signoff/ilitrace.toml`) in a
clean clone of commit cd5a2dd with an empty HOME on 2026-12-21, 8 cores ("the CI run"), unless its
line names another run. Every transistor figure is from the schematic (xschem cells with the plan's
wire loads; the DCO core's first layout is not yet in the decks); the settle bench's come from
behavioural blocks fitted on the schematic at that corner; the model's from the model
(model/ilitrace_model.py) with its parameters from its own short runs of the schematic at that
corner; the logic bench's from the logic in Icarus around a behavioural loop. Limits are the
specification's, or the plan's where the row says "plan"; "pending" means the row is on
`signoff/pending` with its reason.

| row | figure | typ | slow | fast | limit | status |
|---|---|---|---|---|---|---|
| range_low | dco.f_low_ghz | 3.605 | 3.448 | 3.786 | ≤ 3.90 GHz | met (slow: read from a dying tank, see below) |
| range_high | dco.f_high_ghz | 4.459 | 4.282 | 4.653 | ≥ 4.10 GHz | met |
| coarse_overlap | dco.coarse_overlap_pct | 71.2 | 71.5 | 70.9 | ≥ 20 % | met |
| mid_overlap | dco.mid_overlap_pct | 77.6 | 73.8 | 81.1 | ≥ 20 % | met |
| dco_stress (plan, R13) | dco.peak_v | 1.372 | 1.307 | 1.456 | ≤ 1.5 V | met (gate–source, gate–drain, drain–source) |
| fine_step (plan) | dco.fine_step_khz | 98.4 | 96.0 | 102.5 | ≤ 150 kHz | met |
| tdc_step | tdc.step_ps | 11.47 | 16.08 | 8.28 | ≤ 18 ps at slow | met |
| tdc_range | tdc.range_ps | 516 | 724 | 372 | ≥ 300 ps | met |
| tdc_step_mismatch | tdc.step_ps, seeds 1–3 | – | 15.80, 15.81, 15.79 | – | ≤ 18 ps | met |
| tdc_range_mismatch | tdc.range_ps, seeds 1–3 | – | – | 362.7, 370.0, 363.2 | ≥ 300 ps | met |
| tdc_devices (plan) | tdc.devices | 711 | 711 | 711 | ≤ 720 | met |
| sampler_skew (plan, R14) | tdc.sampler_skew_ps | 2.82 | 4.61 | 0.96 | ≤ 15 ps | met at the corners (with mismatch: slow 8.1, 21.1, 8.4; fast 1.5, 8.3, 5.7) |
| retimer_monotonic | retimer.backward_steps | 0 | 0 | 0 | 0 steps | met |
| retimer_step | retimer.step_error_lsb | 1.40 | 1.00 | 1.07 | ≤ 2 LSB | met |
| (reported) | retimer.fallback_step_error_lsb | 86.8 | 1.00 | 1.07 | – | – |
| (reported) | retimer.logic_step_error_lsb | 1.86 | 1.72 | 1.87 | – | – |
| lock_typ | settle.locked | 1 | – | – | 1 | met |
| lock | settle.locked | 1 | 1 | 1 | 1 | met |
| (reported) | settle.lock_time_us | 18.06 | 18.08 | 17.33 | – | – |
| settle_decode (plan) | settle.decode_errors | 0 | 0 | 0 | 0 | met |
| count_typ, count | loop.count_errors | 0 | 0 | 0 | 0 | met |
| sign_typ, sign | loop.sign_errors | 0 | 0 | 0 | 0 | met |
| power | loop.power_mw | 14.27 | 12.53 | 16.13 | ≤ 90 mW at typ | met |
| model_agreement | loop.step_error_pct | 8.88 | 1.41 | 1.05 | ≤ 20 % | met |
| (reported) | loop.step_error_phie_pct | 17.2 | 12.1 | 8.0 | – | – |
| (reported) | loop.f_start_mhz | +0.63 | +0.46 | +1.20 | – | – |
| bandwidth | model.bandwidth_mhz | 1.027 | 1.027 | 1.027 | 0.7–1.3 MHz | met |
| peaking | model.peaking_db | 0.76 | 0.76 | 0.76 | ≤ 1.5 dB | met |
| jitter | model.jitter_ps | 0.73 | 1.05 | 0.52 | ≤ 1.5 ps rms (stretch 1.2) | met, and the stretch |
| spur | model.spur_dbc | −53.6 | −48.2 | −59.9 | ≤ −40 dBc (stretch −45) | met, and the stretch |
| (reported) | model.jitter_fallback_ps, spur_fallback_dbc | 15.7, −22.4 | 10.9, −28.2 | 12.2, −26.5 | – | – |
| (reported) | model.dco_pn_1mhz_dbc | −105.9 | −108.3 | −106.4 | – | – |
| logic | logic.failures | 1 | – | – | 0 | pending: corner_slow's FREF sweep, 58 of 2,000 samples a count off |
| logic_checks | logic.checks | 235 | – | – | ≥ 100 | met |
| setup, hold, drc, lvs, antenna | flow.* | not built | | | | pending |

The fallback mode's 86.8 LSB at typ is one step of about one CK4 period (87 LSB), a count slip of
its single sampler; the dual-edge mode has none there. The retimer rows are judged on the bench's
own normalisation of the codes; the logic's own normalised figure is printed beside them
(logic_step_error_lsb). At slow the dco bench's bottom code decays in its read window (its
amplitude falls 14 %/ns, dco.amp_fall_pct_ns), so f_low there is read from a dying tank: the AMP
table and the start-up row that end this are not built (`signoff/pending`, dco_amp_table).

The model's jitter by source, linear (typ / slow / fast, ps rms): TDC quantisation 0.54 / 0.76 /
0.38, DCO flicker 0.65 / 0.45 / 0.62, dither 0.27 / 0.38 / 0.19, fine step 0.21 / 0.21 / 0.22,
DCO thermal 0.13 / 0.17 / 0.10, reference 0.07; their sum 0.92 / 1.01 / 0.79. The time-domain run at the worst of 65 lock
phases gives the row's figure; the logic offsets its phase error by half a TDC step and dithers it
by half a step in tracking (rtl/il_dither.sv), which ends the limit cycle inside one TDC step that
gave 3.1–4.0 ps before (doc/failures.md). `doc/phase_noise.png` (phase noise by source at typ) was
written by the model bench's plot function on the parameters of a run at typ made while the TDC
front's sizes were still moving: its jitter 0.730 ps against the CI run's 0.735.

The loop rows come from the transistor deck (1,404 transistors, 168 ns), started in lock from a
state that the loop bench finds from its own short runs at that corner: the clock path and the
retimer's samplers on the top's CK4, the TDC fit, and the DCO fit and fine check at the deck's own
5 ps step; the logic's learned registers are computed from them as the logic learns them (the
bench's `# start state` block, `loop/start_state.txt`). The ¼-UI step comes at FREF edge 5, and its
response over 13 edges is compared with the model's. The row's figure is the loop's output phase
(the tank's phase at each FREF edge) against the model; the logic's own reading φ_E is printed
beside it (step_error_phie_pct), which carries the TDC's quantisation at each sample. The fine
check at the deck's own step put the tank within 0.5–1.2 MHz of 4.0 GHz over the first FREF edges
(f_start_mhz), where the check at 2 ps left it 3.2–4.0 MHz low (trap reads a 4 GHz tank low by
(ωh)²/12, about 4.4 MHz at 5 ps); the remaining start offset decays in about 25 ns and is not yet
within one fine step (R21, R31 open).

Each bench run alone gives the CI run's figures: the settle and loop benches at typ, run alone by
`signoff sim` on commit 2e7d7d1 (the same code as cd5a2dd), gave locked 1, 18.0606 µs and 0 decode
errors, and count 0, sign 0, 14.2701 mW, step_error_pct 8.88452 and f_start_mhz +0.629, each the
same as in the CI run; the tdc bench at typ, run alone on commit 7afa64f (its aperture searches' loop
moved into one function shared with the other searches), gave every figure of the CI run's to the
printed digit.

Other figures of the CI run: DCO core power 3.29 / 3.50 / 3.45 mW and differential swing 0.367 V at
typ; the largest voltage between any two terminals of a core device, bulk included, 1.413 / 1.342 /
1.508 V (the pair's gate against its bulk, which the stress limit does not hold); TDC 711
transistors, 2.63 / 2.28 / 3.00 mW, undecided bits 4 / 8 / 9 of 460. The settle runs held lock 5.1
µs with no count error with the loop closed.

Tuning bands (the dco bench at each corner): `doc/dco_tuning.png`, written by
`benches/plot_dco.py` from the dco bench's code tables (`make dco-plot`; the plot names its run).
The DCO core's first layout: `doc/dco_core_layout.png` (drawn by layout/plot_layout.py from `make
layout`'s GDS), 92.9 × 599.6 µm, 55,702 µm²; DRC, LVS and a C-only extraction pass in `signoff run
signoff/dco_core.toml` run by hand, not in CI, and the extracted core is not yet in the decks.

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

Draw the DCO core (Magic, into `build/layout/`) and check it (DRC, LVS, C-only extraction; its
own rows have no bench yet):

    make layout && signoff run signoff/dco_core.toml

Pass the tests (the command that CI runs, through `.ci/run`): the measurement code's tests, every
check of `signoff run signoff/ilitrace.toml` at every corner, then the pending list:

    make check

## Bench times

Every bench prints its own cost: `cpu_minutes` (its own and its simulators' CPU time) and
`wall_minutes`. The CI run took 64.0 minutes in all (`.ci/run` on a clean clone with an empty HOME,
8 cores): the spec check 3,509 s, then the logic fault 285 s. That is 464 core-minutes, 7.25 cores on
average. Against the plan's 85 minutes (90 with the drawn core, the flow and four faults) it leaves
21–26 minutes, about 150–190 core-minutes, for the drawn core in the decks, the flow, the three
faults still to come and the supply rails; the same tree ran a third slower on another machine of
this kind before, which 64 minutes still holds below CI's stop at 120. The specification's aim of
30 minutes is out of reach with three-corner transistor sweeps on 8 cores.

signoff starts the jobs in the order of the locked rows (dco, tdc and its six mismatch seeds,
retimer, model, settle, loop, logic), eight at once, and counts the retimer bench as one job
although it runs four chunks at once. The chunks run at nice 10, so they take the cores that the
other jobs leave: in the CI run the three loop decks, the longest serial runs, started about 18
minutes in and ran at full speed beside twelve chunks, and the retimer benches ended last (the CI
run of 513132a on another machine of this kind, with the chunks at the same priority as every job,
ran a load of 15–17 for an hour, and its last loop deck started 62 minutes in and ran 70).

| bench | runs a corner | transistor-ns a corner (about) | core-min alone (`signoff sim`) typ / slow / fast | core-min in the CI run typ / slow / fast | wall in the CI run |
|---|---|---|---|---|---|
| dco | 53 of the core with its buffer and bias (384 transistors), 3–6.5 ns each, and two of the bias alone | 72 k | 4.4 / 3.9 / – | 4.4 / 4.3 / 4.3 | 4.4 min |
| tdc | the samplers' apertures (8 small decks) and the line with its buffer, 10 conversions | 46 k | 4.7 / 4.2 (mean of three runs) / 5.4 | 4.8 / 4.3 / 4.6 | 4.3–5.0 min |
| tdc, mismatch seeds | as tdc, three at slow and three at fast | 46 k each | 4.2 a seed (slow) | 4.2, 4.4, 4.2 / 4.6, 4.7, 4.6 | 4.3–5.7 min |
| retimer | short runs (clock path, TDC fit, R aperture), then four chunks of 1,220 transistors and 147 ns | 745 k (chunks 715 k) | 91.7 / 82.8 / – | 92.2 / 85.1 / 95.0 | 51–54 min |
| model | five DCO codes, 30 charge kicks, `.noise` at 30 bias points, one TDC conversion, the retimer's samplers | 45 k | 4.95 / 4.9 / 5.5 | 4.6 / 5.0 / 5.4 | 5.4–6.8 min |
| settle | its own clock path, TDC fit and DCO fit, then 23 µs of behavioural loop | 40 k | 5.7 / – / – | 6.6 / 6.3 / 6.7 | 3.9–4.0 min |
| loop | its own start runs (clock path and samplers, TDC fit, DCO fit and fine check at 5 ps), then the transistor deck of 1,404 transistors and 168 ns | 280 k (deck 236 k) | 26.6 / 28.7 / 34.8 | 31.3 / 27.4 / 37.4 (decks 24.5 / 20.8 / 30.4) | 24–34 min |
| logic | the logic bench's 20 cases in Icarus, once | – | 3.9 | 3.6, and 4.7 for its fault | 3.9 min |

"Alone" is `signoff sim` of that bench at one corner with the machine shared with other work (a
load of 2–10), each on its commits in this repository's history: dco on c2e9d63–7bd8e60, tdc on 3f74437–a2b498e,
retimer on 27be23f (typ) and c5faeef (slow), model on 757d6e7, settle and loop at typ on 2e7d7d1,
the loop at slow and fast on 649eab5 (before the logic's last change), logic on a4813e6; the runs'
folders were not kept. Each cut was measured against the setting
it replaced (doc/failures.md): the dco bench's shorter windows (−46 % at typ, every figure within
1.1 MHz), the TDC's bracketed aperture searches on small decks (−12 to −22 %), the retimer's
narrower R-sampler search (8 runs in place of 10), the loop's fine check at the deck's own step
(0.52 against 1.23 CPU-minutes), KLU in the model's retimer-sampler deck. A larger step in the
retimer deck was measured and refused: 7.5 and 10 ps move TDC codes on which 2.5 and 5 ps agree.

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
