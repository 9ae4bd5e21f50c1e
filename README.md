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
the whole transistor loop deck, started in lock, runs in CI at every corner with a ¼-UI phase step
compared with the model. The logic learns its TDC period and rise/fall offset, its state window for
each kind of divider edge and the DCO's gain at start-up (no corner constant is left), searches the
bands, closes the loop, detects lock and its loss, re-centres the fine bank, offsets and dithers its
phase error in tracking, has an SPI register file and a CK4 watchdog; its self-checking bench and
the model run in CI; the logic's flow is not built. `signoff/pending` lists every row not met, with
its reason.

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
clean clone of commit 7035b87 on 2026-12-21, 8 cores ("the CI run"), unless its line names another
run. Every transistor figure is from the schematic (xschem cells with the plan's wire loads; the DCO
core's first layout is not yet in the decks); the settle bench's come from behavioural blocks fitted
on the schematic at that corner; the model's from the model (model/ilitrace_model.py) with its
parameters from its own short runs of the schematic at that corner; the logic bench's from the
logic in Icarus around a behavioural loop. Limits are the specification's, or the plan's where the
row says "plan"; "pending" means the row is on `signoff/pending` with its reason.

| row | figure | typ | slow | fast | limit | status |
|---|---|---|---|---|---|---|
| range_low | dco.f_low_ghz | 3.605 | 3.447 | 3.787 | ≤ 3.90 GHz | met |
| range_high | dco.f_high_ghz | 4.460 | 4.283 | 4.654 | ≥ 4.10 GHz | met |
| coarse_overlap | dco.coarse_overlap_pct | 71.2 | 71.5 | 70.8 | ≥ 20 % | met |
| mid_overlap | dco.mid_overlap_pct | 77.6 | 73.8 | 81.0 | ≥ 20 % | met |
| dco_stress (plan, R13) | dco.peak_v | 1.371 | 1.307 | 1.455 | ≤ 1.5 V | met (gate–source, gate–drain, drain–source) |
| fine_step (plan) | dco.fine_step_khz | 98.5 | 96.1 | 102.4 | ≤ 150 kHz | met |
| tdc_step | tdc.step_ps | 11.47 | 16.09 | 8.29 | ≤ 18 ps at slow | met |
| tdc_range | tdc.range_ps | 516 | 724 | 373 | ≥ 300 ps | met |
| tdc_step_mismatch | tdc.step_ps, seeds 1–3 | – | 15.81, 15.79, 15.79 | – | ≤ 18 ps | met |
| tdc_range_mismatch | tdc.range_ps, seeds 1–3 | – | – | 362.7, 370.2, 363.0 | ≥ 300 ps | met |
| tdc_devices (plan) | tdc.devices | 711 | 711 | 711 | ≤ 720 | met |
| sampler_skew (plan, R14) | tdc.sampler_skew_ps | 2.81 | 5.12 | 0.96 | ≤ 15 ps | met (corners; with mismatch at slow 7.8, 20.9, 8.1) |
| retimer_monotonic | retimer.backward_steps | 0 | 0 | 0 (see below) | 0 steps | met at typ and slow; fast below |
| retimer_step | retimer.step_error_lsb | 1.40 | 1.00 | 1.07 (see below) | ≤ 2 LSB | met at typ and slow; fast below |
| (reported) | retimer.fallback_step_error_lsb | 86.8 | 1.00 | 1.07 (see below) | – | – |
| lock_typ | settle.locked | 1 | – | – | 1 | met |
| lock | settle.locked | 1 | 1 | 1 | 1 | met |
| (reported) | settle.lock_time_us | 18.06 | 17.81 | 17.33 | – | – |
| settle_decode (plan) | settle.decode_errors | 0 | 0 | 0 | 0 | met |
| count_typ, count | loop.count_errors | 0 | 0 | 0 | 0 | met |
| sign_typ, sign | loop.sign_errors | 0 | 0 | 0 | 0 | met |
| power | loop.power_mw | 14.27 | 12.52 | 16.11 | ≤ 90 mW at typ | met |
| model_agreement | loop.step_error_pct | 9.76 | 6.29 | 4.27 | ≤ 20 % | met |
| (reported) | loop.step_error_phie_pct | 17.6 | 20.9 | 7.9 | – | – |
| bandwidth | model.bandwidth_mhz | 1.027 | 1.027 | 1.027 | 0.7–1.3 MHz | met |
| peaking | model.peaking_db | 0.76 | 0.76 | 0.76 | ≤ 1.5 dB | met |
| jitter | model.jitter_ps | 0.73 | 1.05 | 0.52 | ≤ 1.5 ps rms (stretch 1.2) | met, and the stretch |
| spur | model.spur_dbc | −53.6 | −48.2 | −59.9 | ≤ −40 dBc (stretch −45) | met, and the stretch |
| (reported) | model.jitter_fallback_ps, spur_fallback_dbc | 15.7, −22.4 | 10.9, −28.2 | 12.2, −26.5 | – | – |
| (reported) | model.dco_pn_1mhz_dbc | −105.9 | −108.3 | −106.4 | – | – |
| logic | logic.failures | 1 | – | – | 0 | pending: corner_slow's FREF sweep, 84 of 2,000 samples a count off |
| logic_checks | logic.checks | 184 | – | – | ≥ 100 | met |
| setup, hold, drc, lvs, antenna | flow.* | not built | | | | pending |

The retimer bench at fast gave no figure in the CI run: its chunks ran to the end, but the sweep's
normalisation asked for 64 neighbouring pairs of transitions, and at fast the 46 stages hold only
1.57 CKV periods, so 68 codes gave 8 and 24 (doc/failures.md, "Retimer bench: too few pairs at
fast"). The next commit asks for 6 of each kind; its analysis, run on the CI run's own chunk
folders (`retimer.analyse` on retimer/fast/chunk0–3), gives the fast figures above (0 backward
steps, 1.07 LSB, LSB 8.287 ps). The fallback mode's 86.8 LSB at typ is one step of about one CK4
period (87 LSB), a count slip of its single sampler; the dual-edge mode has none there.

The model's jitter by source, linear (typ / slow / fast, ps rms): TDC quantisation 0.54 / 0.76 /
0.38, DCO flicker 0.65 / 0.45 / 0.62, dither 0.27 / 0.38 / 0.19, fine step 0.21 / 0.21 / 0.22,
DCO thermal 0.13 / 0.17 / 0.10, reference 0.07; their sum 0.92 / 1.01 / 0.79. The time-domain run
at the worst of 65 lock phases gives the row's figure; the logic offsets its phase error by half a
TDC step and dithers it by half a step in tracking (rtl/il_dither.sv), which ends the limit cycle
inside one TDC step that gave 3.1–4.0 ps before (doc/failures.md). `doc/phase_noise.png` (phase
noise by source at typ) was written by the model bench's plot function on the parameters of its run
at typ (signoff sim, build/work-model/dither-typ, made while the TDC front's sizes were still
moving: its jitter 0.730 ps against the CI run's 0.735).

The loop rows come from the transistor deck (1,404 transistors, 168 ns), started in the lock state
of the settle bench's run at that corner, on the registers the logic learned there; the ¼-UI step
comes at FREF edge 5, and its response over 13 edges is compared with the model's. The row's
figure is the loop's output phase (the tank's phase at each FREF edge) against the model; the
logic's own reading φ_E is printed beside it (step_error_phie_pct): it carries the TDC's
quantisation at each sample, one step being 18.5 % of the step at typ and 25.7 % at slow
(doc/failures.md, "Loop bench: a step record too short to compare with the model"). The
transistor DCO still starts 3.8 / 4.0 / 3.2 MHz below 4.0 GHz (R21 asks for one fine step;
open).

Other figures of the CI run: DCO core power 3.29 / 3.50 / 3.44 mW and differential swing 0.367 V at
typ; the largest voltage between any two terminals of a core device, bulk included, 1.412 / 1.342 /
1.507 V (the pair's gate against its bulk, which the stress limit does not hold); TDC 711
transistors, 2.63 / 2.28 / 3.00 mW, rising against falling CKV/2 edges 98 / 148 / 67 ps apart,
state sampler delay D 123.4 / 150.9 / 98.4 ps. The settle runs made 32 / 278 / 154 count errors
before the loop closed (the learning steps, before the state window is known) and none after, and
held lock 5.1 µs with φ_E 0.024 / 0.055 / 0.054 UI rms.

Tuning bands (the dco bench at each corner): `doc/dco_tuning.png`. The DCO core's first layout:
`doc/dco_core_layout.png` (drawn by layout/plot_layout.py from `make layout`'s GDS), 92.9 × 599.6
µm, 55,702 µm²; DRC, LVS and a C-only extraction pass in `signoff run signoff/dco_core.toml` run by
hand (build/signoff/dco_core), not in CI, and the extracted core is not yet in the decks.

## Commands

Needs: the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 (with XSPICE d_cosim and Icarus's
`libvvp`), xschem, Icarus Verilog, Yosys (with read_slang), OpenVAF, Python 3 with the packages in
`requirements.txt`, and **signoff**, the project's sign-off tool. Only a last line of `SIGNOFF PASS`
from signoff is signed off; `SIGNOFF OPEN` means that everything that failed is on
`signoff/pending`, the list of what is not met yet.

Run the loop at the typical corner (behavioural settle from reset to lock, then the whole
transistor deck started in lock with a ¼-UI phase step) and write its lock-transient plot
`doc/lock_transient.png`:

    make loop                 # CORNER=slow or CORNER=fast for the other corners

Run the model at the typical corner (its parameters from its own short runs of the blocks) and
write the phase-noise plot by source `doc/phase_noise.png`:

    make model-plot           # CORNER=slow or CORNER=fast for the other corners

Draw the DCO core (Magic, into `build/layout/`) and check it (DRC, LVS, C-only extraction; its
own rows have no bench yet):

    make layout && signoff run signoff/dco_core.toml

Pass the tests (the command that CI runs, through `.ci/run`): the measurement code's tests, every
check of `signoff run signoff/ilitrace.toml` at every corner, then the pending list:

    make check

## Bench times

Times of the CI run (signoff's own run folders; the 8 cores were shared by all the jobs at once,
and the retimer's four chunks a corner ran beside the seven other jobs that signoff counts, so
each is longer than alone). The whole `.ci/run` took 103.6 minutes, its spec check 5,880 s and
the logic fault 262 s: over the plan's 85 minutes and the first plan's 75 (R10, R20), inside CI's
120. The settle and loop benches of a corner share the clock path's and the TDC's fits with the
retimer bench, and the loop takes the settle bench's lock state (`benches/fitcache.py`), where the
CI run of 926402b made the settle run twice a corner; the loop deck's record is now the plan's
168 ns (128 before) and the lock from reset takes 18 µs (8 before).

| bench | typ | slow | fast | what sets it |
|---|---|---|---|---|
| dco | 13.1 min | 12.9 min | 13.9 min | 38 transistor runs of the core with its 256 fine-unit devices |
| tdc | 8.0 min | 7.4 min | 8.1 min | the 46-stage line (711 transistors) and the buffer, 10 conversions at 5 ps steps, and the samplers' apertures |
| tdc, mismatch seeds | – | 7.5, 7.3, 10.0 min | 11.7, 11.0, 11.7 min | as tdc |
| retimer | 65.3 min | 61.9 min | 65.0 min | short runs (6.5–7.9 min), then four chunks of 1,220 transistors and 147 ns at once (54–59 min): 126 core-minutes at typ alone |
| model | 16.9 min | 18.2 min | 20.3 min | five DCO codes, 30 charge kicks, `.noise` at 30 bias points, one TDC conversion, the retimer's samplers: 7.5 minutes alone |
| settle | 9.6 min | 11.3 min | 11.6 min | the DCO fit (the clock path and TDC fits taken from the retimer bench's), then 23 µs of behavioural loop with 5.1 µs of held lock |
| loop | 54.8 min | 48.7 min | 62.5 min | the settle bench's state, the fine code's check (4–5 min), then the transistor deck of 168 ns (44–54 min) |
| logic | 7.5 min (once) | – | – | the logic bench's cases in Icarus |

## Files

| where | what |
|---|---|
| `cells/` | xschem leaf cells (netlisted by `make netlists` into `build/cells/`) |
| `spice/` | hand-written levels above the cells: coil, DCO, clock path, TDC, analog top |
| `rtl/` | the loop logic (SystemVerilog) |
| `layout/` | the DCO core's layout script (`dco_core.tcl`, run by `make layout`), its EXTBlock step and its plot |
| `behav/` | behavioural blocks for the settle bench: Verilog-A DCO, Verilog dividers, retimer, TDC |
| `benches/` | the benches: `dco.py`, `tdc.py`, `retimer.py` (with its deck `retimer.sp`), `pll.py` (settle, loop), `model.py`, `logic.py` (with the self-checking bench in `benches/logic/`) and their libraries; `fitcache.py` (the short runs that the benches of a corner share); `retimer_unit.py` (by hand) |
| `model/` | the loop's model (`ilitrace_model.py`): the loop in z, noise by source, the reference-rate run with the retimer's error map |
| `tests/` | tests of the measurement code and the model, with their inputs in `tests/cases/`; `tests/faults/` holds the planted fault (a patch) |
| `signoff/` | the sign-off configuration (`ilitrace.toml`; `dco_core.toml` for the drawn core), the locked limits, the pending list |
| `doc/` | design contract, design failures, design review table, plots (`phase_noise.png` is written by the model bench: `make model-plot`) |
